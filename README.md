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
0.8 V differential reference. The resonator capacitor Cg (3.8 fF, g = Cg/Ci1 = 4.0e-4) samples x2 in
p1 and gives it to OTA1's opposite input in p2, so the noise transfer function is
((z - 1)^2 + g*k2)/(z^2 + g*k2), with its zeros near 20 kHz/sqrt(3), the in-band optimum for second
order, and the signal transfer function stays one. OTA1 is chopped: a divide-by-two in the switch
network swaps its inputs and its outputs together every cycle, in the gap between the fall of p2 and
the rise of p1, so that its offset and flicker noise move to fs/2.

## Results

Every bench simulates OTA1's extracted netlist (capacitance only, fingers merged) and the other
blocks' schematics with estimated wire loads; signoff's tables call such a figure "on the schematic",
because not every block is drawn. Model figures come from `model/demwake.py` with its parameters
fitted at the same corner in the same run. Unless stated otherwise each figure comes from the
`signoff run` of both configurations that `.ci/run` made in a clean clone on 2026-12-25 (commit
"Crossings: the stability bench rerun at the seven crossings with its sizes from the netlist"), whose
tables a run leaves in `build/signoff/demwake/spec/table.md` and `build/signoff/ota1/spec/table.md`.
Both configurations ended in SIGNOFF PASS, with 55 of 55 items of the specification met, 5 of 5
planted faults caught in `signoff/demwake.toml` and 1 of 1 in `signoff/ota1.toml`. Every figure of
that run equals the one before it (2026-12-24, with the shared runs) within its last printed digit,
except those of the stability and model benches, whose decks now take the switch network's capacitors
as their units. The datasheet
(`doc/datasheet.md`) gives the same figures with the model's parameters and noise budget.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| convert_dc_typical, convert_dc: mean error, +0.5 FS | 0.02 FS | 0.0000 | 0.0000 | 0.0000 | transistors |
| convert_dc_mismatch, 5 samples at tt, worst | 0.02 FS | 0.0000 | | | transistors |
| ota1_swing: sampled peak over Vref, -3 dBFS | 0.5 | 0.279 | 0.297 | 0.320 | transistors |
| ota1_dc_gain | 40 dB | 47.9 | 50.4 | 47.5 | transistors |
| ota1_dc_gain_extracted (`signoff/ota1.toml`) | 40 dB | 47.9 | 50.4 | 47.5 | extracted |
| ota1_phase_margin, lower phase | 60 deg | 75.4 | 79.8 | 73.3 | transistors |
| ota2_phase_margin, lower phase | 60 deg | 69.2 | 78.3 | 67.0 | transistors |
| ota1_cm_phase_margin | 45 deg | 76.1 | 89.1 | 76.8 | transistors |
| ota2_cm_phase_margin | 45 deg | 81.6 | 91.6 | 82.4 | transistors |
| model_sndr: -6 dBFS, 1 kHz, worst of 3 seeds and both offset signs | 78 dB | 82.6 | 83.4 | 82.3 | model |
| model_sndr_stretch (gates nothing) | 86 dB | 82.6 | 83.4 | 82.3 | model, missed |
| model_agreement: rms of sampled x1, the swing bench's replay of its own run | 10% | 0.12 | 0.16 | 0.0031 | model against transistors |
| model_known_answer | 3 dB | 0.009 | | | model, ideal |
| model_ideal_sqnr (own row): ideal OTAs, the netlist's coefficients | 86.5 dB | 88.3 | 88.4 | 88.3 | model |
| resonator_gain (own row): g on transistors | 3e-4 to 5e-4 | 4.00e-4 | 4.02e-4 | 4.00e-4 | transistors |
| wake_bias | 10 us | 0.87 | 0.87 | 0.87 | transistors |
| wake_cm1 | 10 us | 0.87 | 1.65 | 0.87 | transistors |
| wake_cm2 | 10 us | 0.09 | 3.02 | 0.09 | transistors |
| wake_valid | 10 us | 4.69 | 4.69 | 4.69 | transistors |
| wake_valid_5us (own row) | 5 us | 4.69 | 4.69 | 4.69 | transistors |
| wake_valid_after_settling (own row) | 0 us or more | 3.82 | 1.67 | 3.82 | transistors |
| wake_restart_ and wake_stopped_ rows (own rows, Wake-up) | | met | | | transistors |
| powerdown_current | 2 uA | | | 0.171 | transistors |
| powerdown_current_corners (own row) | 2 uA | 0.0071 | 0.0013 | | transistors |
| powerdown_current_negative (own row), entered from -0.5 FS | 2 uA | | | 0.171 | transistors |
| powerdown_current_stretch and _negative_stretch (gate nothing) | 0.2 uA | | | 0.171 | transistors, met |
| power | 350 uW | 175 | | | transistors |
| seq_bench: failures against the reference model | 0 | 0 | | | RTL, Icarus |
| seq_reset: unknown outputs after reset | 0 | 0 | | | RTL, Icarus |
| flow_violations: detailed-route violations | 0 | 0 | | | stock OpenROAD flow |
| flow_slack_slow, flow_slack_fast: worst slack, 5% derate | 0 ns | 0.296 (slow), 0.125 (fast) | | | stock OpenROAD flow |
| ota1_noise (own row, chopped estimate from `.noise`) | 10 uV | 3.86 | 3.64 | 4.32 | transistors |
| ota1_settling (own row) | 1e-4 | 3.6e-6 | 2.9e-5 | 1.2e-6 | transistors |
| ota1_settling_low_supply (own row, ff at 1.08 V) | 1e-4 | | | 3.8e-6 | transistors |
| comp_decision (own row) | 2 ns | 0.96 | 1.47 | 0.75 | transistors |
| comp_offset (own row), 5 samples at tt, worst | 10 mV | 2.93 | | | transistors |
| chopper_residual_offset (own row), 5 samples at tt, worst | 0.5 mV | 0.43 | | | transistors |
| chop_phases_apart, _wake (own rows): highest min(ch1, ch2) over the supply | 0.5 | 0.080, 0.095 | 0.071, 0.066 | 0.160, 0.139 | transistors |
| chop_phases_apart_powerdown (own row) | 0.5 | 0.096 | 0.065 | 0.138 | transistors |
| chop_first_state, chop_alternation (own rows) | 2, 0 | 2, 0 | 2, 0 | 2, 0 | transistors |
| convert_, swing_ and loop_equations (own rows) | 0 cycles | 0 | 0 | 0 | transistors |

All six planted faults were caught in that run: `tests/faults/cs2_phase_slip.patch` (Cs2's switch
to OTA2 clocked on p1) by loop_equations, `tests/faults/ota1_plate_via.patch` (no Via4 on OTA1's MIM
bottom-plate tabs) by LVS, `tests/faults/cf2_unit_size.patch` (Cf2's units a quarter of their area,
so c2 falls from 10 to about 2.5) and `tests/faults/cg_same_side.patch` (Cg dumping into OTA1's input
on its own side) by model_ideal_sqnr, `tests/faults/seq_sync_clear.patch` (en clears the sequencer
only on the next clock edge) by seq_bench, and `tests/faults/chop_clock_held.patch` (the chop clock's
slave stage never clocked) by chopper_residual_offset. signoff reports each fault only as caught (5
of 5 in `signoff/demwake.toml`, 1 of 1 in `signoff/ota1.toml`), not the figure it gave. Applied by
hand in a scratch copy, the chop-clock fault read 0.71 to 7.63 mV on the chopper bench over the five
samples (`signoff sim signoff/demwake.toml chopper --corner tt`).

The mean error is 0 at every corner and in every mismatch sample. With u = 0.5 FS, 256 times the
error is the whole number sum(u - v), which equals the change of x1 over the count divided by k1 =
0.2 (with the resonator's small share of x2 beside it); it reads 0 when x1 ends the count near where
it started, and otherwise moves in steps of 1/256 = 0.0039 FS. The bench also prints the sampled
OTA1 mean, which moves by several mV over the five samples and shows that mismatch acts.

Power at tt is 175 uW in all, against 293 uW with the unchopped OTA1, which drew about 200 uA.
The comparator's offset, the input at which the decision flips, is 0 mV at every corner
without mismatch. With mismatch at tt the five samples read -1.43, +0.14, -2.40, +0.75 and +2.93 mV
(signs from the same run's comp_offset logs), so the row comp_offset (at most 10 mV) is met with
2.93 mV, which the model applies with both signs. These five samples are other draws than the
earlier ones (design notes, Results).

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine. It runs every bench
of `signoff/demwake.toml` at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch runs
of the convert, chopper and comparator offset benches, and holds each figure to the specification's locked
limits: the whole circuit on transistors, the model fitted at each corner, the sequencer's RTL bench
and reset test in Icarus, and the sequencer through the kit's stock OpenROAD flow. It also applies
each planted fault to a copy and requires the row it names to fail. `signoff/ota1.toml` judges the
drawn OTA1 alone: DRC, LVS and its extracted DC gain. Only a last line of SIGNOFF PASS is signed off.
A failing row listed in `signoff/pending` turns the verdict to SIGNOFF OPEN. Rows under the project's
own keys there (review findings that wait for a later part) are printed by `.ci/run`.

The Python packages are NumPy, SciPy and pytest (and Matplotlib for `make plots`). Yosys, OpenROAD
with OpenSTA and the flow scripts in `$FLOW_HOME` come with the machine.

`bash .ci/run` is the CI job. It installs what it needs, builds the sequencer from source, runs
`make check` (which draws and extracts OTA1 first), prints its wall and CPU time, and prints
`signoff/pending`. On a fresh machine the parts can also be run one at a time:

```
make check       # the Python tests, then signoff run on both configurations
make test        # the Python tests alone
make layout      # OTA1 drawn from the kit's PCells
make extracted   # OTA1 extracted by Magic, its parallel fingers merged
make convert     # the main job at tt: bitstream mean against the +0.5 FS input, with its 5 mismatch samples
make model       # the model at tt, fitted from that corner's block simulations
make seq         # the sequencer's self-checking bench and reset test in Icarus
make flow        # the sequencer through the stock OpenROAD flow, slack at its slow and fast corners
make switches    # outside CI: switch resistance times capacitance at ss_cold and ff, 85 C, 1.08 V
make crossings   # outside CI: each block's shortest bench at the corners of bench/crossings.toml
make sweep       # outside CI: the model's SNDR against input level at tt, into doc/sweep.csv
make leakage     # outside CI: each device's share of the power-down current at ff_hot
make noise-split # outside CI: each device's share of OTA1's in-band sampled noise at tt and ff_hot
make bench-cpu   # outside CI: CPU of one run of each bench at each corner, each bench alone
make plots       # outside CI: the datasheet's plots from the runs that the comments in tools/plots.py name
```

A single bench runs through `signoff sim`, for example
`signoff sim signoff/demwake.toml swing --corner tt`. The datasheet is `doc/datasheet.md`.

## Design

### Resonator

Cg is one 1.54 um square cap_cmim a side, 3.8 fF, the size that gives g = Cg/Ci1 = 4.0e-4 with the
9.5 pF of Ci1. Its switches copy those of Cs2: x2 is sampled on the delayed p1 against vcmi, and in p2
the plate returns to vcm while the other plate meets OTA1's input. The p-side Cg dumps x2p into v1n,
so x1 falls with x2 and the term enters as -g*x2[n]. In the ideal loop at -6 dBFS the zeros are worth
about 3.2 dB: 88.3 dB with the netlist's coefficients at tt in the CI run, against 85.05 dB without Cg
and 80.7 dB with Cg on the same side (model, the `coefficients` bench, the last two in runs before the
chopper).

g*x2 is at most about 2e-4 Vref a cycle, far below the band of the loop equations, so two rows of the
project's own hold the resonator. model_ideal_sqnr runs the model's loop with ideal OTAs, with the
capacitors that an AC run of each unit reads and with Cg's sign from its wiring, and resonator_gain
measures g on transistors from x1's drift with x2 held (`bench/resonator.sp`). How each row reads
its figure is in the design notes ([Design notes](doc/design-notes.md), Resonator).

### Model

The model bench (`model/run.py model`) fits the corner's OTA gains, reads its capacitors, Cg's sign
and its noise, and runs a -6 dBFS, 1 kHz tone over 2^17 samples with seeds 1, 2 and 3 and both signs
of the comparator offset. model_sndr is the worst of the six. Each source's in-band noise at the
input is what removing it takes from the noise power, averaged over the three seeds at the worse
offset sign; quantization is the bare loop's. OTA1's spectrum is chopped in the model as in the row
ota1_noise, and its integrating phase's output noise is folded in as images at multiples of fs. It
is an estimate from `.noise` and kT/C. The figures at tt, ss_cold and ff_hot, from the same CI run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db, worst of 3 seeds and both offset signs | 82.59 | 83.35 | 82.33 |
| worst of both signs, seeds 1, 2 and 3 | 82.59, 84.21, 83.32 | 83.40, 83.79, 83.35 | 82.50, 83.41, 82.33 |
| sqnr_db: ideal OTAs, no noise, no offset | 88.25 | 88.43 | 88.26 |
| quantization in band at the input, uV | 11.0 | 10.7 | 11.0 |
| kT/C, uV | 7.4 | 6.2 | 7.7 |
| OTA1's noise, uV | 14.9 | 13.3 | 15.8 |
| OTA2's noise, uV | 7.0 | 2.2 | 4.2 |
| OTA1's settling residual, uV | 1.2 | 1.3 | 1.5 |
| the OTAs' finite gain, uV | 6.1 | 2.5 | 3.7 |
| comparator offset (2.93 mV), uV | 4.7 | 4.6 | 3.4 |
| all, from the worse sign's SNDR, uV | 19.3 | 18.3 | 20.7 |
| OTA1's own noise in band, unchopped and chopped, uV | 37.2, 2.8 | 34.4, 2.6 | 40.1, 3.1 |
| OTA1's noise with the folded images, uV | 14.3 | 13.7 | 16.1 |
| OTA1 A0 fitted, dB | 47.88 | 49.86 | 47.56 |
| OTA2 A0 fitted, dB | 42.79 | 43.92 | 42.75 |

The shares do not add up in
quadrature to the whole, because the sources move the loop's quantization pattern as well, and with
three seeds each is known to about 1 dB. The chopper took OTA1's own in-band noise from 37 to 3 uV,
but OTA1's thermal noise, which the fall of p2 samples with a noise bandwidth near 60 MHz, folds about
24 images into the band, and these are now the largest term
(`doc/failures/ota1-folded-thermal-noise.md`). The stretch of 86 dB is missed by 2.6 to 3.7 dB. Six
sizings of OTA1 were tried against it and are recorded in that note, three within 200 uW and three
within the 350 uW limit, and none reaches it. The comparison with the unchopped OTA1 is in the design notes (Model).

#### OTA1's noise by device

`make noise-split` (outside CI) reruns the model bench's noise deck with ngspice's per-device summary
and folds each device's share of the integrating phase's output noise exactly as the model folds the
total (`tools/noise_split.py`). The table is from OTA1's schematic at the integrating phase's operating
point, run on 2026-12-25 on the circuit of this section; the lines add up to the model's
ota1_inband_uv within 0.02%, and the extracted OTA1's total reads 14.29 and 16.05 uV. It is an estimate
from `.noise`.

| group | tt, uV | share of power, tt | ff_hot, uV | share of power, ff_hot |
|---|---:|---:|---:|---:|
| input pair | 8.87 | 37.9% | 10.24 | 40.3% |
| NMOS mirrors, diodes and outputs | 7.09 | 24.2% | 8.08 | 25.1% |
| PMOS output sources | 5.24 | 13.3% | 6.12 | 14.4% |
| NMOS and PMOS cascodes, tail | 1.78 | 1.5% | 1.88 | 1.4% |
| chopper switches at the pair's gates | 3.52 | 6.0% | 3.23 | 4.0% |
| chopper switches at the cascodes' sources | 0.26 | 0.0% | 0.26 | 0.0% |
| CMFB, holding load, power-down devices | 0.06 | 0.0% | 0.07 | 0.0% |
| Cs1's switches in p2 (reference and virtual-ground switches) | 5.26 | 13.3% | 5.35 | 11.0% |
| OTA2's switches, the summer, the bias block, the rest | 0.11 | 0.0% | 0.10 | 0.0% |
| OTA1's own input noise, chopped | 2.75 | 3.7% | 3.07 | 3.6% |
| OTA1 in band, all | 14.39 | 100% | 16.12 | 100% |

The mirrors, sources and cascodes add about as much noise power as the pair, so the excess factor F
over the pair is near 2. Cs1's switches in p2 are the share of kT/C that the fall of p2 samples (the
model's kT/C term holds the p1 share), and the PMOS switch to vrefp carries two thirds of it
(7.9% of the whole at tt) because it is the weakest of them.

#### Noise budget for 86 dB

86 dB at -6 dBFS allows 14.2 uV in band. The loop's quantization takes 11.0 uV of it, so everything
that the circuit adds must stay within 9.0 uV, against 15.9 uV now at tt (the whole 19.3 uV less the
quantization): its noise power must fall by 3.1 times. Redone from the table at tt, with the p1 kT/C
(5.8 uV) and the whole from the model bench of the CI run named under Results, all of it model figures
estimated from `.noise` and kT/C on OTA1's schematic and extraction:

| source | now, uV | what scales it | needed for 86 dB, uV |
|---|---:|---|---:|
| OTA1's transistors (pair, mirrors, sources, cascodes) | 12.6 | 1/gm1 at a fixed settling bandwidth, and F | 5.0 |
| Cs1's kT/C in p1 and its switches in p2 | 7.8 | 1/Cs1 | 5.5 |
| chopper gate switches and OTA1's own chopped noise | 4.5 | their resistance against the chopper's residual offset | 3.0 |
| OTA2, finite gain, comparator offset, settling (the rest of the 15.9 uV) | 3.5 | OTA2's gain and noise | 3.5 |
| all that the circuit adds | 15.9 | | 8.7 |

Halving the kT/C terms takes Cs1 and Ci1 to twice their size, 3.8 and 19 pF, and twice the slew
current. Taking OTA1's transistor noise from 12.6 to 5.0 uV is 6.3 times less noise power. Twice the
capacitance at the same settling bandwidth doubles B*gm1 and so halves it, and the rest needs gm1 up
by 3.2 times more at B near 1. With the pair in weak inversion that is a tail of about 160 uA at
B = 1, with 160 uA of slew current for twice the charge, so OTA1 alone draws about 330 uA, about
400 uW, and the macro about 450 uW, over the 350 uW limit. Static bias cannot carry 86 dB within the
power. An adaptive bias (Degrauwe, Rijmenants, Vittoz and De Man, "Adaptive biasing CMOS amplifiers")
adds tail current only while a large step slews, which would let B fall below 1 with the boost carrying
the slewing. The fall of p2 samples the noise after the boost has ended, though, so the pair current
that gm1 needs then stays static: at B = 0.5 OTA1 would still draw about 160 uA in its tail and 80 uA in
its outputs, and the macro about 350 uW before the boost's own average current. We did not build it.
The three tries of the failure note (`doc/failures/ota1-folded-thermal-noise.md`) bear the estimate
out: 1.5 times Cs1 and 2.2 times OTA1's current gave 85.0 dB at tt for 326 uW.

`make sweep`, outside CI, gave a dynamic range of 89.3 dB and a peak SNDR of 84.7 dB at -3 dBFS, with
x2 beyond OTA2's fitted range from -1.5 dBFS; no level up to 0 dBFS made the states run away, and at
-100 dBFS the tone lies under the noise floor (`doc/sweep.csv`, run on 2026-12-24 on the circuit of
that CI run, model at tt, seed 1, comparator offset 2.93 mV with each sign).

The swing bench (`python3 model/run.py swing`) runs the swing deck on transistors and prints the swing
rows. It then fits the corner's OTA gains itself from the gain deck and replays its own run through the
model's first integrator, with the run's own x2 for the resonator's term. The rms of the sampled x1
against the model's is the row model_agreement (figure swing.ota1_rms_error_pct). The bench writes the
replay to agreement.txt, from which `tools/plots.py` draws `doc/ota1-sampled.png`. In the CI run named
above it read 0.116% at tt, 0.162% at ss_cold and 0.0031% at ff_hot, and no counted cycle broke the loop
equations. Before, a separate agreement bench made the replay from the swing bench's run, taken from a
store of shared runs that has been removed (run-time history, Shared runs), and read the same figures.

The known answer (row model_known_answer, model_ideal bench), with ideal OTAs, no noise and the
resonator, reads the in-band quantization noise 11.17 uV against 11.18 uV predicted by the linearized
loop, whose NTF carries the zeros, with the measured quantizer gain of 0.628, 0.009 dB apart. The
tone's own bins are left out of that noise, because with the zeros the loop's gain at DC is finite and
a residue of the tone, about 1e-4 of it, stays in v - u.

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

### OTA1, chopped

OTA1 is chopped at half the clock rate. The chop clock is a divide-by-two in the switch network,
clocked by the fall of p2, with cross-coupled NOR phases ch1 and ch2 and their complements, so
OTA1 changes state in the gap between the fall of p2 and the rise of p1 and stays in it through p1
and p2. rsta holds the divider in state 1 (ch1 high) through power-down and reset, so the first
counted cycle is always state 2. Inside OTA1 the inputs are swapped at the pair's gates and the
outputs at the sources of the NMOS and PMOS cascodes, where the nodes are low impedance and the
switches carry only DC. Both swaps move the offset and flicker noise of the pair, the mirrors and the
output sources to fs/2.

With its flicker noise out of the band OTA1 was sized again for settling and thermal noise: a 25 uA
tail, a 48/0.5 um pair, B = 3, 0.5 um mirrors and sources, 0.39 pF CMFB sense capacitors and a
CMFB reference copy a sixth of an output branch. It draws about 102 uA at tt (the ota1_dc bench),
against about 200 uA before. Cs1 is 1.9 pF and Ci1 9.5 pF (k1 still 0.2), for kT/C, and the input
switches were scaled by 1.26 to hold their R*C.

Rows of the project's own check the chopper on transistors:

- chopper_residual_offset. `bench/chopper.sp` runs the whole circuit for 41 decisions at tt over the
  convert bench's five mismatch samples, and `tools/measure.py` fits each first-integrator step error
  to OTA1's offset with the chop sign, x1 and u - v. What stays in the mean step, referred to OTA1's
  input, must be at most 0.5 mV. The CI run read 0.22 to 0.43 mV over the samples, whose fitted OTA1
  offsets were 0.83 to 7.4 mV. Earlier readings are in the design notes (OTA1, chopped).
- chop_phases_apart (loop bench), chop_phases_apart_wake and chop_phases_apart_powerdown:
  the highest value of min(ch1, ch2) over the run, from its operating point, as a share of the supply,
  at most 0.5.
- chop_first_state (2) and chop_alternation (no repeated state) in the loop bench's counted cycles.

The loop-equation checks of `tools/measure.py` compare two-cycle sums, x1[n+2] - x1[n] against the
sum of the two expected steps, because with the chopper each sampled step carries 1.8 times OTA1's
offset with alternating sign. The planted fault `tests/faults/chop_clock_held.patch` ties off the
divider's clocks, and chopper_residual_offset must fail with it.

### OTA1 noise and settling

The stability bench (`python3 tools/deck.py stability`) rebuilds each integrator around its OTA in
both clock phases. It and the model's noise deck (`model/noise.sp`) take Cs1, Ci1, Cs2, Ci2, the
summer's capacitors and the switch sizes from `cells/swnet.sp` through `{{name}}` placeholders, which
`sized_lines` in `tools/netlist.py` fills. `tests/test_netlist.py` checks that both decks equal the
netlist and follow a resized one.

The input-referred noise, 20 Hz to 20 kHz, is an estimate from `.noise` in the stability bench, since
ngspice has no periodic noise analysis. The row ota1_noise is the chopped estimate: OTA1's spectrum
moved by the chop square wave's odd harmonics, with weights (2/(pi*k))^2 at k*fs/2, and folded once
at fs (`tools/noise.py`, which `tools/deck.py` calls after the stability deck). The unchopped figure
is printed beside it. The settling bench drives the largest DAC step, k1*(u - v) with |u - v| = 2, in
both directions, and compares x1 at the fall of p2 with the value that the same cycle settles to when
p2 is held for 1.5 us.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota1_noise, chopped, uV rms | 10 | 3.86 | 3.64 | 4.32 |
| OTA1's noise unchopped, uV rms | | 37.2 | 34.4 | 40.1 |
| OTA1's white floor, nV/rtHz | | 22.6 | 21.2 | 25.0 |
| ota1_settling, residual over the step | 1e-4 | 3.6e-6 | 2.9e-5 | 1.2e-6 |
| ota1_settling_low_supply, at 1.08 V | 1e-4 | | | 3.8e-6 |
| OTA1 crossover in p1 and p2, MHz | | 48.4, 39.6 | 70.5, 38.9 | 45.1, 40.0 |
| OTA1 common-mode crossover in p2, MHz | | 24.7 | 24.4 | 25.0 |

The noise and crossover figures come from the stability bench's logs of the same CI run, whose deck
takes the switch network's capacitors and switches from `cells/swnet.sp`. ss_cold is the slowest case for
settling, because the largest DAC step slews OTA1 for much of p2: 1e-4 of the step is reached about
82 ns after the rise of p2 there (`doc/failures/ota1-slew-tail.md`).

The chopped estimate leaves out the thermal noise of the integrating phase that the fall of p2
samples. The model takes it as the images of the closed loop's output noise folded into the band,
and there it is now OTA1's largest share (Model, above, and `doc/failures/ota1-folded-thermal-noise.md`).

### OTA1 layout

`layout/ota1.py` draws OTA1 with its chopper and CMFB from the kit's PCells (`make layout`), and
`layout/plot.py` made `doc/ota1-layout.png` from the GDS. Every matched group is spread
point-symmetrically over its rows with a dummy at each end of a row, and each group has its guard
ring. The placement of each group is described in the design notes (OTA1 layout).

The script reads every device's model, nets and size from `cells/ota1.sp` (through `tools/netlist.py`)
and keeps only what is the layout's own: the fingers of each PCell unit, the placement groups, the
plate exits of the capacitors, the spines and the ports. It stops with a message, and draws nothing,
when a device of the schematic has no place in these tables, when a table names a device that the
schematic lacks, or when a device's finger count is not a whole number of its units.

`signoff/ota1.toml` judges the drawn cell alone: zero DRC errors in the kit's KLayout deck, an LVS
match in Magic and netgen, and the row ota1_dc_gain_extracted at every corner. signoff reports an
area of 9,480 um2 (50.2 x 188.9 um), against 27,879 um2 for the unchopped OTA1.

Magic extracts OTA1 finger by finger, 237 devices against the schematic's 56. `make extracted`
merges the parallel fingers of Magic's netlist into multi-finger devices with
`tools/merge_fingers.py`, keeping every extracted capacitor. `signoff/demwake.toml` gives OTA1 its
layout, so every bench there simulates the merged extracted OTA1. The wires between OTA1 and the
switch network are not drawn and carry no load. Why the fingers are merged, and the model parameter
that the merge leaves out, are in the design notes (OTA1 layout).

### Power-down

In power-down (pd high) the switch network holds every switch open, the integrators' reset closed,
the comparator in reset (ckc high) and chop state 1, whatever the clock pins and rst hold. The first
stage of each clock chain is a NAND with pdb, and the comparator clock's and the reset buffer's are
NORs with pd. Each gate's output is then known, and its off device sits on a rail that is cut in
power-down: vddh, fed from vdd by a 64/0.5 um PMOS header in eight fingers with 1.9 pF of MIM, under
every output held low, and vssf, fed from vss by a 16/0.13 um NMOS footer, under every output held
high. Every edge that opens a loop switch, and so every sampling instant, still runs from vdd and
vss; the held rails serve only the edges that close switches. The comparator and its latch run from
vddc behind a 48/0.5 um header with 1 pF of MIM. dout is buffered from NAND(d, pdb), so it is low in
power-down whatever d was left at. The power-down inverters of the bias block and OTA2 have 0.5 um
PMOS. OTA1, which is drawn, did not change.

The headers are long PMOS and the footer a short NMOS, because in this kit a longer sg13_lv_pmos leaks
less and a longer sg13_lv_nmos leaks more (device figures in the design notes, Power-down).

| power-down current, vdda | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| powerdown_current (+0.5 FS before power-down) | 2 uA | 0.0071 | 0.0013 | 0.171 |
| powerdown_current_negative (-0.5 FS before power-down, own row) | 2 uA | | | 0.171 |
| powerdown_current_stretch and _negative_stretch | 0.2 uA | | | met |

At the crossing ff_passives_wcs the powerdown bench read 0.172 uA. The two decks enter power-down
with the last decision high and low (d before power-down 1.32 V and 0 V at ff_hot), and dout reads
below 1 uV in both. pd and rst come from the sequencer, whose supply vddd equals vdda at every corner.
The macro has no vddd pin and no level shifter, so pd must reach vdda: with vddd at 1.27 V the
powerdown deck at ff_hot read 0.232 uA (`signoff sim signoff/demwake.toml powerdown --corner ff_hot
--at vddd=1.27`, run once), above the stretch and within the 2 uA limit.

`make leakage` splits the power-down current at ff_hot by device. It runs the powerdown bench and then
`tools/leakage.py`, which gives every transistor with a terminal on a cell's supply port a 0 V source
of its own and runs the same transient again, averaging each source over the last microsecond as the
bench averages idda. With the held rails (`make leakage` on the circuit of this section, 2026-12-24)
the bias block's copies and the OTAs lead. The split before the held rails, 0.40 uA in all, is in the
design notes (Power-down).

| group, now | devices | nA at ff_hot | share |
|---|---:|---:|---:|
| bias | 6 | 33.0 | 19% |
| OTA1 (extracted) | 24 | 30.3 | 18% |
| clock buffers | 16 | 25.8 | 15% |
| chop clock and phases | 12 | 22.5 | 13% |
| switch network's held rails (the header) | 1 | 13.0 | 8% |
| comparator clock buffer | 3 | 11.7 | 7% |
| OTA2 | 16 | 10.7 | 6% |
| comparator header | 1 | 10.3 | 6% |
| reset buffer | 3 | 4.7 | 3% |
| DAC gating | 6 | 3.6 | 2% |
| switches (PMOS wells) | 28 | 1.9 | 1% |
| comparator core, latch and buffers | 13 | 1.6 | 1% |
| output buffer | 3 | 1.3 | 1% |
| power-down inverters | 2 | 0.9 | 1% |
| sum of the devices, and the bench's idda | 134 | 171.1 | 100% |

The bias block's 33 nA flows through its pull-ups into the NMOS copies, two long devices off in
series, 12.6 nA a copy. Of OTA1's 30 nA, 10 nA is its tail. The chop phases, the comparator's clock
and rsta stay on vdd and vss, because their edges open switches or start a decision, and they hold
23 nA of the rest. The trials that would have taken these currents off are in the design notes
(Power-down).

### Wake-up

The wake bench starts the macro and its sequencer from power-down with en just after a rise of p1, the
slowest phase for the synchroniser. pd falls at the second rise of p1 after en, rst RESET_CYCLES = 12
cycles later and valid VALID_CYCLES = 10 cycles after that, at the 24th rise: 4.69 us after en at every
corner, and about 4.49 us when en comes just before a rise. The row wake_valid_5us holds valid within 5
us at every corner, and wake_valid_after_settling holds it after the last of the bias and both common
modes has settled.

The bias current settles within 1% 0.87 us after en at every corner, about 0.48 us after pd falls, so
the synchroniser's two edges set most of it. OTA1's CMFB preset is its own reference, cmref, from a
sixth-size copy of its output branch, which is both the preset and the switched capacitors' reference
and lies within a millivolt of the settled gate (`doc/failures/cmfb-preset-reference.md`). The last to
settle is OTA2's common mode at ss_cold: OTA2 still presets to vbp2, so its common mode sits 13 mV
above its final value while the reset holds the integrators and settles within half a microsecond of
the release of rst.

| figure, us after en | tt | ss_cold | ff_hot | ff_hot_low | ss_passives_bcs | ff_passives_wcs | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|
| bias within 1% | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 |
| OTA1 common mode within 10 mV | 0.87 | 1.65 | 0.87 | 0.87 | 1.46 | 0.87 | 1.07 | 1.07 | 1.07 | 1.07 |
| OTA2 common mode within 10 mV | 0.09 | 3.02 | 0.09 | 0.09 | 3.21 | 0.09 | 0.87 | 0.09 | 0.68 | 0.09 |
| valid | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 |
| wake-up energy, nJ | 0.67 | 0.53 | 0.83 | 0.64 | 0.53 | 0.85 | 0.56 | 0.60 | 0.57 | 0.61 |

The wake-up energy is the energy drawn from vdda between the rise of en and the rise of valid, from
the same run (wake_energy_nj). The three sign-off corners come from the CI run, the crossings from the
wake bench run once at each (Crossings).

Two more decks of the family run at tt. `bench/wake_restart.sp` drops en for two cycles at 2.6 us,
after pd has fallen and while rst holds the integrators. `bench/wake_stopped.sp` raises en and iref at
1 us but starts the clocks only at 3 us.

| case at tt (own rows) | limit | figure |
|---|---|---|
| wake_restart_pd: highest pd while en is low, share of the supply | 0.9 or more | 1.00 |
| wake_restart_valid: last rise of en to valid | 4.4 to 5 us | 4.64 |
| wake_restart_early_valid: highest valid before the last rise of en | 0.1 | 0 |
| wake_restart_after_settling | 0 us or more | 3.82 |
| wake_stopped_asleep: lowest pd until the clocks start, share of the supply | 0.9 or more | 1.00 |
| wake_stopped_current: vdda with en high and the clocks stopped | 2 uA | 0.0070 |
| wake_stopped_valid: first fall of p1 to valid | 4.4 to 5 us | 4.60 |
| wake_stopped_early_valid | 0.1 | 0 |
| wake_stopped_after_settling | 0 us or more | 3.82 |

In both the macro went back to sleep or stayed asleep, and then ran a whole wake-up from the last
rise of en or from the first clock edge, with valid after the settling. With the clocks stopped,
valid rose 6.69 us after en.

### Operating points

While p1 is high the summer nodes sp and sn reach only the summer's capacitors, the comparator's gates
and an open reset switch. Leakage well under ngspice's 1 pA current tolerance then set their voltage,
and at fs, -20 C, 1.08 V the whole-circuit decks found no operating point
(`doc/failures/summer-operating-point.md`). The decks start them at vcmi, where each p2 leaves them,
with `.ic` in `bench/running.inc`. The powerdown deck, whose sequencer holds rst low at the operating
point, also starts the integrators' plates at vcmi and vcm. An `.ic` holds a node only while the
operating point is found.

In short runs of each deck's operating point, the convert, swing, loop, power and powerdown decks
converged by Newton after gmin stepping at every corner of `bench/crossings.toml`. The wake and
settling decks converge through ngspice's transient fallback at some corners. The corners, and the
comparator kickback that the new operating point showed, are in the design notes (Operating points).

### Crossings

`make crossings` runs each block's shortest bench once at the corners of `bench/crossings.toml`, with
the extracted OTA1 as in `signoff/demwake.toml`. Besides the three sign-off corners these are ff,
85 C at 1.08 V (ff_hot_low), ss, -20 C, 1.08 V with res and cap bcs (ss_passives_bcs), ff, 85 C, 1.32 V
with res and cap wcs (ff_passives_wcs), and sf and fs at 1.08 V at -20 C and 85 C with typical
passives (sf_cold_low, sf_hot_low, fs_cold_low, fs_hot_low).

On 2026-12-24 the settling, resonator, wake and loop benches were run once at each of these seven on
the circuit of the CI run above. The ota1_dc, stability, comparator and comparator offset benches
were run on the commit before it, whose bias block, OTAs and comparator are the same. The powerdown
bench was run at ff_passives_wcs only, and the switch bench was not run again. The commands and the
reasons are in the design notes (Crossings).

The stability rows below are from its rerun on 2026-12-25 (`signoff sim bench/crossings.toml stability
--corner NAME --samples 0` at each of the seven), after the bench began to take the switch network's
capacitors as their units and their switches from `cells/swnet.sp`. They moved by at most 0.2 deg and
0.1 uV from the run before, and fs_cold_low still has no operating point.

| row | limit | ff_hot_low | ss_passives_bcs | ff_passives_wcs | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low |
|---|---|---|---|---|---|---|---|---|
| ota1_dc_gain, dB | 40 | 46.9 | 50.5 | 47.1 | 48.7 | 46.1 | 48.7 | 46.4 |
| ota1_phase_margin, deg | 60 | 73.6 | 76.2 | 75.9 | 74.3 | 75.0 | no op | 74.1 |
| ota2_phase_margin, deg | 60 | 67.7 | 75.1 | 68.9 | 71.8 | 70.2 | no op | 69.5 |
| ota1_cm_phase_margin, deg | 45 | 75.9 | 87.7 | 77.7 | 83.0 | 77.9 | no op | 77.1 |
| ota2_cm_phase_margin, deg | 45 | 82.0 | 88.6 | 82.8 | 81.4 | 82.0 | no op | 81.3 |
| ota1_noise, chopped, uV | 10 | 4.4 | 3.7 | 4.3 | 3.6 | 4.6 | no op | 4.5 |
| ota1_settling | 1e-4 | 3.8e-06 | 1.7e-05 | 3.2e-06 | 9.9e-07 | 3.5e-06 | no op | 4.0e-06 |
| resonator_gain | 3e-4 to 5e-4 | 4.02e-04 | 4.06e-04 | 3.98e-04 | 4.01e-04 | 3.99e-04 | 4.00e-04 | 4.00e-04 |
| comp_decision, ns | 2 | 1.03 | 1.47 | 0.75 | 1.15 | 1.22 | 1.20 | 1.27 |
| comp_hold_high, V | 0.97 | 1.072 | 1.068 | 1.312 | 1.070 | 1.072 | 1.068 | 1.071 |
| comp_never_both_high, V | 0.4 | 0.142 | 0.082 | 0.206 | 0.145 | 0.174 | 0.084 | 0.113 |
| comp_offset without mismatch, mV | 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| loop_equations, cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| chop_phases_apart, share of the supply | 0.5 | 0.136 | 0.069 | 0.115 | 0.124 | 0.131 | 0.052 | 0.083 |
| wake_bias, us | 10 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 | 0.87 |
| wake_cm1, us | 10 | 0.87 | 1.46 | 0.87 | 1.07 | 1.07 | 1.07 | 1.07 |
| wake_cm2, us | 10 | 0.09 | 3.21 | 0.09 | 0.87 | 0.09 | 0.68 | 0.09 |
| wake_valid and wake_valid_5us, us | 10 and 5 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 | 4.69 |
| wake_valid_after_settling, us | 0 or more | 3.82 | 1.47 | 3.82 | 3.62 | 3.62 | 3.62 | 3.62 |
| chop_phases_apart_wake, share of the supply | 0.5 | 0.121 | 0.064 | 0.144 | 0.107 | 0.130 | 0.066 | 0.081 |

"no op" marks a run that found no operating point. The stability and settling benches lost theirs at
fs, -20 C, 1.08 V, so the phase margins, OTA1's noise estimate and its settling were not measured
there. Both stand unmended in `signoff/pending` (design notes, Crossings). Every other row is met at
every crossing. The case ff_hot_low stays the row ota1_settling_low_supply (`at = {vdd = 1.08}` at
ff_hot) of `signoff/demwake.toml`.

### Switches

`make switches` runs `bench/switches.sp` outside CI, on the switch network's schematic. It was last run
on 2026-12-24 at ss_cold and at ff, 85 C, 1.08 V (ff_hot_low), with Cs1 at 1.9 pF. Each figure is the
switch's worst on-resistance over the voltages it passes, times the capacitance it drives. The budget
is 8 ns at ss_cold.

| switch | passes | ss_cold | ff, 85 C, 1.08 V |
|---|---|---|---|
| Cs1 input gate, 40 um | 0.15 to 0.95 V | 2.80 ns (4.7 ns with the 1 kohm source) | 0.23 ns |
| Cs1 to vcmi and to the virtual ground, NMOS 13 um | 0.35 V | 0.40 ns | 0.24 ns |
| Cs1 to vrefp, PMOS 13 um | 0.95 V | 0.53 ns | 0.36 ns |
| Cs1 to vrefn, NMOS 6.5 um | 0.15 V | 0.32 ns | 0.29 ns |
| Cs2 from x1, gate 5 um | 0.35 to 0.75 V | 3.50 ns | 0.25 ns |
| Cs2 to vcmi and to the virtual ground, NMOS 2 um | 0.35 V | 0.51 ns | 0.25 ns |
| Cs2 to vcm, gate 5 um | 0.55 V | 3.29 ns | 0.21 ns |
| Cf0 from u and to vcm, gates 2 um | 0.15 to 0.95 V | 2.84 ns | 0.16 ns |
| Cf1 and Cf2 from x1 and x2, gates 8 um | 0.35 to 0.75 V | 4.42 ns | 0.36 ns |
| Cf1 and Cf2 to vcm, gates 8 um | 0.55 V | 3.85 ns | 0.29 ns |
| summer node to vcmi, NMOS 4 um | 0.35 V | 1.11 ns | 0.59 ns |

### Headroom

In the swing run of the CI run, OTA1's outputs reach 0.022 to 0.97 V during the DAC kicks at tt,
0.015 to 0.86 V at ss_cold and 0.053 to 1.06 V at ff_hot, and its virtual grounds fall to -0.118,
-0.122 and -0.107 V (waveform extremes, not samples). With 0.39 pF sense capacitors in place of 2.2 pF
the outputs no longer hold the virtual grounds up during the kick. The n+ junctions of the switches at
the virtual grounds then see at most 0.12 V of forward bias for a few nanoseconds, well below turn-on,
and x1 sampled at the fall of p1 peaks at 0.28 to 0.30 Vref, with no counted cycle breaking the loop
equations.

## Run time

Benches share no results. Each bench makes every simulation that its figures need in its own run, so
the swing bench and the model bench each fit the OTA gains at the corner, and no bench reads the files
of another.

The budget is 12,000 s of CPU (user plus system) for the whole `signoff run` of both configurations,
including the planted faults. `.ci/run` prints the wall and CPU time of `make check`, which holds that
run. The clean-clone CI run named under Results, the first with no shared runs, took 1,526 s of wall
time and 9,310 s of CPU on 8 cores with nothing else of this project running, within the budget;
convert at ff_hot collapsed at the relaxed tolerances and ran through at the first fallback, as before. The whole-circuit decks run at relaxed time-step tolerances, each checked once against a tight
run (run-time history, Relaxed tolerances).

`make bench-cpu` runs each bench of `signoff/demwake.toml` alone through `signoff sim` at each corner
without mismatch samples, and takes the user and system time of that command and of every simulation
under it (`tools/bench_cpu.py`). The table is from its run of 2026-12-25 on the circuit of the Results
table, four benches at a time beside other simulations on the 8-core machine, so each figure may read
some percent above a quiet run. convert at ff_hot includes its rerun at the first fallback tolerance.
model_ideal, seq, seq_reset and flow run once without a corner. The powerdown runs at ss_cold were
judged as failed by `signoff sim` in that run, because their 1.3 nA read as a figure without its
unit prefix; the benches now say that idda_ua is printed in uA, and their CPU is unaffected.

CPU of one run of each bench, by corner:

| bench | tt, s | ss_cold, s | ff_hot, s |
|---|---:|---:|---:|
| `convert` | 474 | 491 | 793 |
| `swing` | 551 | 520 | 604 |
| `wake` | 247 | 254 | 229 |
| `wake_restart` | 270 | 296 | 283 |
| `wake_stopped` | 284 | 258 | 220 |
| `powerdown` | 123 | 114 | 112 |
| `powerdown_negative` | 117 | 117 | 111 |
| `power` | 111 | 112 | 126 |
| `ota1_dc` | 35 | 33 | 40 |
| `stability` | 10 | 11 | 11 |
| `comp` | 14 | 13 | 16 |
| `switches` (outside CI) | 1 | 2 | 2 |
| `loop` | 79 | 84 | 93 |
| `chopper` | 75 | 77 | 88 |
| `resonator` | 66 | 59 | 79 |
| `coefficients` | 3 | 3 | 3 |
| `settling` | 139 | 128 | 130 |
| `comp_offset` | 18 | 18 | 18 |
| `model` | 121 | 124 | 127 |
| `model_ideal` | 2 |  |  |
| `seq` | 3 |  |  |
| `seq_reset` | 1 |  |  |
| `flow` | 55 |  |  |
| sum | 2798 | 2713 | 3086 |

A whole `signoff run` adds to this sum the mismatch samples (five runs each of convert and chopper at
tt and of comp_offset), the planted faults (the loop bench at three corners, the coefficients bench,
the sequencer bench, the chopper's five samples, OTA1's layout and LVS) and `signoff/ota1.toml`.

What the shared runs saved, from single runs at tt beside other simulations (2026-12-25): the swing
bench before the change took 418 s and the agreement bench alone 528 s (its own characterisation and
swing run); the merged swing bench takes 473 s, its swing run plus the capacitor and gain decks, and
the model bench 138 s (121 s in the table above). Within a signoff run the store had let the agreement
bench take both the swing run and the OTA characterisation from the others, so the swing, agreement and
model benches then cost about 560 s a corner, and now about 610 s: benches that share no results cost
about 50 s a corner, 150 s a run, the gain deck that the swing bench now runs for itself. The
agreement row read 0.1157% at tt in both ways.

The earlier CI run times, the reliefs and their checks, the tolerance trials and the shared runs that
were removed are in the run-time history ([Demwake run time](doc/run-time.md)).

## Blocks

| block | file | contents |
|---|---|---|
| ota1 | `cells/ota1.sp` | current-mirror OTA, PMOS input pair with a 25 uA tail, B = 3, NMOS and PMOS output cascodes, chopper at the pair's gates and at both cascodes' sources, SC CMFB with its reference cmref from a sixth of an output branch, holding load, CMFB preset and power-down pulls; drawn in `layout/ota1.py` |
| ota2 | `cells/ota2.sp` | the same topology with B = 3 at about 19 uA, long devices for flicker noise, no chopper and no holding load |
| swnet | `cells/swnet.sp` | Cs1, Ci1, Cs2, Ci2, the resonator Cg, Cf0 to Cf2, switches, clock buffers and complements, DAC gating, integrator reset, the chop clock's divide-by-two and its phases, dout buffer, the power-down state and its held rails vddh and vssf |
| comp | `cells/comp.sp` | PMOS-input StrongARM clocked by p1, outputs reset low, buffered into a NOR SR latch, all behind a supply header cut in power-down |
| bias | `cells/bias.sp` | cascoded mirror from iref with a resistor-set cascode bias, decoupled outputs, power-down pulls and iref shunt |
| demwake | `cells/demwake.sp` | top level with estimated wire loads `cw_<net>` on the nets that no drawn cell carries |
| demwake_seq | `rtl/demwake_seq.sv` | wake-up sequencer, run in the wake and powerdown benches through d_cosim with Icarus |

### Ports

| block | ports |
|---|---|
| demwake | vdda vssa inp inn vrefp vrefn vcm vcmi iref p1 p1d p2 p2d pd rst dout |
| ota1 | vdd vss inp inn outp outn vcm vbp vbpc vbnc p1 p1b p2 p2b pd cmfb cmctl rst rstb ch1 ch1b ch2 ch2b |
| ota2 | vdd vss inp inn outp outn vcm vbp vbpc vbnc p1 p1b p2 p2b pd cmfb cmctl rst rstb |
| swnet | vdd vss inp inn x1p x1n x2p x2n v1p v1n v2p v2n sp sn vrefp vrefn vcm vcmi p1 p1d p2 p2d d db rst rsta rstb ck1 ck1b ck2 ck2b ckc dout ch1 ch1b ch2 ch2b pd |
| comp | vdd vss inp inn clk d db pd |
| bias | vdd vss iref pd vbp1 vbp2 vbpc |
| demwake_seq | clk rst_n en pd rst valid, with RESET_CYCLES = 12 and VALID_CYCLES = 10 |

The macro's en, rst_n and valid pins, and vddd and vssd, belong to the sequencer. Its pd and rst
outputs drive the analog top level's pins of the same names, and must swing to vdda (Power-down).

## Departures from the architecture

The design departs in fifteen places from the Demwake architecture document (sections Blocks, Sleep
and wake, Benches and CPU time). Among them are the chop clock on the fall of p2, OTA1's 25 uA tail,
the separate cmfb and cmctl pins, the CMFB presets, the 1 Tohm shunts of the wake and powerdown
benches, and the sequencer's counts of 12 and 10 cycles. Each is listed with its reason in the design
notes ([Design notes](doc/design-notes.md), Departures from the architecture).

## Open items

`signoff/pending` lists the stability and settling benches' lost operating points at fs, -20 C,
1.08 V (Crossings), prints model_sndr_stretch as missed with its figures, and lists what is not built
yet: the specification's later bootstrapped input switch and decimation filter, and the parts of the
review cases DR25 and DR27 that wait for the drawn switch network and the next drawn block. Every row of the specification
is built and met, and so is the power-down stretch of 0.2 uA (0.171 uA at ff_hot). The SNDR stretch,
which gates nothing, is missed: model_sndr_stretch (86 dB) reads 82.3 to 83.4 dB over the corners,
against an ideal SQNR of 88.3 to 88.4 dB with the resonator, because OTA1's sampled thermal noise now
takes the place that its flicker noise held before the chopper. Three sizings within 200 uW and three
more within the 350 uW limit are recorded in `doc/failures/ota1-folded-thermal-noise.md`. The best,
85.0 dB at tt for 326 uW (model, OTA1's schematic), missed the stretch too, so the circuit keeps its 175 uW sizes, and the noise
budget (Model) puts 86 dB near 450 uW with static bias. Only OTA1 is drawn; the other blocks are
simulated from their schematics.

Known weaknesses that no row shows:

- The comparator's input pair kicks the floating summer at each decision, which flipped a decision
  of the loop bench at ss_cold while OTA1's common mode was far from vcm
  (`doc/failures/comparator-kickback-ss-cold.md`). It is not mended.
- OTA2 still presets to vbp2 and is the last common mode to settle at ss_cold.
- The comparator's supply behind its power-down header droops at each decision: in the first 3 us of
  the convert deck at ff_hot (schematic, runs outside CI) vddc fell from 1.324 V to 1.239 V with its
  1 pF, and to 1.268 V with 3 pF tried in its place. The relaxed convert deck at ff_hot collapsed in
  such a decision and ran again at the first fallback
  (`doc/failures/convert-ff-hot-decision-collapse.md`). No row shows the droop; the decoupling was
  not enlarged.
- pd and rst must swing to vdda. With the sequencer's supply 50 mV below vdda the power-down current
  at ff_hot rises from 0.171 to 0.232 uA (Power-down).
- The stability bench still gives the CMFB switched capacitors their DC path from vbp, so its
  operating point sits a few millivolts off in OTA1's output common mode against the circuit's cmref.
- OTA1's virtual grounds dip to about -0.12 V during the DAC kicks (Headroom).
- The wake, settling and resonator decks carry the relaxed tolerances without a rerun at the
  defaults; they ran through at all ten corners.

The review cases and what covers each are in `doc/design_review.rst`, and each design failure met
so far has a note in `doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `bench/` | plain ngspice decks, some with `{{name}}` sizes that `tools/netlist.py` fills from `cells/swnet.sp`, and the `.inc` fragments (supplies, running clocks, sequencer, relaxed tolerances) that several decks share |
| `rtl/` | the sequencer and its make fragment |
| `bench/seq/` | the sequencer's self-checking SystemVerilog bench and its reset test |
| `model/` | the cycle model (`demwake.py`), its block simulations and fits (`blocks.py`, `gain.sp`, `noise.sp`), the FFT and SNDR code (`spectrum.py`) and the model's benches (`run.py`), among them the swing bench. `blocks.py` also runs ngspice for the model's benches and `tools/deck.py` |
| `flow/` | the stock OpenROAD flow's configuration for the sequencer, its constraints, and `run.py`, which runs it and times both corners |
| `layout/` | the OTA1 layout script, its plot script, and the configuration through which `make extracted` runs Magic |
| `tools/measure.py` | figures of the whole-circuit benches from their waveforms, tested in `tests/` |
| `tools/netlist.py` | the switch network's capacitor units, switch sizes and resonator wiring and sign, and OTA1's devices for its layout, read from a netlist, tested in `tests/` |
| `tools/merge_fingers.py` | merges the parallel fingers of an extracted netlist, tested in `tests/` |
| `tools/leakage.py` | splits the power-down current by device from a transient of the powerdown bench (`make leakage`), tested in `tests/` |
| `tools/deck.py` | runs a whole-circuit deck as a command bench at the relaxed time-step tolerance, and the stability bench with its noise post (`tools/noise.py`) |
| `tools/seq_bench.py`, `tools/seq_reset.py` | run the sequencer's bench and reset test in Icarus and print their figures |
| `tools/plots.py` | the datasheet's plots, drawn from the runs' files (outside CI) |
| `signoff/` | the two configurations, the locked limits' copies, and the pending list |
| `doc/` | the datasheet and its plots, the level sweep, the design notes, the run-time history, the review table and the failure notes |
| `tests/` | unit tests of the Python code, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
