# Comparator kickback flips a decision at ss_cold

Seen: with the operating point found by Newton (`summer-operating-point.md`), the loop bench at
ss_cold read one quantizer miss, so loop_equations failed there. In counted cycle 4 (1.653 us) the
summer held +21.15 mV, which is +0.576 of the loop's units against a band of 0.5 (18.4 mV at the
comparator), and d stayed low. The run with the transient fallback's operating point had passed,
and so did convert and swing at ss_cold with the new operating point (0 misses in 256 cycles each).

Cause: the fall of p1 clocks the StrongARM while the summer nodes float, and its input pair kicks
them against the input.

| time after the fall of p1 | 0 | 0.5 ns | 0.75 ns | 1.5 ns | 2.5 ns |
|---|---|---|---|---|---|
| sp - sn, mV | +21.15 | -4.0 | -8.8 | +1.4 | +24.7 |
| OTA2 output, differential, mV | -62.1 | -65.6 | -77.6 | -81.2 | -65.8 |

- The StrongARM resolved between 1.25 and 1.5 ns, on the kicked input, and the summer recovered
  after it. Part of the kick reaches OTA2's output through Cf2, whose switches stay closed until
  ck1d falls 2 ns later. OTA2, on 5 uA, let it move by 21 mV.
- Over the run's decisions with more than 5 mV at the comparator the kick opposed the input
  (correlation -0.76). The kicks of -23 to -30 mV came between 1.6 and 2.9 us, while OTA1's output
  common mode was still 47 to 84 mV above vcm. Later, within 30 mV of vcm, they were +3 to -17 mV.
- The earlier run took the same -30 mV kick at the same edge, but its summer held +31.6 mV there,
  because the transient fallback had left OTA1's CMFB node 4 mV higher and the states had parted.
  Starting the latch low instead of high changed nothing, because the reset cycles erase it.

The band of 0.5 was met at ss_cold only because no cycle of the earlier trajectory fell between
about 18 and 30 mV at a large kick.

Fix: the large kicks came while OTA1's output common mode was still far from vcm after the reset.
With OTA1's CMFB preset and reference taken from a copy of its output branch
(`cmfb-preset-reference.md`), the output common mode starts at vcm, and the loop bench at ss_cold
read 0 misses again on the merged circuit (x2_step_mean 0.052929). The kickback itself is not
mended: the comparator's input pair still kicks the floating summer at each decision, and a
decision within a few tens of millivolts of the threshold can still flip while OTA1's common mode is
away from vcm. Two directions are left untried: a comparator whose input pair cannot reach the
summer (a preamplifier, or the pair's drains isolated), and a larger summer capacitance.
