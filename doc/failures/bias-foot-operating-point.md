# Bias foot switches and the stability bench's operating point

The bias block's NMOS copies are two long devices in series (a 2.5/1 um mirror under a 5/0.5 um
cascode), and with both gates at vss in power-down each copy leaked 10 to 13 nA at ff_hot, because a
longer sg13_lv_nmos leaks more. A 2 um minimum-length foot switch under each copy, gated by pdb, took
each leg to about 1 nA, and the power-down current at ff_hot from 0.148 to 0.114 uA.

With the feet in place the stability bench found no operating point at sf, -20 C, 1.08 V (gmin
stepping, source stepping and the transient operating point all failed, trouble at the iref node),
where it had converged before. It still failed with the feet's gates tied to vdd, and with 8 um feet,
and converged with the feet removed. The node that each foot adds is enough to lose Newton's way at
that crossing, as fs_cold_low already did without it (`signoff/pending`).

Fix: the feet were removed. The bias block keeps its 0.5 um power-down PMOS. Its copies' leakage
stays in the power-down current, which still meets the 0.2 uA stretch (README, Power-down).
