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
