# Chopper toggled at the rise of p1 hid the resonator

The resonator bench read g = -4.0e-5 against the design's 4.0e-4 once OTA1 was chopped (tt, OTA1 with
the chopper at its first sizes, Cs1 1.9 pF). With the chopper held in one state the same deck read
3.99e-4.

x1 sampled through two cycles showed the integration of Cg's charge in p2 as before (-0.17 mV a cycle
with x2 at +0.5 Vref), but in p1 x1 gained +0.2 and +0.43 mV in alternate cycles. The toggle at the rise
of p1 coincided with the p1 edges of OTA1's CMFB and holding load and with the summer's sampling of x1
and x2, which kick OTA1's outputs by about 20 mV. The residue of that joint kick followed x2 and cancelled
the resonator's step. Making the output swaps overlap instead of break before make did not change it.

The divider is now clocked by the fall of p2, so the chopper toggles in the gap before p1 while every
other switch is still. The resonator bench then read g = 3.97e-4 at tt, and the 40-cycle loop bench read
no miss with the chop states alternating from state 2.
