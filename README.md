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
 inp/inn ─┬─► Cs1 ─► OTA1 (Ci1) ─ x1 ─┬─► Cs2 ─► OTA2 (Ci2) ─ x2 ─┬─┐
  (1 kohm) │    ▲      ▲               │                            │ │
          │  DAC: vrefp/vrefn by d    └──────────► Cf1 ──┐         │ │
          │            └─────────────── Cg, crossed ◄─────┼─────────┘ │
          └──────────────────────────────────────► Cf0 ──┼── Cf2 ◄───┘
                                                         ▼
                                     StrongARM + NOR latch ─► d ─► dout
 iref ─► bias ─► OTA1, OTA2                en ─► sequencer ─► pd, rst, valid
```

The loop is v[n] = sign(u + 10*x1 + 10*x2), x1 += 0.2*(u - v) - g*x2, x2 += 0.5*x1, in units of the
0.8 V differential reference. The resonator capacitor Cg (3.0 fF, g = Cg/Ci1 = 4.0e-4) samples x2 in
p1 and gives it to OTA1's opposite input in p2, so the noise transfer function is
((z - 1)^2 + g*k2)/(z^2 + g*k2), with its zeros near 20 kHz/sqrt(3), the in-band optimum for second
order, and the signal transfer function stays one.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs every bench
of `signoff/demwake.toml` at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch runs
of the convert and comparator offset benches, and holds each figure to the specification's locked
limits: the whole circuit on transistors, the model fitted at each corner, the sequencer's RTL bench
and reset test in Icarus, and the sequencer through the kit's stock OpenROAD flow. It also applies
each planted fault to a copy and requires the row it names to fail. `signoff/ota1.toml` judges the
drawn OTA1 alone: DRC, LVS and its extracted DC gain. Only a last line of SIGNOFF PASS is signed off.
While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

The Python packages are NumPy, SciPy and pytest (and Matplotlib for `make plots`); Yosys, OpenROAD
with OpenSTA and the flow scripts in `$FLOW_HOME` come with the machine.

On a fresh machine:

```
make convert     # the main job at tt: bitstream mean against the +0.5 FS input, with its 5 mismatch samples
make model       # the model at tt, fitted from that corner's block simulations
make seq         # the sequencer's self-checking bench and reset test in Icarus
make flow        # the sequencer through the stock OpenROAD flow, slack at its slow and fast corners
make check       # the Python tests, then signoff run on both configurations
make crossings   # outside CI: each block's shortest bench at the corners of bench/crossings.toml
make sweep       # outside CI: the model's SNDR against input level at tt, into doc/sweep.csv
make plots       # outside CI: the datasheet's plots from the runs that the comments in tools/plots.py name
```

The datasheet is `doc/datasheet.md`.

`bash .ci/run` installs what it needs, builds the sequencer from source, runs `make check` (which
draws and extracts OTA1 first), prints its wall and CPU time, and prints
`signoff/pending`.

## Results

Every bench simulates OTA1's extracted netlist (capacitance only, fingers merged) and the other
blocks' schematics with estimated wire loads; signoff's tables call such a figure "on the schematic",
because not every block is drawn. Model figures come from `model/demwake.py` with its parameters
fitted at the same corner in the same run. Unless stated otherwise each figure comes from the
`signoff run` of both configurations that `.ci/run` made in a clean clone on 2026-12-24 (commit
"Failure note: the flow's Liberty query under a nested make"), whose tables a run leaves in
`build/signoff/demwake/spec/table.md` and `build/signoff/ota1/spec/table.md`. The datasheet
(`doc/datasheet.md`) gives the same figures with the model's parameters and noise budget.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| convert_dc_typical, convert_dc: mean error, +0.5 FS | 0.02 FS | 0.0000 | 0.0000 | 0.0000 | transistors |
| convert_dc_mismatch, 5 samples at tt, worst | 0.02 FS | 0.0000 | | | transistors |
| ota1_swing: sampled peak over Vref, -3 dBFS | 0.5 | 0.288 | 0.350 | 0.294 | transistors |
| ota1_dc_gain | 40 dB | 50.0 | 53.3 | 47.0 | transistors |
| ota1_dc_gain_extracted (`signoff/ota1.toml`) | 40 dB | 50.0 | 53.3 | 47.0 | extracted |
| ota1_phase_margin, lower phase | 60 deg | 71.2 | 73.0 | 70.1 | transistors |
| ota2_phase_margin, lower phase | 60 deg | 81.7 | 96.7 | 78.6 | transistors |
| ota1_cm_phase_margin | 45 deg | 69.7 | 71.4 | 72.7 | transistors |
| ota2_cm_phase_margin | 45 deg | 85.4 | 92.2 | 85.4 | transistors |
| model_sndr: -6 dBFS, 1 kHz | 78 dB | 82.6 | 83.2 | 82.7 | model |
| model_sndr_stretch (gates nothing) | 86 dB | 82.6 | 83.2 | 82.7 | model, missed |
| model_agreement: rms of sampled x1 | 10% | 0.20 | 0.059 | 0.10 | model against transistors |
| model_known_answer | 3 dB | 0.55 | | | model, ideal |
| wake_bias | 10 us | 3.61 | 3.80 | 3.61 | transistors |
| wake_cm1 | 10 us | 4.00 | 7.12 | 3.80 | transistors |
| wake_cm2 | 10 us | 0.09 | 3.80 | 0.09 | transistors |
| wake_valid | 10 us | 6.64 | 6.64 | 6.64 | transistors |
| powerdown_current | 2 uA | | | 0.40 | transistors |
| powerdown_current_stretch (gates nothing) | 0.2 uA | | | 0.40 | transistors, missed |
| power | 350 uW | 268 | | | transistors |
| seq_bench: failures against the reference model | 0 | 0 | | | RTL, Icarus |
| seq_reset: unknown outputs after reset | 0 | 0 | | | RTL, Icarus |
| flow_violations: detailed-route violations | 0 | 0 | | | stock OpenROAD flow |
| flow_slack_slow, flow_slack_fast: worst slack, 5% derate | 0 ns | 0.296 (slow), 0.125 (fast) | | | stock OpenROAD flow |
| ota1_noise (own row, estimate from `.noise`) | 10 uV | 8.11 | 7.59 | 8.70 | transistors |
| ota1_settling (own row) | 1e-4 | 2.0e-5 | 3.4e-5 | 1.3e-5 | transistors |
| ota1_settling_low_supply (own row, ff at 1.08 V) | 1e-4 | | | 8.1e-5 | transistors |
| comp_decision (own row) | 2 ns | 0.89 | 1.38 | 0.69 | transistors |
| comp_offset (own row), 5 samples at tt, worst | 10 mV | 2.44 | | | transistors |
| convert_, swing_ and loop_equations (own rows) | 0 cycles | 0 | 0 | 0 | transistors |

All four planted faults were caught in that run: `tests/faults/cs2_phase_slip.patch` (Cs2's switch
to OTA2 clocked on p1) by loop_equations with 33 to 39 missed cycles over the corners,
`tests/faults/ota1_plate_via.patch` (no Via4 on OTA1's MIM bottom-plate tabs) by LVS,
`tests/faults/cf2_unit_size.patch` (Cf2's units a quarter of their area, so c2 falls from 10 to about
2.5) by model_sndr with 69.0 to 69.6 dB, and `tests/faults/seq_sync_clear.patch` (en clears the
sequencer only on the next clock edge) by seq_bench with 2,787 failures.

The mean error is 0 at every corner and in every mismatch sample. With u = 0.5 FS, 256 times the
error is the whole number sum(u - v), which equals the change of x1 over the count divided by k1 =
0.2; it reads 0 when x1 ends the count within 0.2 Vref of where it started, and otherwise moves in
steps of 1/256 = 0.0039 FS. The bench also prints the sampled OTA1 mean, which moves by several mV
over the five samples and shows that mismatch acts.

wake_cm1 at ss_cold reads 7.12 us, against 3.61 us before OTA1's CMFB sense capacitors grew from
0.73 to 2.2 pF and OTA1 was simulated extracted. The cause was not run down; the row is met with 2.9
us to spare.

signoff noted that the operating points of the swing, wake, power, loop and settling benches
converged only through ngspice's transient fallback. Each of these benches runs several cycles (the
wake bench a power-down of about 1 us) before anything is measured. The convert deck's operating point
converged the same way (its log in that run says "Transient op finished successfully"), but it runs
as a command bench (`tools/deck.py`), whose logs signoff does not read for that note.

Power at tt is 268 uW in all, of which 7.5 uW comes from the references and iref. OTA1 alone
draws 157 to 189 uA over the corners (the ota1_dc bench), against 79 uA before its noise was lowered.

The comparator's offset, the input at which the decision flips, is 0 mV at every corner without
mismatch. With mismatch at tt the five samples read +2.35, +1.55, -0.13, -2.44 and +1.82 mV (signs
from `signoff sim signoff/demwake.toml comp_offset --corner tt`), so the row comp_offset (at most 10
mV) is met with 2.44 mV, and the model applies 2.44 mV with both signs.

### Model

The model bench (`model/run.py model`) fits the corner's OTA gains, reads its capacitors and noise,
and runs a -6 dBFS, 1 kHz tone over 2^17 samples with both signs of the comparator offset. Its
figures at tt, ss_cold and ff_hot, from the same CI run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db, the worse offset sign | 82.63 | 83.21 | 82.75 |
| with +2.44 mV and with -2.44 mV of comparator offset | 82.63, 83.10 | 83.21, 84.41 | 83.54, 82.75 |
| without kT/C | 83.00 | 83.87 | 83.13 |
| without OTA1's noise | 84.84 | 83.67 | 82.89 |
| without OTA2's noise | 83.56 | 84.23 | 82.97 |
| without OTA1's settling residual | 82.55 | 83.05 | 81.93 |
| without the OTAs' finite gain | 83.53 | 83.72 | 82.94 |
| sqnr_db: ideal OTAs, no noise, no offset | 85.05 | 85.05 | 85.05 |
| kT/C in band at the input, uV | 6.52 | 5.71 | 7.51 |
| OTA1's noise in band at the input, uV | 9.18 | 8.25 | 10.32 |
| all injected noise in band at the input, uV | 11.44 | 10.19 | 12.97 |
| OTA1 A0 fitted, dB | 50.02 | 52.46 | 47.07 |
| OTA2 A0 fitted, dB | 49.01 | 49.50 | 48.67 |

The stretch of 86 dB is out of reach of this loop as built: its SQNR with ideal OTAs, no noise and no
offset is 85.05 dB at -6 dBFS, as the Demwake architecture document (section Budgets) expected.
Circuit noise and offset cost 1.8 to 2.4 dB of that. The removal figures rest on one fixed seed, so each can move by about 1
dB either way; the in-band noise rows are the steadier reading.

`make sweep`, outside CI, gave a dynamic range of 89.6 dB, a peak SNDR of 84.3 dB at -2.5 dBFS, x2 beyond OTA2's fitted range from -1.5 dBFS and
overload (the states run away) at 0 dBFS (`doc/sweep.csv`, run on 2026-12-23, model at tt).

The agreement command replays each corner's transistor run of the swing stimulus through the
model's first integrator: the rms of the sampled x1 differs by 0.20% at tt, 0.059% at ss_cold and 0.10% at ff_hot, and
no counted cycle breaks the loop equations. Its known answer, with ideal OTAs and no noise, reads
the in-band quantization noise 15.85 uV against 16.88 uV predicted by the linearized loop with the
measured quantizer gain of 0.626, 0.55 dB apart.

### Sequencer and flow

The sequencer's bench (`bench/seq/seq_tb.sv`) checks pd, rst and valid against a reference model
after every event over four seeds of 5000 cycles, with random en toggles, en pulsed low mid-wake,
rst_n, and the clock stopped on the rising and on the falling edge on which en falls. It reads 0
failures, and the reset test 0 unknown outputs. `flow/run.py` takes the sequencer through the
kit's stock OpenROAD flow with CORNERS = slow fast and a 5% derate: no detailed-route violation,
and worst slacks of 0.296 ns at the slow corner (1.08 V, 125 C) and 0.125 ns at the fast corner
(1.32 V, -40 C), both hold (setup has 18.7 and 19.2 ns). The flow's final report gives 733.0 um2 of
standard cells, 43 cells, without the fill cells, on a 93.12 x 95.76 um die whose core is 57.6 x
60.48 um; the stock power grid sets that size. Timing uses one nominal RC extraction.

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

In the clean-clone CI run named above, on 8 cores, `make check` took 1,468 s of wall time and 9,965 s of
CPU (user plus system), as `.ci/run` prints them: the Python tests, drawing and extracting OTA1, and
the whole `signoff run` of both configurations with their four planted faults. The budget is 12,000
s of CPU, which keeps a 2-core machine within 120 minutes. Two earlier CI runs of 2026-12-23 on one
commit, before the model, the agreement run and the flow, took 10,539 and 11,519 s of CPU, so one
run's CPU can differ from another's by about 10% on this machine, and this run leaves 17% of the
budget. Two runs before it, on earlier commits of this change with the same benches, gave the same
figures with 1,568 s and 10,416 s, and 1,489 s and 10,166 s.

The planted circuit faults rerun short benches: the Cs2 phase slip the 40-cycle loop bench, and the
Cf2 unit size the model bench, at three corners each.

A whole-circuit run spends about 480 time points a clock cycle, about 75% of them at the clock
edges, so the 2 ns step limit does not set its cost. Relaxed tolerances were tried on convert and
swing (scratch runs outside the tree, each ngspice run on one thread, so its wall time and CPU
nearly agree; the reltol rows on the schematic before OTA1 was drawn, the trtol rows with OTA1
extracted):

| setting | run | time of one run | largest change against the tight run |
|---|---|---|---|
| reltol = 1e-4, trtol = 7 (the default) | | 545 to 550 s, 663 s with OTA1 extracted | |
| reltol = 3e-4 | convert, swing | 445 to 450 s | swing ota2_peak_ratio +8.1%, comp both_high_max_v -25% |
| reltol = 1e-3 | convert, swing | 260 to 290 s | swing ota1_peak_ratio +6.3%, waveform extremes up to 8% |
| trtol = 30 | swing, ss_cold | 471 s against 698 s | ota1_peak_ratio 0.3427 against 0.3502 (-2.2%) |
| trtol = 30 | convert, tt, mismatch sample 2 | | the time step collapsed at 45.4 us |
| trtol = 25 (kept for convert) | convert, tt, mismatch sample 2 | 496 s against 663 s | same mean error and equation checks; x2 within 9.6 mV until a bit flipped at cycle 117 |

Mean errors and loop-equation misses moved under none of these settings. The reltol settings were
not adopted because they moved the swing and comparator figures. A change of 1e-6 in the swing
input's amplitude left the tight swing run's peak at 0.3502, so the 2.2% that trtol = 30 moved it
is the tolerance's doing, and the swing bench stays tight. The convert rows read only the
bitstream's mean and the per-cycle equations, which the x2 charge error of trtol = 25 does not
reach (the equation band is 0.01 Vref plus 10% of each step), so the convert bench runs at trtol =
25 through `tools/deck.py`, which runs the deck again at the default where the relaxed step
collapses and prints tolerance_reruns. The agreement command runs the swing deck the same way,
since it compares the model with that very run.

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

`signoff/pending` is empty: every row of the specification is built and met. The two stretch rows,
which gate nothing, are missed: model_sndr_stretch (86 dB) reads 82.6 dB at tt, below the loop's
ideal SQNR of 85.05 dB at -6 dBFS, and powerdown_current_stretch (0.2 uA) reads 0.40 uA. Only OTA1
is drawn; the other blocks are simulated from their schematics. The review cases and what covers
each are in `doc/design_review.rst`, and each design failure met so far has a note in
`doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `bench/` | plain ngspice decks, and the `.inc` fragments (supplies, running clocks, sequencer) that several decks share |
| `rtl/` | the sequencer and its make fragment |
| `bench/seq/` | the sequencer's self-checking SystemVerilog bench and its reset test |
| `model/` | the cycle model (`demwake.py`), its block simulations and fits (`blocks.py`, `gain.sp`, `noise.sp`), the FFT and SNDR code (`spectrum.py`) and the model's benches (`run.py`) |
| `flow/` | the stock OpenROAD flow's configuration for the sequencer, its constraints, and `run.py`, which runs it and times both corners |
| `layout/` | the OTA1 layout script, its plot script, and the configuration through which `make extracted` runs Magic |
| `tools/measure.py` | figures of the whole-circuit benches from their waveforms, tested in `tests/` |
| `tools/merge_fingers.py` | merges the parallel fingers of an extracted netlist, tested in `tests/` |
| `tools/deck.py` | runs a whole-circuit deck as a command bench at the relaxed time-step tolerance |
| `tools/seq_bench.py`, `tools/seq_reset.py` | run the sequencer's bench and reset test in Icarus and print their figures |
| `tools/plots.py` | the datasheet's plots, drawn from the runs' files (outside CI) |
| `signoff/` | the two configurations, the locked limits' copies, and the pending list |
| `doc/` | the datasheet and its plots, the level sweep, the review table and the failure notes |
| `tests/` | unit tests of the Python code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
