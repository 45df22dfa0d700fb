# Demwake datasheet

Demwake is a duty-cycled audio delta-sigma modulator, a hard macro on IHP SG13G2. It is a
second-order, 1-bit, fully differential switched-capacitor loop at 5.12 MHz (OSR 128, 20 kHz band),
feedforward with a unity signal transfer function: the input reaches the quantizer through a passive
summer, so the integrators carry mainly shaped quantization noise. A wake-up sequencer in
SystemVerilog releases the bias, holds the integrators in reset and then raises valid. The macro is
built on sg13_lv devices and cap_cmim.

The loop is v[n] = sign(u + 10*x1 + 10*x2), x1 += 0.2*(u - v) - g*x2, x2 += 0.5*x1, in units of the
0.8 V differential reference. The resonator capacitor Cg (3.8 fF a side, g = Cg/Ci1 = 4.0e-4) feeds x2
back crossed into OTA1's input, so the noise transfer function is ((z - 1)^2 + g*k2)/(z^2 + g*k2),
with its zeros near 20 kHz/sqrt(3), and the signal transfer function stays one. OTA1 is chopped at
fs/2 by a divide-by-two on the fall of p2, so its offset and flicker noise leave the band. Cs1 is
1.9 pF and Ci1 9.5 pF.

## Pins

| pin | direction | level |
|---|---|---|
| vdda, vssa | supply | 1.08 to 1.32 V, analog |
| vddd, vssd | supply | the sequencer's digital supply, equal to vdda in every run; pd and rst must swing to vdda |
| inp, inn | input | common mode 0.55 V, full scale 0.8 V differential peak, each driven through 1 kohm |
| vrefp, vrefn | input | 0.95 V and 0.15 V (Vref = 0.8 V), through 20 ohm in the benches |
| vcm | input | 0.55 V, the signal and OTA output common mode |
| vcmi | input | 0.35 V, the OTA and comparator input common mode |
| iref | input | 10 uA sunk by the bias block; switch it off while en is low |
| p1, p1d, p2, p2d | input | 5.12 MHz non-overlapping phases at the supply swing, delayed phases about 2 ns late |
| en | input | enable, asynchronous: en low powers the macro down at once, with or without a clock |
| rst_n | input | power-on reset of the sequencer |
| dout | output | bitstream, d read after the fall of p1 |
| valid | output | high once the loop has run VALID_CYCLES = 10 cycles out of reset, 24 cycles after en |

The analog top level (`cells/demwake.sp`) has the pins vdda vssa inp inn vrefp vrefn vcm vcmi iref p1
p1d p2 p2d pd rst dout; the sequencer (`rtl/demwake_seq.sv`) drives its pd and rst from en and rst_n.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| sample rate | 5.12 MHz, band 20 kHz (OSR 128) |
| corners judged | tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, res, cap and hbt wcs), ff_hot (ff, 1.32 V, 85 C, bcs) |
| reference current | 10 uA |
| source impedance | 1 kohm on each input, 50 ohm and 0.5 ns edges on each clock |

## Sources of the figures

Every figure below comes from the `signoff run` of both configurations that `.ci/run` made in a
clean clone on 2026-12-25 at commit "Crossings: the stability bench rerun at the seven crossings with
its sizes from the netlist", unless a row says otherwise. That run ended in SIGNOFF PASS for both configurations. Its
sources are:

- **transistors**: the whole circuit or a block in ngspice, with OTA1's extracted netlist
  (capacitance only, parallel fingers merged) and the other blocks' schematics with estimated wire
  loads. signoff's tables call these figures "on the schematic", because not every block is drawn.
- **extracted**: OTA1 alone in `signoff/ota1.toml`, its netlist extracted by Magic from the drawn cell.
- **model**: `model/demwake.py`, a cycle model whose every parameter comes from block simulations at
  the same corner in the same run (`model/run.py`).
- **RTL** and **flow**: the sequencer in Icarus, and through the kit's stock OpenROAD flow.

In-band noise figures are estimates from `.noise` and kT/C, since ngspice has no periodic noise
analysis and its devices are silent in transient.

The spectrum, the sampled OTA1 output and the wake-up plots were drawn by `tools/plots.py` from the
files of that run (`make plots PLOT_RUN=build/signoff/demwake`), the sampled OTA1 output from the swing
bench's replay. The level
curve was drawn from `doc/sweep.csv`, and the OTA1 layout by `layout/plot.py` from the drawn GDS.

## Conversion on transistors

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| convert_dc_typical, convert_dc: bitstream mean over 256 cycles minus the +0.5 FS input | 0.02 FS | 0.0000 | 0.0000 | 0.0000 | transistors |
| convert_dc_mismatch, 5 samples at tt, worst | 0.02 FS | 0.0000 | | | transistors |
| ota1_swing: OTA1 output sampled at the fall of p1, peak over Vref, -3 dBFS 20 kHz | 0.5 | 0.279 | 0.293 | 0.302 | transistors |
| convert_, swing_ and loop_equations: counted cycles that break the loop equations | 0 | 0 | 0 | 0 | transistors |

The convert, swing, loop and chopper benches run at relaxed time-step tolerances (trtol = 25,
chgtol = 1e-13) and again at ngspice's defaults where the step collapses (Demwake run time, Relaxed
tolerances).

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| resonator_gain: g from x1's drift with x2 held at +-0.5 Vref, u equal to v, 20 cycles | 3e-4 to 5e-4 | 4.00e-4 | 4.02e-4 | 4.03e-4 | transistors |
| model_ideal_sqnr: ideal OTAs, no noise, the netlist's capacitors and Cg's sign | 86.5 dB | 88.25 | 88.43 | 88.26 | model |

The ideal loop read 85.05 dB without Cg and 80.7 dB with Cg dumping on its own side, which the
planted fault `tests/faults/cg_same_side.patch` checks (runs before the chopper).

## Chopper

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| chopper_residual_offset: OTA1's offset left in the first integrator's mean step, at its input, 5 mismatch samples, worst | 0.5 mV | 0.43 | | | transistors |
| chop_phases_apart: highest min(ch1, ch2) over the loop run, share of the supply | 0.5 | 0.080 | 0.071 | 0.160 | transistors |
| chop_phases_apart_wake: the same over the wake run | 0.5 | 0.095 | 0.066 | 0.139 | transistors |
| chop_phases_apart_powerdown: the same over the power-down run | 0.5 | 0.096 | 0.065 | 0.138 | transistors |
| chop_first_state: chop state at the first counted decision | 2 | 2 | 2 | 2 | transistors |
| chop_alternation: counted decisions that repeat the state before | 0 | 0 | 0 | 0 | transistors |

The chop clock divides by two on the fall of p2, so OTA1 changes chop state in the gap before p1.
rsta holds it in state 1 through power-down and reset. Over the five mismatch samples the chopper
bench fitted OTA1 offsets of 0.83 to 7.4 mV and left 0.22 to 0.43 mV in the mean step.

## Model

The model (`model/demwake.py`) takes, at each corner and in the same run:

- the capacitors from an AC run of each cap_cmim unit size in the switch network's netlist;
- OTA1's (extracted) and OTA2's gain A0(1 + b1*vo + b2*vo^2), fitted to a slow ramp of each OTA with
  its CMFB clocked, sampled at the end of each p2 over the output range that the swing reaches;
- each OTA's input noise from `.noise` (flicker and white, as a spectrum, folded at fs; OTA1's moved
  by the chop square wave's odd harmonics first), and kT/C of
  Cs1, Cs2 and the summer at the corner's temperature, injected with a fixed seed;
- the comparator offset, 2.93 mV, the worst of the five mismatch samples of the comp_offset row in the
  CI run of 2026-12-24 with the comparator's power-down header, applied with both signs, the worse one
  counting;
- OTA1's settling residual, the ota1_settling limit of 1e-4 of the largest DAC step;
- Cg's size from the same AC run and its sign from the switches on its plates.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model_sndr: -6 dBFS, 1 kHz, 2^17 samples, 20 kHz, worst of seeds 1 to 3 and both offset signs | 78 dB | 82.6 dB | 83.4 dB | 82.3 dB |
| model_sndr_stretch | 86 dB | missed | missed | missed |
| model_agreement: rms of sampled x1, model replaying the transistor run, the swing bench | 10% | 0.12% | 0.16% | 0.0031% |
| model_known_answer: in-band quantization noise against the linearized prediction | 3 dB | 0.009 dB | | |

The stretch of 86 dB is missed by 2.6 to 3.7 dB. The ideal loop with the resonator reads 88.3 to
88.4 dB, so the circuit's noise takes the rest, most of it OTA1's thermal noise sampled at the fall of
p2 and folded into the band (README, Model). Three resizes of OTA1 within the 350 uW limit reached at
best 85.0 dB at tt for 326 uW (model, OTA1's schematic), so the circuit keeps its 175 uW sizes.

### Fitted parameters

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1 A0 (extracted), dB | 47.88 | 49.86 | 47.56 |
| OTA1 b1, b2 (1/V, 1/V^2) | 0.005, -0.038 | 0.061, -0.341 | 0.008, -0.111 |
| OTA1 gain at the edge of its fit (0.4 V), dB | 47.81 | 49.15 | 47.38 |
| OTA2 A0, dB | 42.79 | 43.92 | 42.75 |
| OTA2 b1, b2 (1/V, 1/V^2) | 0.004, -0.031 | 0.017, -0.205 | 0.007, -0.086 |
| OTA2 gain at the edge of its fit (0.48 V), dB | 42.71 | 43.42 | 42.55 |
| Cs1, Ci1, pF | 1.8961, 9.4803 | 2.0848, 10.4237 | 1.7074, 8.5369 |
| Cs2, Ci2, pF | 0.2497, 0.4995 | 0.2745, 0.5489 | 0.2250, 0.4500 |
| Cf0, Cf1, Cf2, pF | 0.0605, 0.6054, 0.6054 | 0.0665, 0.6649, 0.6649 | 0.0546, 0.5460, 0.5460 |
| Cg, fF | 3.804 | 4.159 | 3.449 |
| k1, k2, g | 0.200, 0.500, 0.000401 | 0.200, 0.500, 0.000399 | 0.200, 0.500, 0.000404 |
| OTA1 input noise in band, own unchopped, own chopped, folded, uV | 37.2, 2.77, 14.30 | 34.4, 2.61, 13.72 | 40.1, 3.09, 16.06 |
| OTA2 input noise in band, own and folded, uV | 39.3, 47.3 | 36.9, 43.3 | 41.7, 51.6 |

The gain fit spans the output range that the swing run reaches (OTA1 0.5 Vref, OTA2 0.6 Vref), and
the model bench fails if a state of its run leaves it; at -6 dBFS x1 peaks at 0.34 to 0.35 Vref and
x2 at 0.30 to 0.32 Vref. OTA2's noise enters behind the first integrator, whose gain in the band makes it
small at the input although its own figure is large.

### Noise budget as the model's run reads it

The model bench runs seeds 1, 2 and 3 with both signs of the comparator offset. Each source's in-band
noise at the input (20 Hz to 20 kHz, without the bins below 312 Hz that the SNDR also leaves out) is
what removing it takes from the noise power, averaged over the three seeds at the worse offset sign;
quantization is the bare loop's. It is an estimate from `.noise` and kT/C. The signal is 283.5 mV rms.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db, worst of 3 seeds and both offset signs, dB | 82.59 | 83.35 | 82.33 |
| worst of both signs, seeds 1, 2 and 3, dB | 82.59, 84.21, 83.32 | 83.40, 83.79, 83.35 | 82.50, 83.41, 82.33 |
| best reading of the six, dB | 84.24 | 84.30 | 83.80 |
| sqnr_db: ideal OTAs, no noise, no offset, dB | 88.25 | 88.43 | 88.26 |
| quantization, uV | 11.0 | 10.7 | 11.0 |
| kT/C, uV | 7.4 | 6.2 | 7.7 |
| OTA1's noise, uV | 14.9 | 13.3 | 15.8 |
| OTA2's noise, uV | 7.0 | 2.2 | 4.2 |
| OTA1's settling residual, uV | 1.2 | 1.3 | 1.5 |
| the OTAs' finite gain, uV | 6.1 | 2.5 | 3.7 |
| comparator offset (2.93 mV), uV | 4.7 | 4.6 | 3.4 |
| all, from the worse sign's SNDR, uV | 19.3 | 18.3 | 20.7 |
| kT/C of Cs1 alone as injected, uV | 5.81 | 5.09 | 6.69 |
| OTA1's noise as injected, uV | 14.33 | 13.75 | 16.09 |

The shares do not add up in
quadrature to the whole, because each source also moves the loop's quantization pattern, and with
three seeds each is known to about 1 dB. The injected rows are the first integrator's input
sequences themselves, seed 1.

### Level sweep

`make sweep` (outside CI) runs the model at tt from -100 dBFS upwards with both signs of the
comparator offset (2.93 mV), seed 1 (`doc/sweep.csv`, run on 2026-12-24 on the circuit of the CI run,
model). At -100 dBFS the tone lies under the noise floor and has no figure.
Over the worse offset sign:

| figure | value |
|---|---|
| dynamic range: median of SNDR minus level over -80 to -20 dBFS | 89.3 dB |
| peak SNDR, inside the fitted range | 84.7 dB at -3 dBFS |
| x2 beyond OTA2's fitted range (0.6 Vref) | from -1.5 dBFS |
| overload: the states run away | not reached up to 0 dBFS |

From -1.5 dBFS upwards x2 peaks beyond the range over which OTA2's gain was fitted, so those figures
are left out of the curve and the figures in the table.

![Model spectrum at tt](model-spectrum.png)

![Model SNDR against input level at tt](model-sndr-level.png)

### Agreement with the transistors

The swing bench (`python3 model/run.py swing`) runs the swing deck on transistors at the corner and
fits the corner's OTA gains itself from the gain deck. It then replays its own run's sampled input
u[n], bitstream v[n] and x2[n] through the model's first integrator with the fitted OTA1 gain,
settling and g, and compares the rms of x1 sampled at the fall of p1 (row model_agreement, figure
swing.ota1_rms_error_pct). It fails on any cycle that breaks x1[n+1] = x1[n] + k1*(u - v) - g*x2[n],
x2[n+1] = x2[n] + k2*x1[n] or v[n] = sign(u + c1*x1 + c2*x2) outside the band of the loop-equation
rows, so a dead second integrator cannot pass.

In the CI run of 2026-12-25 the rms differed by 0.116% at tt, 0.162% at ss_cold and 0.0031% at
ff_hot. Before it a separate agreement bench made the replay and took the swing bench's run from a
store of shared runs, which has been removed so that no bench reads another bench's results; it read
0.12% at tt.

![OTA1 sampled output, transistors and model, at tt](ota1-sampled.png)

## OTAs, comparator and settling, on transistors

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota1_dc_gain: OTA1 with its CMFB, DC gain at its output common mode | 40 dB | 47.9 | 50.4 | 47.5 |
| ota1_dc_gain_extracted, OTA1 alone in `signoff/ota1.toml` (extracted) | 40 dB | 47.9 | 50.4 | 47.5 |
| ota1_phase_margin, lower of the two phases | 60 deg | 75.4 | 79.8 | 73.3 |
| ota2_phase_margin, lower of the two phases | 60 deg | 69.2 | 78.3 | 67.0 |
| ota1_cm_phase_margin | 45 deg | 76.1 | 89.1 | 76.8 |
| ota2_cm_phase_margin | 45 deg | 81.6 | 91.6 | 82.4 |
| ota1_noise: input-referred, 20 Hz to 20 kHz, chopped, estimate from `.noise` | 10 uV | 3.86 | 3.64 | 4.32 |
| OTA1's noise as above, unchopped | | 37.2 | 34.4 | 40.1 |
| ota1_settling: residual at the fall of p2, share of the largest DAC step | 1e-4 | 3.6e-6 | 2.9e-5 | 1.2e-6 |
| ota1_settling_low_supply: the same at ff, 85 C, 1.08 V | 1e-4 | | | 3.8e-6 |
| comp_decision: from the fall of p1, 1 mV input | 2 ns | 0.89 | 1.38 | 0.69 |
| comp_hold_high: lowest d after a +1 mV decision | 0.97 V | 1.190 | 1.071 | 1.312 |
| comp_hold_low: highest d after a -1 mV decision | 0.1 V | 0.0003 | 0.0007 | 0.0002 |
| comp_never_both_high: highest min(d, db) | 0.4 V | 0.145 | 0.081 | 0.247 |
| comp_offset: 5 mismatch samples at tt, worst | 10 mV | 2.93 | | |

The ota1_noise, settling and comparator rows are the project's own, beside the specification's. Each
comes from the block's own bench in `bench/`, with OTA1's extracted netlist where OTA1 takes part.

## Power, wake and power-down, on transistors

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| power: all that the supplies, references and iref deliver, 1.2 V, 27 C | 350 uW | 175 | | |
| powerdown_current: vdda, clocks and iref stopped, 85 C | 2 uA | | | 0.171 |
| powerdown_current_stretch | 0.2 uA | | | 0.171, met |
| powerdown_current_negative, _negative_stretch (own rows): the same after -0.5 FS | 2 uA, 0.2 uA | | | 0.171 |
| powerdown_current_corners (own row): the same at the other corners | 2 uA | 0.0071 | 0.0013 | |
| wake_bias: from en until the bias current stays within 1% | 10 us | 0.87 | 0.87 | 0.87 |
| wake_cm1: until OTA1's output common mode stays within 10 mV | 10 us | 0.87 | 1.65 | 0.87 |
| wake_cm2: the same for OTA2 | 10 us | 0.09 | 3.02 | 0.09 |
| wake_valid, wake_valid_5us (own row): until valid rises | 10 us, 5 us | 4.69 | 4.69 | 4.69 |
| wake_valid_after_settling: valid after the last of the three above (own row) | 0 us or more | 3.82 | 1.67 | 3.82 |

### Sleep and wake

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| current asleep, vdda | 0.0071 uA | 0.0013 uA | 0.171 uA | powerdown bench, CI |
| current with en high and the clocks still stopped | 0.0070 uA | | | wake_stopped bench, CI |
| time to valid, en just after a rise of p1 | 4.69 us | 4.69 us | 4.69 us | wake bench, CI |
| energy of one wake-up, vdda from en to valid | 0.67 nJ | 0.53 nJ | 0.83 nJ | wake bench, CI |

valid rises at the 24th rise of p1 after en (RESET_CYCLES = 12, VALID_CYCLES = 10), 4.49 to 4.69 us
after en at 5.12 MHz, depending on where en falls in the clock cycle. In power-down every switch is
open, the integrators' reset is closed and dout is low, whatever the clock pins hold. pd and rst must
swing to vdda: with the sequencer's supply 50 mV below vdda the current asleep at ff_hot was 0.232 uA
(one run, README, Power-down). At the seven crossings valid rose at 4.69 us with at least 1.47 us
after the last common mode had settled (ss_passives_bcs), and the wake-up took 0.53 to 0.85 nJ (wake
bench, run once at each, 2026-12-24; README, Crossings).

en dropped for two cycles in the middle of the reset put the macro back to sleep (pd 1.00 of the
supply), and valid then rose 4.64 us after en's last rise; with the clocks started 2 us after en, pd
stayed high until they started and valid rose 4.60 us after the first clock edge. Neither case raised
valid early (own rows at tt, wake_restart and wake_stopped benches, CI).

Power at tt is the whole of what the bench's supplies, references and reference current deliver
with the modulator running. The power-down current is vdda's, with the clocks and iref stopped,
entered from running with the clocks stopped on the edge on which en falls.

![Wake-up at tt](wake.png)

## Sequencer

| row | limit | figure | source |
|---|---|---|---|
| seq_bench: failures of the self-checking bench against its reference model, 4 seeds of 5000 cycles | 0 | 0 | RTL, Icarus |
| seq_reset: outputs unknown after power-on reset | 0 | 0 | RTL, Icarus |
| flow_violations: detailed-route violations in the kit's stock OpenROAD flow | 0 | 0 | flow |
| flow_slack_slow: worst setup or hold slack, slow corner (1.08 V, 125 C), 5% derate | 0 ns | 0.296 ns (hold) | flow |
| flow_slack_fast: worst setup or hold slack, fast corner (1.32 V, -40 C), 5% derate | 0 ns | 0.125 ns (hold) | flow |

The bench toggles en at random, pulses it low in the middle of a wake, applies rst_n, and stops the
clock on the rising and on the falling edge on which en falls. The flow's worst slack is hold at
both corners, which its repair holds 0.1 ns above zero. The timing uses one nominal RC extraction.

## Area

| part | area | source |
|---|---|---|
| OTA1 with its chopper and CMFB, drawn | 9,480 um2 (50.2 x 188.9 um) | as signoff reports for the drawn cell |
| sequencer, standard cells | 733.0 um2 in 43 cells; die 93.12 x 95.76 um, core 57.6 x 60.48 um, which the stock power grid sets | as the flow's final report gives it, without fill |

The other blocks are not drawn yet, so the macro's area is not known.

![OTA1 layout](ota1-layout.png)

## Planted faults

Each is a patch that CI applies to a copy, and must fail the named row:

| fault | slip | must fail | caught in CI |
|---|---|---|---|
| `tests/faults/cs2_phase_slip.patch` | Cs2's switch to OTA2 clocked on p1 | loop_equations | yes |
| `tests/faults/ota1_plate_via.patch` | the Via4 of every MIM bottom-plate tab in OTA1 left out | LVS of `signoff/ota1.toml` | yes, LVS mismatch |
| `tests/faults/cf2_unit_size.patch` | Cf2's ten units drawn 3.15 um square, c2 falls from 10 to about 2.5 | model_ideal_sqnr | yes |
| `tests/faults/cg_same_side.patch` | Cg dumps x2 into OTA1's input on its own side | model_ideal_sqnr | yes |
| `tests/faults/seq_sync_clear.patch` | en clears the sequencer on the next clock edge | seq_bench | yes |
| `tests/faults/chop_clock_held.patch` | the chop clock's slave stage never clocked, so OTA1 stays in one chop state | chopper_residual_offset | yes |

signoff reports each fault only as caught, not the figure that the faulted copy gave. By hand, Cg on its own side read 80.7 dB in the ideal loop and g = -3.97e-4 on transistors at tt, and the Cf2 unit size 73.6 dB in the ideal loop with typical capacitors. The chop clock held read 0.71 to 7.63 mV on the chopper bench over its five samples (scratch copy, tt).

## What was not run

- No block but OTA1 is drawn, so no whole-macro layout, DRC, LVS or extraction; the other blocks'
  figures come from schematics with estimated wire loads.
- The model is fitted at each corner without mismatch; mismatch enters it only as the comparator
  offset. No model figure comes from a mismatch sample.
- Noise is an estimate from `.noise` and kT/C: ngspice has no periodic noise analysis and its devices
  are silent in transient, so no transistor run carries noise.
- The flow's timing uses one nominal RC corner; no GDS of the sequencer is streamed.
- The stability bench found no operating point at fs, -20 C, 1.08 V, so the phase margins and OTA1's
  noise estimate are not measured at that crossing (`signoff/pending`).
- The settling bench found no operating point at the same crossing on the final switch network, so
  OTA1's settling is not measured there on it (`signoff/pending`).
- OTA1's chopped noise is an estimate: its spectrum is moved by the chop square wave's harmonics in
  the model and in the row ota1_noise. No run carries the chopper's own switching noise.
