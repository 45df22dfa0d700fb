# Settling bench without an operating point at fs_cold_low

After the gates whose edges open switches moved back to vdd and vss and vssf got 1 pF, the settling
bench found no operating point at fs, -20 C, 1.08 V (gmin stepping, source stepping and the transient
operating point failed). On the commit before, with the same bias block and OTAs, it read a residual of
1.9e-6 there, and it converges at the other nine corners.

The cause was not found, and it is not mended. The case stands in `signoff/pending` as
crossing_settling_fs_cold_low, beside the stability bench's lost operating point at the same crossing.
