# Input switch too slow at ss_cold

Seen: the switch bench at ss_cold gave 8.4 ns of R*C for Cs1's input transmission gate (two 20 um
devices, 5.6 kohm at mid-supply into 1.5 pF), over the 8 ns budget before the 1 kohm source is even
counted. Every other switch stayed under 4.5 ns.

Cause: at ss, -20 C and 1.08 V both devices of a gate near 0.55 V have under 0.1 V of overdrive.

Fix: the gate is now 32 um per device in 8 um fingers. It measures 1.84 kohm there, 2.8 ns of R*C,
and 4.3 ns with the source. Part of the gain comes from the narrower fingers, which this kit models
with a lower threshold.
