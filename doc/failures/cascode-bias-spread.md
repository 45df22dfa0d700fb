# NMOS cascode bias spread over corners

Seen: OTA1's DC gain fell to 51 dB at ff_hot. The cascode bias, taken from a stack of two diodes on
iref, ran from 0.38 V at ff_hot to 0.71 V at ss_cold, which left the mirror devices 0.17 V at ff_hot
and cut the low-side swing to 0.42 V at ss_cold.

Cause: two stacked gate-source voltages carry twice the threshold spread, and the cascode takes only
one of them back.

Fix: the reference's upper device is now driven from the top of a 27 kohm rppd resistor, so the
cascode bias stands I*R above vbn. The mirror devices keep about 0.25 V at every corner, and OTA1's
gain at ff_hot rose to 53.6 dB.
