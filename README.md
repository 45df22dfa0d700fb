# Demwake

Demwake is a duty-cycled audio delta-sigma modulator, a hard macro on IHP SG13G2 for a hearing-health
wearable. It is a second-order, 1-bit, fully differential switched-capacitor loop at 5.12 MHz (OSR 128,
20 kHz band), built on sg13_lv devices and cap_cmim. The input reaches the quantizer through a passive
summer, so the signal transfer function is one and the integrators carry mainly shaped quantization
noise (the feedforward topology of Yao, Steyaert and Sansen, "A High-Linearity Sigma-Delta Topology
Suitable for Low-Voltage Applications", section IV). A wake-up sequencer releases the bias, holds the
integrators in reset and then raises valid. The targets are 78 dB SNDR, valid output within 10 us of
enable, and microamps asleep.

```
 inp/inn ─┬─► Cs1 ─► OTA1 (Ci1) ─ x1 ─┬─► Cs2 ─► OTA2 (Ci2) ─ x2 ─┐
  (1 kohm) │    ▲                      │                          │
          │  DAC: vrefp/vrefn by d    └──────────► Cf1 ──┐       │
          └──────────────────────────────────────► Cf0 ──┼── Cf2 ┘
                                                         ▼
                                     StrongARM + NOR latch ─► d ─► dout
 iref ─► bias ─► OTA1, OTA2                en ─► sequencer ─► pd, rst, valid
```

The loop is v[n] = sign(u + 10*x1 + 10*x2), x1 += 0.2*(u - v), x2 += 0.5*x1, in units of the
0.8 V differential reference, which gives a noise transfer function of (1 - z^-1)^2.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs every bench
of `signoff/demwake.toml` at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch runs
of the convert and comparator offset benches, and holds each figure to the specification's locked
limits. `signoff/ota1.toml` judges the drawn OTA1 alone: DRC, LVS and its extracted DC gain. Only a last line of
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

On a fresh machine:

```
make convert     # the main job at tt: bitstream mean against the +0.5 FS input, with its 5 mismatch samples
make check       # the Python tests, then signoff run on both configurations
make crossings   # outside CI: each block's shortest bench at the corners of bench/crossings.toml
```

`bash .ci/run` installs what it needs, builds the sequencer from source, runs `make check` (which
draws and extracts OTA1 first), prints its wall and CPU time, and prints
`signoff/pending`.

## Results

Every bench simulates OTA1's extracted netlist (capacitance only, fingers merged) and the other
blocks' schematics with estimated wire loads; signoff's tables call such a figure "on the schematic",
because not every block is drawn. Unless stated otherwise each figure comes from the `signoff run` of
both configurations that `.ci/run` made in a clean clone on 2026-12-23 (commit "Extracted OTA1 in
every bench"), whose tables a run leaves in `build/signoff/demwake/spec/table.md` and
`build/signoff/ota1/spec/table.md`.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| convert_dc_typical, convert_dc: mean error, +0.5 FS | 0.02 FS | 0.0000 | 0.0000 | 0.0000 |
| convert_dc_mismatch, 5 samples at tt, worst | 0.02 FS | 0.0000 | | |
| ota1_swing: sampled peak over Vref, -3 dBFS | 0.5 | 0.288 | 0.350 | 0.294 |
| ota1_dc_gain | 40 dB | 50.0 | 53.3 | 47.0 |
| ota1_dc_gain_extracted (`signoff/ota1.toml`) | 40 dB | 50.0 | 53.3 | 47.0 |
| ota1_phase_margin, lower phase | 60 deg | 71.2 | 73.0 | 70.1 |
| ota2_phase_margin, lower phase | 60 deg | 81.7 | 96.7 | 78.6 |
| ota1_cm_phase_margin | 45 deg | 69.7 | 71.4 | 72.7 |
| ota2_cm_phase_margin | 45 deg | 85.4 | 92.2 | 85.4 |
| wake_bias | 10 us | 3.61 | 3.80 | 3.61 |
| wake_cm1 | 10 us | 4.00 | 7.12 | 3.80 |
| wake_cm2 | 10 us | 0.09 | 3.80 | 0.09 |
| wake_valid | 10 us | 6.64 | 6.64 | 6.64 |
| powerdown_current | 2 uA | | | 0.40 |
| power | 350 uW | 268 | | |
| ota1_noise (own row, estimate from `.noise`) | 10 uV | 8.11 | 7.59 | 8.70 |
| ota1_settling (own row) | 1e-4 | 2.0e-5 | 3.4e-5 | 1.3e-5 |
| ota1_settling_low_supply (own row, ff at 1.08 V) | 1e-4 | | | 8.1e-5 |
| comp_offset (own row), 5 samples at tt, worst | 10 mV | 2.44 | | |
| convert_, swing_ and loop_equations (own rows) | 0 cycles | 0 | 0 | 0 |

The planted fault `tests/faults/cs2_phase_slip.patch`, which clocks Cs2's switch to OTA2 on p1, is
aimed at the 40-cycle loop bench and was caught by loop_equations with 33 to 39 missed cycles over
the three corners. The planted layout fault `tests/faults/ota1_plate_via.patch`, which
drops the Via4 of every MIM bottom-plate tab in OTA1, was caught by LVS.

The mean error is 0 at every corner and in every mismatch sample, because the loop settles into the
four-cycle pattern 1, 1, 1, -1 at exactly half scale. The bench also prints the sampled OTA1 mean,
which moves from -6.7 mV to 7.8 mV over the five samples and shows that mismatch acts.

wake_cm1 at ss_cold read 7.12 us, against 3.61 us before OTA1's CMFB sense capacitors grew from 0.73 to
2.2 pF and OTA1 was simulated extracted. The cause was not run down; the row is met with 2.9 us to spare.

signoff noted that the operating points of the convert, swing, wake and settling benches converged
only through ngspice's transient fallback. Each of these benches runs several cycles (the wake bench
a power-down of about 1 us) before anything is measured.

The model rows and the logic rows are not built yet, and the stretch rows are not met:
powerdown_current_stretch reads 0.40 uA against 0.2 uA, and model_sndr_stretch has no model yet.

Power at tt is 268 uW in all, of which 7.5 uW comes from the references and iref. OTA1 alone
draws 157 to 189 uA over the corners (the ota1_dc bench), against 79 uA before its noise was lowered.

The comparator's rows (`comp_decision`, `comp_hold_high`, `comp_hold_low` and `comp_never_both_high`)
are met at every corner (decision at most 1.38 ns at ss_cold). The comparator offset, the input at which the decision flips, is 0 mV at
every corner without mismatch. With mismatch at tt the five samples read +2.35, +1.55, -0.13, -2.44
and +1.82 mV (signs from `signoff sim signoff/demwake.toml comp_offset --corner tt`), so the row
comp_offset (at most 10 mV) is met with 2.44 mV.

### OTA1 noise and settling

OTA1 was resized to bring its flicker noise within its 10 uV share of the noise budget
(`doc/failures/ota1-flicker-noise.md`). Its mirror ratio is now 1, with 45 uA in each branch, long
mirror devices, a 320/1 um input pair and 296/2.5 um output sources. The input-referred noise, 20 Hz
to 20 kHz, is an estimate from `.noise` in the stability bench, since ngspice has no periodic noise
analysis. The settling bench drives the largest DAC step, k1*(u - v) with |u - v| = 2, in both
directions, and compares x1 at the fall of p2 with the value that the same cycle settles to when p2
is held for 1.5 us.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota1_noise, uV rms | 10 | 8.11 | 7.59 | 8.70 |
| ota1_settling, residual over the step | 1e-4 | 2.0e-5 | 3.4e-5 | 1.3e-5 |
| ota1_settling_low_supply, at 1.08 V | 1e-4 | | | 8.1e-5 |
| OTA1 crossover in p1 and p2, MHz | | 18.3, 18.6 | 20.9, 19.3 | 16.0, 16.6 |
| OTA1 common-mode crossover in p2, MHz | | 9.4 | 10.1 | 8.3 |

The crossover figures come from the stability bench's logs of the same CI run. With the extracted
OTA1 and 0.73 pF CMFB sense capacitors the residual read 1.3e-4 at ff_hot and 2.6e-4 at ff, 85 C and
1.08 V. It was set by the slow recovery of OTA1's output common mode after each DAC step, at 85 C
where the differential gain at the largest output moves with the common mode. The sense capacitors,
which alone close the common-mode loop in p2 against about 10 pF of source gate, are now 2.2 pF, which
doubled that loop's crossover (`doc/failures/settling-low-supply.md`). The low-supply case read
5.0e-5 in a scratch run whose netlist still carried Magic's `pre_layout=0` (see below) and 8.1e-5 in
the CI run, so its margin is the thinner one.

### OTA1 layout

`layout/ota1.py` draws OTA1 with its CMFB from the kit's PCells (`make layout`), and `layout/plot.py`
made `doc/ota1-layout.png` from the GDS. The input pair is spread common-centroid over four rows in
its own n-well, with a dummy at each end of every row. The mirrors are common-centroid with 2 um
fingers throughout, the CMFB and holding capacitors are placed symmetrically below the devices, and
each group has its guard ring, with tap lines between rows for the latch-up rule. `signoff/ota1.toml` judges the
drawn cell alone: zero DRC errors in the kit's KLayout deck, an LVS match in Magic and netgen, and the
row ota1_dc_gain_extracted at every corner. signoff reports an area of 24,813 um2 (107.6 x 230.6 um)
and 1,754.8 fF of wiring capacitance; the 2.2 pF CMFB sense capacitors at the bottom set the width.

Magic extracts OTA1 finger by finger, 538 devices against the schematic's 38. A whole-circuit run
with that netlist was three times slower (the loop bench at tt took 293 s against 91 s), so
`make extracted` merges the parallel fingers of Magic's netlist into multi-finger devices with
`tools/merge_fingers.py`, keeping every extracted capacitor, and both configurations simulate the
merged netlist. On 2026-12-23, with the earlier 0.73 pF sense capacitors, the extracted ota1_dc gain
read 47.903 to 54.49 dB from Magic's own netlist and 47.925 to 54.514 dB from the merged one. The
merge leaves out Magic's `pre_layout=0`, which the kit's MOS wrappers never read: with it kept the
stability bench's operating point failed at ss_cold, and the wake bench now starts its transient
operating point with a 10 ns step (`doc/failures/extracted-operating-point.md`).

`signoff/demwake.toml` gives OTA1 its layout, so every bench there simulates the extracted OTA1, and
the estimated wire loads on x1 and OTA1's inputs are gone from `cells/demwake.sp` and the settling
bench; the extracted cell carries 100 to 148 fF on those nets. The wires between OTA1 and the switch
network are not drawn and carry no load.

### Crossings

`make crossings` runs each block's shortest bench once at the corners of `bench/crossings.toml`,
with the extracted OTA1 as in `signoff/demwake.toml`. It was run on 2026-12-23 with the final OTA1
(2.2 pF sense capacitors). Besides the three sign-off corners these are ff, 85 C at 1.08 V
(ff_hot_low), ss, -20 C, 1.08 V with res and cap bcs (ss_passives_bcs), and ff, 85 C, 1.32 V with res
and cap wcs (ff_passives_wcs).

| row | limit | ff_hot_low | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|
| ota1_dc_gain, dB | 40 | 47.0 | 53.7 | 48.4 |
| ota1_phase_margin, deg | 60 | 70.2 | 71.1 | 71.4 |
| ota2_phase_margin, deg | 60 | 80.7 | 95.3 | 80.1 |
| ota1_cm_phase_margin, deg | 45 | 71.8 | 70.0 | 71.7 |
| ota2_cm_phase_margin, deg | 45 | 85.4 | 88.9 | 85.8 |
| ota1_noise, uV | 10 | 8.71 | 7.59 | 8.62 |
| ota1_settling | 1e-4 | 8.1e-5 | 3.7e-5 | 1.2e-5 |
| comp_decision, ns | 2 | 0.95 | 1.38 | 0.69 |
| comp_never_both_high, V | 0.4 | 0.148 | 0.081 | 0.247 |
| wake_bias, us | 10 | 3.61 | 3.61 | 3.61 |
| wake_cm1, us | 10 | 4.39 | 6.14 | 0.09 |
| wake_cm2, us | 10 | 0.09 | 4.00 | 0.09 |
| wake_valid, us | 10 | 6.64 | 6.64 | 6.64 |

The switch bench gave at most 4.4 ns of R*C at ss_passives_bcs, the same as at ss_cold, and at most
0.59 ns at the two fast crossings. Every row is met at every crossing. The case ff_hot_low, which read
2.0e-4 in the first crossings run (schematic, 0.73 pF sense capacitors), stays the row
ota1_settling_low_supply (`at = {vdd = 1.08}` at ff_hot) of `signoff/demwake.toml`.

### Switches

`make switches` runs `bench/switches.sp` outside CI, on the switch network's schematic. It was run once
on 2026-12-23 at ss_cold and at ff, 85 C, 1.08 V. Each figure is the switch's worst on-resistance over the voltages it passes, times
the capacitance it drives. The budget is 8 ns at ss_cold.

| switch | passes | ss_cold | ff, 85 C, 1.08 V |
|---|---|---|---|
| Cs1 input gate, 32 um | 0.15 to 0.95 V | 2.76 ns (4.3 ns with the 1 kohm source) | 0.23 ns |
| Cs1 to vcmi and to the virtual ground, NMOS 10 um | 0.35 V | 0.43 ns | 0.25 ns |
| Cs1 to vrefp, PMOS 10 um | 0.95 V | 0.55 ns | 0.37 ns |
| Cs1 to vrefn, NMOS 5 um | 0.15 V | 0.34 ns | 0.30 ns |
| Cs2 from x1, gate 5 um | 0.35 to 0.75 V | 3.50 ns | 0.25 ns |
| Cs2 to vcmi and to the virtual ground, NMOS 2 um | 0.35 V | 0.51 ns | 0.25 ns |
| Cs2 to vcm, gate 5 um | 0.55 V | 3.29 ns | 0.21 ns |
| Cf0 from u and to vcm, gates 2 um | 0.15 to 0.95 V | 2.84 ns | 0.16 ns |
| Cf1 and Cf2 from x1 and x2, gates 8 um | 0.35 to 0.75 V | 4.42 ns | 0.36 ns |
| Cf1 and Cf2 to vcm, gates 8 um | 0.55 V | 3.85 ns | 0.29 ns |
| summer node to vcmi, NMOS 4 um | 0.35 V | 1.11 ns | 0.59 ns |

### Headroom

In the swing run of the earlier CI run (OTA1's schematic, 0.73 pF sense capacitors), OTA1's
outputs reach 0.24 to 0.84 V during the DAC kicks at tt, and its virtual grounds fall to 0.074 V at tt and 0.045 V at ss_cold (waveform extremes, not
samples). They no longer dip below ground as they did with the smaller input pair, so no junction at
the virtual ground conducts, and the loop equations hold in every counted cycle.

### Run time

In the clean-clone CI run of 2026-12-23 on 8 cores with the extracted OTA1 in every bench, `make
check` took 1,770 s of wall time and 11,519 s of CPU (user plus system), as `.ci/run` prints them: the
Python tests, drawing and extracting OTA1, and the whole `signoff run` of both configurations with
their planted faults. The earlier run with OTA1's schematic in the whole-circuit benches took 1,321 s
and 8,811 s, so the extracted OTA1 with its larger sense capacitors costs about 30% more CPU; how
the two changes share it was not measured. The planted circuit fault reruns the 40-cycle loop bench
at three corners (185 s of wall time in this run) instead of the 260-cycle convert bench. The budget for CI is 12,000 s of CPU, which keeps a 2-core machine within 120
minutes, so the model, the agreement run and the flow still to come have under 500 s between them
unless a whole-circuit bench is made cheaper.

A whole-circuit run spends about 480 time points a clock cycle, about 75% of them at the clock
edges, so the 2 ns step limit does not set its cost. Relaxed tolerances were tried once on convert
and swing at tt and ss_cold (scratch configurations outside the tree, on the schematic, OTA1 before and after its
resizing):

| setting | CPU of one convert or swing run | largest change against reltol = 1e-4 |
|---|---|---|
| reltol = 1e-4 (kept) | 545 to 550 s | |
| reltol = 3e-4 | 445 to 450 s | swing ota2_peak_ratio +8.1%, comp both_high_max_v -25% |
| reltol = 1e-3 | 260 to 290 s | swing ota1_peak_ratio +6.3%, waveform extremes up to 8% |

Mean errors and loop-equation misses did not move, but x2 gathered a charge error of up to 12 mV over
100 cycles at ss_cold, so neither setting was adopted.

## Blocks

| block | file | contents |
|---|---|---|
| ota1 | `cells/ota1.sp` | current-mirror OTA, PMOS input pair, B = 1 with 45 uA a branch, NMOS and PMOS output cascodes, SC CMFB, holding load, CMFB preset and power-down pull; drawn in `layout/ota1.py` |
| ota2 | `cells/ota2.sp` | the same topology with B = 3 at about 19 uA, without the holding load |
| swnet | `cells/swnet.sp` | Cs1, Ci1, Cs2, Ci2, Cf0 to Cf2, switches, clock buffers and complements, DAC gating, integrator reset, dout buffer |
| comp | `cells/comp.sp` | PMOS-input StrongARM clocked by p1, outputs reset low, buffered into a NOR SR latch |
| bias | `cells/bias.sp` | cascoded mirror from iref with a resistor-set cascode bias, decoupled outputs, power-down pulls and iref shunt |
| demwake | `cells/demwake.sp` | top level with estimated wire loads `cw_<net>` on the nets that no drawn cell carries |
| demwake_seq | `rtl/demwake_seq.sv` | wake-up sequencer, run in the wake and powerdown benches through d_cosim with Icarus |

### Ports

| block | ports |
|---|---|
| demwake | vdda vssa inp inn vrefp vrefn vcm vcmi iref p1 p1d p2 p2d pd rst dout |
| ota1, ota2 | vdd vss inp inn outp outn vcm vbp vbpc vbnc p1 p1b p2 p2b pd cmfb cmctl rst rstb |
| swnet | vdd vss inp inn x1p x1n x2p x2n v1p v1n v2p v2n sp sn vrefp vrefn vcm vcmi p1 p1d p2 p2d d db rst rsta rstb ck1 ck1b ck2 ck2b ckc dout |
| comp | vdd vss inp inn clk d db |
| bias | vdd vss iref pd vbp1 vbp2 vbpc |
| demwake_seq | clk rst_n en pd rst valid, with RESET_CYCLES = 16 and VALID_CYCLES = 16 |

The macro's en, rst_n and valid pins, and vddd and vssd, belong to the sequencer. Its pd and rst
outputs drive the analog top level's pins of the same names.

## Departures from the architecture

These differ from the Demwake architecture document (sections Blocks, Sleep and wake, Benches and CPU
time), each for the reason given.

- OTA1's mirror ratio is 1, not 3, with a 90 uA tail and 45 uA sources, so OTA1 draws about 175 uA
  at tt instead of the planned 80 uA and the macro 268 uW instead of 180 uW. The mirror's flicker
  noise was more than twice its budget at B = 3 (`doc/failures/ota1-flicker-noise.md`).
- OTA1 has a 0.29 pF capacitor joined across its outputs in p1 only. It brings the holding phase's
  crossover down towards that of the integrating phase (26.5 and 28.3 MHz at tt). It floats in p2
  and keeps its charge.
- OTA1's CMFB sense capacitors are 2.2 pF, because its long sources put about 10 pF on the CMFB
  node, and in p2 the sense capacitors alone must bring its output common mode back after each DAC
  step before the fall of p2.
- Each OTA's CMFB node (cmfb) and its output sources' gate (cmctl) are separate pins, joined in the
  top level, so that the stability bench can open the common-mode loop at the pins.
- The OTAs take rst and rstb. While rst is high a switch holds the CMFB node at vbp, because the
  reset holds the outputs at vcm and hides the common-mode error from the CMFB.
- The bias block's iref pin is also the NMOS cascode bias. A 27 kohm rppd resistor sets it I*R above
  the mirror gate, which holds the mirror devices' drain voltage near 0.25 V at every corner.
- vbp1, vbp2, vbpc and the cascode bias have MIM decoupling (1 pF and 0.5 pF). Without it each DAC
  step kicked vbp1 by 0.2 V through OTA1's tail.
- The benches start p1 and p1d high, because the operating point fails at ss_cold with every CMFB
  switch open. The wake and powerdown benches stop the clocks with p1 high for the same reason.
- The wake and powerdown benches add 1 Tohm from every node to ground (`rshunt`), and the wake bench
  lets iref flow at the operating point, because d_cosim holds pd and rst low there and leaves the
  CMFB nodes with no DC path (`doc/failures/sequencer-bench-operating-point.md`).
- The bias current in the wake bench is the current of OTA1's bias diode, sampled at the falls of p1
  like the common modes, because the DAC steps disturb it within each cycle.
- The sequencer's Verilog time precision is 1 ns, so that ngspice's small steps back in time are not
  reported as errors by the Icarus bridge.

## Open items

`signoff/pending` lists what is not met or not built: the model and its three rows, the sequencer's
bench, reset test and flow, and two of the four planted faults (the model's and the logic's). The review
cases and what covers each are in `doc/design_review.rst`, and each design failure met so far has a
note in `doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `bench/` | plain ngspice decks, and the `.inc` fragments (supplies, running clocks, sequencer) that several decks share |
| `rtl/` | the sequencer and its make fragment |
| `layout/` | the OTA1 layout script, its plot script, and the configuration through which `make extracted` runs Magic |
| `tools/measure.py` | figures of the whole-circuit benches from their waveforms, tested in `tests/` |
| `tools/merge_fingers.py` | merges the parallel fingers of an extracted netlist, tested in `tests/` |
| `signoff/` | the two configurations, the locked limits' copies, and the pending list |
| `doc/` | the review table, the failure notes and the OTA1 layout plot |
