# Demwake design notes

## Results

The comparator's offset, the input at which the decision flips, was read with mismatch at tt in five
samples. The comparator's header and the new devices of the switch network and bias block changed the
order in which the mismatch draws fall on the devices, so the five samples of the CI run of 2026-12-24
(-1.43, +0.14, -2.40, +0.75 and +2.93 mV) are other draws than the earlier ones (+2.35, +1.55, -0.13,
-2.44, +1.82 mV).

## Resonator

g*x2 is at most about 2e-4 Vref a cycle, far below the band of the loop equations, so two rows of the
project's own hold the resonator:

- model_ideal_sqnr runs the model's loop with ideal OTAs, no noise and no offset, with the capacitors
  that an AC run of each unit reads at the corner and with Cg's sign from its wiring.
  `tools/netlist.py` finds Cg's plates by the switches on them and fails on any wiring but x2 in p1 and
  vcm in p2 on one plate, vcmi in p1 and one OTA1 input in p2 on the other, with equal sides. The model
  and the loop equations of `tools/measure.py` take g from the same reading.
- resonator_gain holds g on transistors (`bench/resonator.sp`): OTA1, the switch network, the bias
  block and the comparator as the summer's load, with x2 held by the bench through 1 kohm at +0.5 and
  at -0.5 Vref and u equal to v, so that only Cg moves x1. Half the difference of x1's drifts over 20
  cycles leaves out OTA1's offset and the switches' charge injection. The comparator's clock is held
  high, because clocked it decides by x2's sign and its kickback read as 30% of g at ff_hot
  (`doc/failures/resonator-comparator-kickback.md`).

With `tests/faults/cg_same_side.patch` applied by hand, the resonator bench read g = -3.97e-4 and the
ideal loop 80.7 dB at tt (40-cycle bench, scratch runs).

## Model

With the unchopped 200 uA OTA1 the model read 84.0, 84.6 and 83.9 dB at the three corners (the CI run
before the chopper, comparator offset 2.44 mV). The chopped OTA1, with the 2.93 mV comparator offset of
the current mismatch draws, gives up 1.2 to 1.5 dB of that for 118 uW less power (model, CI run of
2026-12-24).

## OTA1, chopped

The chopper_residual_offset row read 0.22 to 0.43 mV over the five mismatch samples in the CI run of
2026-12-24. Before the power-down rails the five samples, other draws, read 0.14 to 0.31 mV. Without
mismatch the residual at tt read 0.25 mV on the circuit with the rails and 0.29 mV on the one before
(`signoff sim ... chopper --corner tt --samples 0`, transistors).

## OTA1 layout

The input pair stands in one row in its own n-well, and the mirrors over two rows with 1 um fingers.
Each chopper's four switches fill a row, mirrored about the cell's axis. The gate chopper is placed
just below the pair, the NMOS chopper between the NMOS cascodes and the mirrors, and the PMOS chopper
between the output sources and the PMOS cascodes. The CMFB sense and switched capacitors stand in two
columns below the devices with the holding capacitor under them. Each group has its guard ring, with
tap lines between rows for the latch-up rule.

The parallel fingers are merged because, with the earlier OTA1, a whole-circuit run on the
finger-by-finger netlist took three times as long. The merge leaves out Magic's `pre_layout=0`, which
the kit's MOS wrappers never read. With it kept the stability bench's operating point failed at
ss_cold, and the wake bench starts its transient operating point with a 10 ns step
(`doc/failures/extracted-operating-point.md`).

## Power-down

Two facts of the kit set the choice of headers and footer. At ff, 85 C and 1.32 V, with Vgs = 0, a 1 um
sg13_lv_pmos leaks 4.3, 1.3, 0.65 and 0.33 nA at 0.13, 0.18, 0.26 and 0.5 um, while an sg13_lv_nmos
leaks 1.9, 4.3, 8.4 and 13.1 nA, more as it gets longer. Two 1 um minimum-length devices off in series
leak 0.40 nA (NMOS) and 1.2 nA (PMOS). So the headers are long PMOS and the footer a short NMOS.

Before the held rails (the circuit of the commit "Relaxed tolerances in one include; one in-band noise
helper") `make leakage` split 0.40 uA at ff_hot. It was indeed the off current of minimum-length logic
that kept its supply in power-down, as the architecture expected, and not the long OTA devices:

| group, before | devices | nA at ff_hot | share |
|---|---:|---:|---:|
| clock buffers | 12 | 172.1 | 43% |
| DAC gating | 6 | 35.0 | 9% |
| bias | 6 | 33.0 | 8% |
| chop clock and phases | 12 | 28.9 | 7% |
| OTA1 (extracted) | 24 | 27.8 | 7% |
| comparator core | 5 | 22.5 | 6% |
| comparator SR latch | 4 | 19.9 | 5% |
| OTA2 | 16 | 14.7 | 4% |
| comparator clock buffer | 2 | 13.8 | 3% |
| comparator output buffers | 4 | 10.4 | 3% |
| output buffer | 2 | 9.0 | 2% |
| reset buffer | 2 | 6.9 | 2% |
| bias power-down inverter | 1 | 4.3 | 1% |
| switches (PMOS wells) | 28 | 1.9 | 0% |
| sum of the devices, and the bench's idda | 124 | 400.2 | 100% |

A minimum-length foot switch under each of the bias block's copies took about 30 nA off but cost the
stability bench its operating point at sf_cold_low, so it is not in the circuit
(`doc/failures/bias-foot-operating-point.md`). With the chop phases, the comparator's clock and rsta on
the held rails the total was 0.148 uA, but the relaxed whole-circuit runs collapsed at ff_hot
(`doc/failures/held-rails-timestep-collapse.md`).

## Wake-up

The sequencer's counts were first 16 and 16, which raised valid 6.64 us after en. The bias current
took 3.6 us to settle while OTA1's CMFB preset still charged from vbp1, before OTA1 had its own
reference, cmref (`doc/failures/cmfb-preset-reference.md`).

## Operating points

At fs, -20 C and 1.08 V the whole-circuit decks found no operating point, and at other corners they
converged only through ngspice's transient fallback. While p1 is high the summer nodes sp and sn reach
only the summer's capacitors, the comparator's gates and an open reset switch, so in the simulator
leakage of well under ngspice's 1 pA current tolerance set their voltage
(`doc/failures/summer-operating-point.md`). The decks now start them at vcmi, where each p2 leaves
them, with `.ic` in `bench/running.inc`; the powerdown deck, whose sequencer holds rst low at the
operating point, also starts the integrators' plates at vcmi and vcm. An `.ic` holds a node only while
the operating point is found. The convert, swing, loop, power and powerdown decks then converged by
Newton after gmin stepping at every corner of `bench/crossings.toml`, in short runs of each deck's
operating point. The wake deck is unchanged and still converges everywhere, through the transient
fallback at tt, ss_cold, ss_passives_bcs, sf_cold_low, fs_cold_low and fs_hot_low; the settling deck
through the fallback at tt, ss_cold and fs_cold_low. signoff's CI run noted the fallback for the wake
and settling benches only.

The new operating point moved the loop bench's trajectory at ss_cold onto a decision that the
comparator's kickback flipped: with OTA1's common mode still far above vcm after the reset, the
StrongARM's input pair kicked the floating summer by about -30 mV against a +21 mV input
(`doc/failures/comparator-kickback-ss-cold.md`). With OTA1's new CMFB reference the loop bench reads 0
misses there again, but the kickback itself is not mended.

## Crossings

On 2026-12-24 the settling, resonator, wake and loop benches were run once at each of the seven
crossings on the circuit of the CI run of that day, each through
`signoff sim bench/crossings.toml BENCH --corner NAME --samples 0`. The ota1_dc and stability benches
(bias block and OTAs only) and the comparator and comparator offset benches (comparator with its
header) were run on the commit before it, whose bias block, OTAs and comparator are the same. The
powerdown bench was run at ff_passives_wcs (0.172 uA, against 0.171 uA at ff_hot). The switch bench,
whose switches did not change, was not run again.

The stability bench at fs, -20 C, 1.08 V failed gmin and source stepping and then the transient
operating point, as it did before the power-down rails, so its phase margins and OTA1's noise estimate
were not measured there. It is not mended and stands in `signoff/pending`. The settling bench at the
same crossing lost its operating point too after the last change to the switch network (1 pF on vssf
and the opening-edge gates back on vdd and vss). It read 1.9e-6 there the commit before, and it stands
in `signoff/pending` unmended. With foot switches under the bias copies the stability bench also lost
its operating point at sf_cold_low, and the feet were removed
(`doc/failures/bias-foot-operating-point.md`).

## Departures from the architecture

These differ from the Demwake architecture document (sections Blocks, Sleep and wake, Benches and CPU
time), each for the reason given.

- The chop clock's divider is clocked by the fall of p2, not by the rise of p1, so the chopper toggles
  in the gap before p1. Toggled together with the p1 edges of OTA1's CMFB, its holding load and the
  summer, its residue followed x2 and read as a negative g in the resonator bench
  (`doc/failures/chop-toggle-resonator.md`).
- OTA1's tail is 25 uA instead of about 20 uA, with a 48/0.5 um pair, because at 20 uA slewing left the
  largest DAC step short of settling (`doc/failures/ota1-slew-tail.md`). With its CMFB reference copy
  OTA1 draws 92 to 113 uA instead of the planned 80 uA.
- OTA1 has a 0.29 pF capacitor joined across its outputs in p1 only. It brings the holding phase's
  crossover down towards that of the integrating phase. It floats in p2 and keeps its charge.
- Each OTA's CMFB node (cmfb) and its output sources' gate (cmctl) are separate pins, joined in the top
  level, so that the stability bench can open the common-mode loop at the pins.
- The OTAs take rst and rstb. While rst is high a switch holds the CMFB node at a preset, because the
  reset holds the outputs at vcm and hides the common-mode error from the CMFB. OTA1's preset and its
  switched capacitors' reference are cmref, from a sixth-size copy of its output branch, so that its
  common mode does not step when rst falls; OTA2's are still vbp2.
- The bias block's iref pin is also the NMOS cascode bias. A 27 kohm rppd resistor sets it I*R above
  the mirror gate, which holds the mirror devices' drain voltage near 0.25 V at every corner.
- vbp1, vbp2, vbpc and the cascode bias have MIM decoupling (1 pF and 0.5 pF). Without it each DAC step
  kicked vbp1 by 0.2 V through OTA1's tail.
- The benches start p1 and p1d high, because the operating point fails at ss_cold with every CMFB
  switch open. The wake and powerdown benches stop the clocks with p1 high for the same reason.
- The wake and powerdown benches add 1 Tohm from every node to ground (`rshunt`), and the wake bench
  lets iref flow at the operating point, because d_cosim holds pd and rst low there and leaves the CMFB
  nodes with no DC path (`doc/failures/sequencer-bench-operating-point.md`).
- The bias current in the wake bench is the current of OTA1's bias diode, sampled at the falls of p1
  like the common modes, because the DAC steps disturb it within each cycle.
- The sequencer's Verilog time precision is 1 ns, so that ngspice's small steps back in time are not
  reported as errors by the Icarus bridge.
- The whole-circuit decks start the summer nodes at vcmi with `.ic`, and the powerdown deck the
  integrators' plates too, because in p1 those nodes reach only capacitors and open switches.
- The resonator bench holds the comparator's clock high, so that its kickback, which follows its
  decision, does not read as g.
- The sequencer releases rst 12 cycles after pd and raises valid 10 cycles later, not 16 and 16, so
  that valid rises within 5 us of en. The common modes still settle first at every corner and crossing.
- In power-down the switch network holds a fixed state with its gates' off devices on cut rails, and
  the comparator runs behind its own header. The architecture named longer channels and stacked off
  devices; a longer sg13_lv_nmos leaks more, so the NMOS side is stacked on a short footer.
