# Chopped OTA1 short of the 86 dB stretch through its folded thermal noise

Seen: with OTA1 chopped and sized for settling (25 uA tail, B = 3, 48/0.5 um pair) and Cs1 at 1.9 pF,
the model bench at tt read 83.2 dB (worst of three seeds), against 84.0 dB with the unchopped 200 uA
OTA1 and against the 86 dB stretch. Without OTA1's noise the same model read 87.1 dB.

Cause, from the model bench's printout at tt (`signoff sim signoff/demwake.toml model --corner tt`):

- The chopper did what it should. OTA1's own input noise in the band fell from 37.2 uV unchopped to
  2.8 uV chopped (flicker moved to fs/2).
- The thermal noise of the integrating phase, which the fall of p2 samples, folds about 24 images
  into the band: the white floor is 22.6 nV/rtHz and the closed loop's noise bandwidth about 60 MHz
  (p2 crossover about 40 MHz). The model reads OTA1's in-band noise as 14.3 uV, nearly all of it
  these images, against about 7 uV of images with the unchopped OTA1, whose crossover was 18.6 MHz.
- The sampled noise of this single-stage OTA goes roughly as kT*B*n/(beta*C), with n the excess factor
  of the mirrors and sources over the pair. B = 3 sets the bandwidth from a small pair current, and
  the mirrors and sources add about 40% to the pair's own share. The images also carry the p2 share
  of the Cs1 switches' noise (about 13%), which the model's noise deck counts under OTA1.

Tries on OTA1's schematic at tt, in a scratch copy (model, settling, stability, ota1_dc and power
benches), keeping the ports and the chopper:

| OTA1 | current | white floor | OTA1 in band | model SNDR, worst of 3 seeds | settling at ss_cold |
|---|---|---|---|---|---|
| as drawn (schematic) | 102 uA | 22.6 nV/rtHz | 14.4 uV | 83.04 dB | 2.9e-5 (extracted) |
| B = 1.5, 45 uA tail, 1 um mirrors and sources | 116 uA | 19.2 nV/rtHz | 12.0 uV | 83.84 dB | 2.9e-4, over 1e-4 |
| B = 2, 37.5 uA tail, 1 um mirrors and sources | 116 uA | 19.0 nV/rtHz | 12.7 uV | 83.46 dB | 6.2e-5 |

The middle try lost slew rate and bandwidth together and missed settling. The last holds every row
that was run at tt and ss_cold, at 192 uW for the macro, but gains only about 0.4 dB, within the seeds'
spread of about 1 dB, and leaves settling a margin of 1.6 at ss_cold. Longer mirrors gave nothing,
and the output sources have no headroom for a longer channel. It was not drawn.

Not fixed. 86 dB needs OTA1's in-band noise near 6.7 uV, about 4.6 times less noise power. With the
mirrors and sources noiseless at B = 2 the pair, the chopper switches and the Cs1 switches would
still leave about 9.5 uV. The ways left all cost current beyond the 200 uW budget: B = 1 with a
large pair at about twice the current (the unchopped OTA1 sat near 7 uV at 200 uA), or the
capacitors and the current both doubled. Lowering OTA1's bandwidth only after it has slewed, late in
p2, was not tried. model_sndr_stretch stays missed, with its figures in the README's Model section.

## Resizes within the 350 uW limit

Three more sizings spent the power limit on OTA1's sampled noise, each on OTA1's schematic with every
bench named below run as `signoff sim signoff/demwake.toml BENCH --corner CORNER --samples 0 --schematic`
(settling at ff_hot with `--at vdd=1.08`). Each keeps the ports, the chopper, k1 = 0.2 and g = 4.0e-4.

- Try 1 (commit 6e8e425): B = 1, with a 75 uA tail (30 bias units), a 144/0.5 um pair and 12 fingers of
  1/0.5 um in each mirror device. The slew current and the output branch stay at 37.5 uA a side.
- Try 2 (commit 79ecad5): try 1 with Cs1 at 2.85 pF (43.5 um units), Ci1 at 14.2 pF and Cg at 5.7 fF
  (1.9 um), the input and Cs1 switches 1.5 times as wide, and OTA1's currents, devices, CMFB and holding
  capacitors 1.5 times try 1's (112.5 uA tail, 216/0.5 um pair, 72/0.5 um sources).
- Try 3 (commit ad05463): try 2 with the switches that hold Cs1 in p2 twice as wide again, and an
  80/0.5 um PMOS between the tail and the pair that opens in power-down.

| figure | as drawn (schematic) | try 1 | try 2 | try 3 |
|---|---|---|---|---|
| OTA1 supply current at tt (ota1_dc), uA | 102 | 153.5 | 227.3 | 226.3 |
| power at tt, uW | 175 (extracted) | 236.2 | 327.1 | 326.2 |
| model SNDR at tt, worst of 3 seeds and both signs, dB | 82.96 | 83.67 | 84.89 | 85.00 |
| the same, worse sign of seeds 1, 2 and 3, dB | 82.96, 83.93, 83.00 | 83.67, 84.86, 84.16 | 84.89, 85.78, 85.11 | 85.38, 85.00, 85.31 |
| OTA1 in band with its folded images, uV | 14.40 | 10.87 | 9.36 | 8.87 |
| kT/C of the p1 sampling in band, uV | 5.81 | 5.81 | 4.74 | 4.74 |
| all in-band noise, uV | 19.45 | 17.20 | 15.32 | 14.96 |
| OTA1 white floor at tt, nV/rtHz | 22.6 | 16.7 | 13.9 | 14.0 |
| ota1_settling at ss_cold (1e-4 reached after, ns) | 2.5e-5 (83.3) | 2.2e-5 (80.2) | 2.3e-5 (78.1) | 6.5e-6 (80.0) |
| ota1_settling at ff_hot, 1.08 V | | 1.3e-5 | 1.9e-5 | 1.4e-5 |
| OTA1 phase margin at tt, ss_cold, ff_hot, deg | 81.0 at tt | 82.4, 80.3, 81.4 | 78.0, 71.3, 79.9 | 78.1, 71.4, 79.7 |
| OTA1 common-mode phase margin, deg | 77.9 at tt | 76.9, 88.6, 77.5 | 75.3, 88.5, 74.0 | 67.7, 78.4, 65.6 |
| ota1_dc gain at tt, ss_cold, ff_hot, dB | | 48.4, 50.1, 48.0 | 48.5, 51.0, 48.1 | 48.5, 50.9, 48.1 |
| power-down current at ff_hot, uA | 0.171 (extracted) | 0.189 | 0.212 | 0.180 |

OTA2 is unchanged, and its phase margins read 69.2, 78.3 and 67.0 deg in every try. In tries 2 and 3 the
resonator bench read g = 4.02e-4 and 4.01e-4, and model_ideal_sqnr 88.34 dB. Try 3's wake bench met every
wake row at tt, ss_cold and ff_hot (valid after 4.69 us), and its chopper bench at tt without mismatch
read a residual offset of 0.22 mV.

Try 1 gained 0.7 dB. At B = 1 the pair's share of the sampled noise fell by three, but the sources and
the output mirrors kept theirs and now weigh as much as the pair. Try 2 gained 1.2 dB more but leaked
0.212 uA asleep, over the 0.2 uA stretch, because the 180 um tail alone leaked 46 nA at ff_hot
(`tools/leakage.py` on the powerdown run). Try 3 holds every row that was run. Behind a 40/0.13 um switch
the tail still leaked 33 nA, since a short PMOS leaks as much as the long tail, and behind the 80/0.5 um
switch about 14 nA (a DC run of the two devices at ff_hot). The switch drops about 19 mV at ss_cold. Try
3 is the best of the three, at 85.0 dB and 326 uW, which is over the 300 uW goal. The settling bench's
operating point at ss_cold failed with 6 um pair fingers and with a tail switch of 10 um fingers. Both
were changed to 8 um fingers, which converged.

The share of each device group in OTA1's sampled noise, from the model's noise deck at tt (integrating
phase, output noise from 2.5 MHz to 1 GHz, where the folded images come from):

| group | as drawn | try 3 |
|---|---|---|
| input pair | 38.9% | 22.9% |
| NMOS mirrors, diodes and outputs | 24.9% | 23.3% |
| PMOS sources | 13.7% | 23.1% |
| gate chopper | 6.2% | 15.0% |
| Cs1's p2 switches | 14.6% | 13.8% |
| cascodes, tail and output chopper | 1.8% | 1.7% |
| rms at the output | 194.5 uV | 120.0 uV |

The gate noise that the PSP model induces is about 22% of each transistor's share. With the noise now
spread evenly over five groups, no single lever is left. In the model's loop of try 2 at tt (scratch
runs of `model/run.py`'s SNDR on its characterised loop), OTA1's folded spectrum had to be scaled to 0.4,
about 5.9 uV in band, for the worst of the six runs to read 86.0 dB, and OTA2's gain raised from 42.8 to
49 dB changed it by 0.1 dB, within the seeds. The sources sit 40 mV above saturation at ss_cold, so they
can't be made quieter by a longer channel without a new cascode bias. 86 dB then needs about 2.3 times
less sampled noise power than try 3's at the same bandwidth. That takes either more than the 350 uW for
a larger pair and Cs1, or an adaptive bias that adds slew current only on large steps, so that static
current goes into the pair's gm. The model was not run at ss_cold or ff_hot, because no try reached
86 dB at tt.
