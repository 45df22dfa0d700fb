# OTA1 flicker noise over its budget (open)

Seen: the stability bench's .noise estimate gives OTA1 21.6 to 24.9 uV rms input-referred in the
20 kHz band, against 10 uV in the noise budget. It is an estimate from .noise, since ngspice has no
periodic noise analysis.

Cause: most of it comes from the NMOS mirror (11.9 uV per diode at tt), whose area is tied to the
mirror pole and so to phase margin.

Not fixed yet. With it the in-band total is about 33 to 34 uV, about 78.5 dB instead of 81 dB. The
model's SNDR row will carry the figure. Chopping or correlated double sampling of OTA1, or more
current in its mirror, are the candidate fixes.
