# OTA1 flicker noise over its budget

Seen: the stability bench's .noise estimate gave OTA1 23.1 uV rms input-referred in the 20 kHz band
at tt, 21.5 uV at ss_cold and 24.6 uV at ff_hot, against 10 uV in the noise budget. Put into the
budget's other entries (16, 13.1 and 10 uV) that is about 78.5 dB for the -6 dBFS tone instead of
81 dB. It is an estimate from .noise, since ngspice has no periodic noise analysis.

Cause: a per-device breakdown of the same .noise run at tt gave 11.8 uV for each NMOS diode (4/1 um),
7.2 uV for each mirror output (12/1 um), 6.9 uV for each input device (80/1 um) and 5.5 uV for each
PMOS source (80/1 um). The diodes' share grows with their gm, and their area was bounded by the mirror
pole, which B = 3 loads with four gate areas.

For a diode in strong inversion the input-referred flicker noise goes as I/(gm_in^2 L^2). With the
mirror pole and the crossover held, that leaves only B: the noise grows about as B*(1 + B). So the
mirror ratio came down to 1 and the tail carries the slew current.

## Attempts

Attempts 1 to 3 were run on copies of the stability deck at tt, ss_cold and ff_hot, with the rest of
the circuit unchanged, and attempts 4 and 5 through `signoff sim signoff/demwake.toml stability` at each
corner. Figures are tt / ss_cold / ff_hot.

| attempt | change | noise (uV) | lowest OTA1 phase margin | result |
|---|---|---|---|---|
| 1 | B = 3, diodes 4/2 um and mirrors 12/2 um | 16.9 / 15.8 / 18.1 | 49.7 deg at ff_hot | missed both rows |
| 2 | B = 1, 30 uA a branch (tail 60 uA), pair 240/1 um, diodes and mirrors 12/2 um | 12.6 / 11.7 / 13.5 | 68.9 deg | the 80/1 um sources now led, 6.0 uV each at ff_hot |
| 3 | as 2 with sources 160/2 um and diodes and mirrors 12/3 um | 9.1 / 8.5 / 9.8 | 60.7 deg at ff_hot | met, with no margin on either row |
| 4 | pair 400/1 um, diodes and mirrors 10/2.5 um, sources 200/2.5 um | 8.19 / 7.61 / 8.85 | 65.9 deg at ff_hot | met, but settling missed at ff_hot (3.7e-4) |
| 5 | 45 uA a branch (tail 90 uA), pair 320/1 um, diodes and mirrors 16/2.5 um, sources 296/2.5 um, CMFB sense capacitors 22 x 22 um | 8.10 / 7.58 / 8.70 | 66.0 deg at ff_hot | kept |

Attempt 4 met the noise and phase-margin rows, but the settling bench then showed the DAC's
common-mode kick still recovering at the fall of p2 at ff_hot. The sources' gates put several pF on
the CMFB node against 0.12 pF sense capacitors, so the common-mode loop had fallen to 1.3 MHz in p2.
Attempt 5 enlarged the sense capacitors to 0.73 pF (5 to 6 MHz in p2) and raised the current to
recover the differential speed that they cost. Wider CMFB switches (2 and 3 um, for R*C at ss_cold)
were tried with it and made the residual at ff_hot worse (1.1e-4 and 1.4e-4), because they couple
more of each p2 edge into cmfb, so the switches stayed at 1 um. Its phase margins are 67.6, 70.3 and 66.0 deg and its
settling residuals 5.1e-5, 9.5e-5 and 9.3e-5 of the step.

## What it cost

- OTA1 draws 157 to 189 uA (the ota1_dc bench) instead of 79 uA, and the macro 267 uW at tt instead
  of 145 uW (limit 350 uW).
- The crossover fell from about 40 MHz to 23 to 31 MHz, because the larger pair loads the virtual
  ground. The settling margin at ss_cold and ff_hot is small (9.5e-5 against 1e-4).
- OTA1's schematic DC gain fell from 53.5 dB to 48.6 dB at ff_hot, with more current in the same
  output devices.
