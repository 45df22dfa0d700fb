# OTA2's output common mode with longer sources

Seen: with OTA2's sources lengthened from 12/0.5 um to 12/1.5 um for flicker noise and nothing else
changed, the held OTA2 of the model's noise deck settled with its output common mode 57 mV below vcm
at tt, 43 mV at ss_cold and 74 mV at ff_hot (copy of the deck outside the tree).

Cause: the switched-capacitor CMFB holds cmfb at vbp plus the output common-mode error, so the error
equals the shift of the sources' gate from vbp. The sources must therefore carry what the NMOS mirrors
sink with their gates at vbp, which the bias block sets with 4/0.5 um diodes. At a third of the former
W/L they needed a gate about 60 mV lower.

Fix: the sources are five 4/1 um fingers a side. In the same deck cmfb then settles 2.4, 6.5 and -1.8
mV from vbp at tt, ss_cold and ff_hot, against 1.0, 4.9 and -3.0 mV for the first cut. Six such
fingers gave 13.3, 16.0 and 10.7 mV.

The wake bench at ss_cold is the one that shows this error, because the reset switches hold the
outputs near vcm against it while rst is high. OTA2's common mode stood 15 mV above its final value
before the release (14 mV for the first cut) and 9 mV at the first fall of p1 after it (7 mV), inside
its 10 mV band, so cm2_settle_us stayed at 3.80 us. The margin to the band is small there.
