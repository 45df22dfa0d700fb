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
of `signoff/demwake.toml` at the typical, slow-cold and fast-hot corners, with a fixed-seed mismatch run
of the convert bench, and holds each figure to the specification's locked limits. Only a last line of
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

On a fresh machine:

```
make convert     # the main job at tt: bitstream mean against the +0.5 FS input, with its 5 mismatch samples
make check       # the Python tests, then signoff run on the whole configuration
```

`bash .ci/run` installs what it needs, builds the sequencer from source, runs `make check` and prints
`signoff/pending`.

## Results

Every figure below is from the schematic with estimated wire loads. Unless stated otherwise it comes
from the `signoff run signoff/demwake.toml` that `.ci/run` made in a clean clone on 2026-12-23, whose
table a run leaves in `build/signoff/demwake/spec/table.md`.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| convert_dc_typical, convert_dc: mean error, +0.5 FS | 0.02 FS | 0.0000 | 0.0000 | 0.0000 |
| convert_dc_mismatch, 5 samples at tt, worst | 0.02 FS | 0.0078 | | |
| ota1_swing: sampled peak over Vref, -3 dBFS | 0.5 | 0.282 | 0.309 | 0.291 |
| ota1_dc_gain (schematic; the row is for the extracted OTA1) | 40 dB | 54.0 | 53.5 | 53.6 |
| ota1_phase_margin, lower phase | 60 deg | 68.3 | 74.3 | 65.0 |
| ota2_phase_margin, lower phase | 60 deg | 81.7 | 96.7 | 78.6 |
| ota1_cm_phase_margin | 45 deg | 81.1 | 79.0 | 83.1 |
| ota2_cm_phase_margin | 45 deg | 85.4 | 92.4 | 85.4 |
| wake_bias | 10 us | 1.26 | 3.61 | 1.07 |
| wake_cm1 | 10 us | 0.09 | 4.00 | 0.09 |
| wake_cm2 | 10 us | 0.09 | 3.80 | 0.09 |
| wake_valid | 10 us | 6.64 | 6.64 | 6.64 |
| powerdown_current | 2 uA | | | 0.37 |
| power | 350 uW | 145 | | |
| convert_loop_equations, swing_loop_equations (own rows) | 0 cycles | 0 | 0 | 0 |

The planted fault `tests/faults/cs2_phase_slip.patch`, which clocks Cs2's switch to OTA2 on p1, was
caught by convert_loop_equations with 192 to 255 missed cycles over the three corners.

The mean error at the corners is 0 because the loop settles into the four-cycle pattern 1, 1, 1, -1
at exactly half scale. The mismatch sample that misses it by 1/128 shows that mismatch acts, and the
sampled OTA1 mean moves from -6.3 mV to 7.5 mV over the five samples. The model rows and the logic
rows are not built yet, and the stretch rows are not met: powerdown_current_stretch reads 0.37 uA
against 0.2 uA, and model_sndr_stretch has no model yet.

Headroom of the swing run at tt (waveform extremes, not sampled): OTA1's outputs reach 0.047 to
0.97 V during the DAC kicks, and its virtual grounds -0.096 to 0.68 V. At ss_cold the virtual grounds
dip to -0.108 V. Charge is conserved at the virtual ground only while no junction there conducts, and
the loop equations hold in every counted cycle of these runs.

Power at tt is 137.6 uW from vdda and 7.5 uW from the references and iref, 145.2 uW in all. OTA1 alone
draws 79 uA at tt (the ota1_dc bench), and the whole macro 127 uA from vdda at ff_hot while running.

The comparator's rows are the project's own (`comp_decision`, `comp_hold_high`, `comp_hold_low` and
`comp_never_both_high`), from `bench/comp.sp` in the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decision after the fall of p1, 1 mV | 0.89 ns | 1.38 ns | 0.69 ns |
| lowest d after a +1 mV decision | 1.190 V | 1.071 V | 1.312 V |
| highest d after a -1 mV decision | 0.3 mV | 0.7 mV | 0.2 mV |
| highest min(d, db) | 0.145 V | 0.081 V | 0.247 V |
| supply | 1.8 uW | 1.2 uW | 2.9 uW |

OTA1's input-referred noise in the 20 kHz band, an estimate from `.noise` in the stability bench, is
23.1 uV rms at tt, 21.5 uV at ss_cold and 24.6 uV at ff_hot, against 10 uV in the noise budget (see
`doc/failures/ota1-flicker-noise.md`).

### Switches

`make switches` runs `bench/switches.sp` outside CI. It was run once on 2026-12-23 at ss_cold and at
ff, 85 C, 1.08 V. Each figure is the switch's worst on-resistance over the voltages it passes, times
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

### Run time

The first whole-circuit run through `signoff`, the convert bench at tt, took 2.4 s of CPU per clock
cycle (634 s for 260 cycles, with 228 MOS devices and a 2 ns step limit). In the clean-clone CI run
the whole `signoff run` took 33 min 50 s of wall time on 8 cores and 10,600 s of CPU: 22.5 minutes
for the rows and 11.3 minutes for the planted fault, which reruns the convert bench at three corners.

## Blocks

| block | file | contents |
|---|---|---|
| ota1 | `cells/ota1.sp` | current-mirror OTA, PMOS input pair, B = 3, NMOS and PMOS output cascodes, SC CMFB, holding load, CMFB preset and power-down pull |
| ota2 | `cells/ota2.sp` | the same topology at about 19 uA, without the holding load |
| swnet | `cells/swnet.sp` | Cs1, Ci1, Cs2, Ci2, Cf0 to Cf2, switches, clock buffers and complements, DAC gating, integrator reset, dout buffer |
| comp | `cells/comp.sp` | PMOS-input StrongARM clocked by p1, outputs reset low, buffered into a NOR SR latch |
| bias | `cells/bias.sp` | cascoded mirror from iref with a resistor-set cascode bias, decoupled outputs, power-down pulls and iref shunt |
| demwake | `cells/demwake.sp` | top level with estimated wire loads `cw_<net>` |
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

- OTA1 has a 0.43 pF capacitor joined across its outputs in p1 only. It brings the holding phase's
  crossover down to that of the integrating phase (37 and 41 MHz at tt), which leaves room for long
  mirror devices. It floats in p2 and keeps its charge.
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
- The bias current in the wake bench is the current of OTA1's bias diode, sampled at the falls of p1
  like the common modes, because the DAC steps disturb it within each cycle.
- The sequencer's Verilog time precision is 1 ns, so that ngspice's small steps back in time are not
  reported as errors by the Icarus bridge.

## Open items

`signoff/pending` lists what is not met or not built: the model and its three rows, the sequencer's
bench, reset test and flow, the OTA1 layout, and three of the four planted faults (the model's, the
layout's and the logic's). OTA1's flicker noise
estimate is over its budget and is carried into the model's SNDR row once the model exists. The
review cases and what covers each are in `doc/design_review.rst`, and each design failure met so far
has a note in `doc/failures/`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `bench/` | plain ngspice decks, and the `.inc` fragments (supplies, running clocks, sequencer) that several decks share |
| `rtl/` | the sequencer and its make fragment |
| `tools/measure.py` | figures of the whole-circuit benches from their waveforms, tested in `tests/` |
| `signoff/` | the configuration, the locked limits' copy, and the pending list |
| `doc/` | the review table and the failure notes |
