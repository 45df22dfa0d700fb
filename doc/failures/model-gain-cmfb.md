# Model gain fitted with a DC stand-in for the CMFB

Seen: the first gain fit of OTA1, a DC sweep with the switched-capacitor CMFB replaced by its DC
equivalent, read A0 = 61 dB at tt, while the OTA1 DC bench with the CMFB clocked reads 50 dB (scratch
run at tt, extracted OTA1).

Cause: the CMFB's sense and reference capacitors swap charge every cycle between the outputs and
vcm, so they load each output like a switched-capacitor resistor. A DC stand-in leaves that load out,
and the gain that the loop sees is the lower one.

Fix: the gain deck (`model/gain.sp`) runs both OTAs with their CMFBs clocked and ramps the input
slowly over 60 cycles, sampling the output just before each fall of p2. The fit then reads 50.0 dB at
tt, as the OTA1 DC bench does. The next stage's sampling capacitors are left out, because they are
a switched-capacitor load that the integrator never sees.
