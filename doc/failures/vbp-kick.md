# vbp1 kicked by each DAC step

Seen: vbp1 jumped from 0.78 V to 0.99 V at the start of p2, and the bias current that the wake bench
reads wandered by 4% while the loop ran.

Cause: the DAC step lifts OTA1's virtual grounds and with them the tail node. The tail's gate
overlap couples that into vbp1, whose only load was a 2.5 uA diode, so the tail current collapsed
while the integrator slewed.

Fix: 1 pF MIM capacitors from vbp1 and vbp2 to vdd, and 0.5 pF on vbpc and the cascode bias. The
bias settles 0.4 us later than without them, still within 1.3 us at tt.
