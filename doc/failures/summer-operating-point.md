# Operating point lost at fs, -20 C, 1.08 V

Seen: at fs, -20 C and 1.08 V the loop, convert, swing, power and powerdown decks found no
operating point. Dynamic gmin, true gmin and source stepping failed, then the transient operating
point stopped with 'timestep too small' (trouble with node vrefp), and the log listed NaN on every
node. At several other corners the decks converged only through ngspice's transient fallback (short
runs of each deck's operating point):

| deck | transient fallback | no operating point |
|---|---|---|
| loop, convert, power | tt, ss_cold, ss_passives_bcs | fs_cold_low |
| swing | ss_cold, ss_passives_bcs | fs_cold_low |
| wake | tt, ss_cold, ss_passives_bcs, sf_cold_low, fs_cold_low, fs_hot_low | |
| powerdown | tt, ss_cold, ss_passives_bcs, sf_cold_low, fs_hot_low | fs_cold_low |

Cause: while p1 is high the summer nodes sp and sn have no DC path. They reach the 21 capacitors of
the summer, the comparator's input gates and their reset switch, which stays open until p2. In the
simulator their voltage is set by leakage alone.

- Held by a source at fs, -20 C, the net current into sp was 0.015 pA at 0.14 V, 0.16 pA at 0.16 V
  and 0.79 pA at 0.30 V. Over that range it stays below ngspice's absolute current tolerance of 1 pA,
  so Newton has nothing to pin the node's voltage to. Its slope there is 5 to 7 pS.
- The open reset switch passes about 1.2 pA from vcmi, and each comparator input device draws about
  0.25 pA of gate current. The comparator's tail, held only by its off tail device (3.2 pA), follows
  sp (0.26 V at sp = 0.14 V, 0.39 V at 0.29 V).
- With 1 Tohm from every node (`rshunt`) the loop deck converged after gmin stepping, and sp read
  0.042, 0.064 and 0.086 V with 0.3, 1 and 3 Tohm, so the shunt and not the circuit set it. With
  10 Tohm it failed. 10 Gohm on sp and sn alone was enough and 100 Gohm was not, while 10 Gohm on the
  comparator's tail alone let only the transient fallback through.

In the wake and powerdown decks d_cosim holds rst low at the operating point, so OTA1's and OTA2's
inputs float as well and neither amplifier has DC feedback. The circuit is sound: every p2 resets the summer to vcmi,
and the integrator reset holds the other plates.

Fix: the decks give the macro its reset state for the operating point with `.ic`, which holds the
nodes only while the operating point is found.

- `bench/running.inc` (convert, swing, loop and power) starts sp and sn at vcmi.
- `bench/powerdown.sp` also starts OTA1's and OTA2's inputs at vcmi and their outputs at vcm.

These decks now converge by Newton after dynamic gmin stepping, with no transient fallback, at all
ten corners of `bench/crossings.toml`. This was checked on operating points with a 20 ns transient
and on the loop bench at every corner. The convert deck converges the same way at tt with mismatch
seeds 1 to 5. The same two lines in the wake deck gave it Newton operating points at every corner
too, but moved wake_cm1 at tt by one cycle, so that deck keeps its transient operating point, which
converges at every corner.

| bench, corner | figure | before | with the fix |
|---|---|---|---|
| loop, tt | x1_step_mean, x2_step_mean, equation_misses | 0.17092, 0.050054, 0 | the same |
| loop, ff_hot | the same | 0.17058, 0.04991, 0 | the same |
| loop, ss_cold | the same | 0.17057, 0.056822, 0 | 0.17062, 0.063139, 1 |
| convert, ss_cold | mean_error_fs, equation_misses | 0, 0 | 0, 0 |
| swing, tt | ota1_peak_ratio, equation_misses | 0.288, 0 | 0.28769, 0 |
| swing, ss_cold | the same | 0.350, 0 | 0.34978, 0 |
| power, tt | total, uW | 268 | 267.89 |
| powerdown, ff_hot | idda_ua | 0.40 | 0.39977 |
| wake, tt, with the two lines | wake_cm1, us | 3.9962 | 3.8009 |

The loop and wake figures before are from runs of the earlier decks, the others from the
README's results. In the wake deck the earlier operating point had left the summer at 0.60 V and
OTA1's source nodes at 1.283 V, above the 1.2 V supply, at the end of the 1 us power-down. With the
two lines they read 0.35 V and 0.90 V. Starting the latch low instead, or leaving the summer out of
the `.ic`, still gave 3.8009 us. At ss_cold the wake figures did not move (7.12 us for wake_cm1).

At ss_cold the true operating point leaves OTA1's CMFB node 4 mV lower than the transient fallback
did, which moves the whole loop run, and one decision now breaks the loop equations
(`comparator-kickback-ss-cold.md`).
