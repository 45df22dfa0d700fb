# OTA1 flicker noise over its budget (open)

Seen: the stability bench's .noise estimate gives OTA1 23.1 uV rms input-referred in the 20 kHz band
at tt, 21.5 uV at ss_cold and 24.6 uV at ff_hot (the clean-clone CI run of 2026-12-23), against 10 uV
in the noise budget. It is an estimate from .noise, since ngspice has no periodic noise analysis.

Cause: most of it comes from the NMOS mirror (about 12 uV per diode at tt in a per-device run of the
same bench), whose area is tied to the mirror pole and so to phase margin.

Not fixed yet. Put into the budget's other entries (16, 13.1 and 10 uV), it gives 32.6 to 33.7 uV in
all, about 78.5 to 78.8 dB for the -6 dBFS tone instead of 81 dB. This is arithmetic on the budget,
not a simulation. The model's SNDR row will carry the figure. Chopping or correlated double sampling
of OTA1, or more current in its mirror, are the candidate fixes.
