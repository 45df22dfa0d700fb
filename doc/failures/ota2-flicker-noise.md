# OTA2 flicker noise over its share

Seen: the model at tt over three seeds gave `noise_ota2_noise_uv = 5.5` (what removing OTA2's noise
takes from the noise at the modulator input) and `ota2_inband_uv = 84.8` (at OTA2's own input), and
5.9 uV at ff_hot, against the 3 uV that the noise budget of the Demwake architecture document (section
Second plan) gives OTA2.

Cause: we copied the held OTA2 of `model/noise.sp` into a deck outside the tree and read each device's
share of the input-referred noise from 20 Hz to 20 kHz at tt. It was nearly all flicker, from devices
that were all 0.5 um long:

| device (each side) | before | after |
|---|---|---|
| NMOS diode | 32.8 uV | 16.4 uV |
| input device | 27.7 uV | 12.8 uV |
| NMOS mirror output | 25.7 uV | 12.7 uV |
| PMOS source | 24.4 uV | 13.0 uV |
| whole OTA | 79.0 uV | 39.3 uV |

The tail and the cascodes add almost nothing. At a given current a device in strong inversion adds
input-referred flicker noise that falls with the square of its length, so the mirrors and sources
were lengthened at their currents. The pair is close to weak inversion, where area is what counts.

Fix: the pair is 20/1.5 um (four fingers), the diodes 1/1.5 um and the mirror outputs 3/1.5 um in three
fingers (B = 3 as before), and the sources 20/1 um in five 4 um fingers. The currents are unchanged.
The CMFB capacitors went from 6.3 to 12.6 um squares to follow the sources' gate load on cmfb.

## Attempts

Each row was run in the copied noise deck and in a copy of the stability deck with the candidate OTA2,
at tt, ss_cold and ff_hot. The noise is OTA2's own input noise from 20 Hz to 20 kHz, tt / ss_cold /
ff_hot, and the phase margin is the lower of the two phases at the worst corner.

| attempt | change from the first cut | noise (uV) | OTA2 phase margin | result |
|---|---|---|---|---|
| 0 | none | 79.0 / 73.0 / 85.2 | 78.6 deg (ff_hot) | |
| 1 | pair 40/1 um | 60.8 / 55.4 / 66.4 | 68.3 deg | margin lost, most likely to the pair's drains on dp |
| 2 | diodes and mirrors 1.5 um long | 56.0 / 51.9 / 60.3 | 60.6 deg | |
| 3 | sources 12/1.5 um | 74.4 / 68.7 / 80.0 | 78.6 deg | common-mode crossover fell from 35 to 12 MHz |
| 4 | 1 to 3 together, pair 20/1.5 um | 38.0 / 35.6 / 40.2 | 57.7 deg | missed the margin, output common mode 47 to 73 mV low |
| 5 | as 4 with 0.5 um diode fingers | 40.3 / 37.6 / 42.9 | 61.9 deg | |
| 6 | as 4 with sources 20/1 um and CMFB capacitors 12.6 um | 39.3 / 36.9 / 41.7 | 67.0 deg | kept |
| 7 | as 6 with 2 um diodes and mirrors | 34.4 / 32.3 / 36.6 | 61.6 deg | too little margin |
| 8 | as 6 with the switched CMFB capacitors at 8.9 um | as 6 | | wake cm2 4.00 us at ss_cold, fitted A0 46.3 dB at tt |

Attempt 4 missed because of the mirror pole at dp, which the longer diodes and the pair's larger
drains both load. The CMFB capacitors of attempt 6 load the outputs as well. They took OTA2's crossover
from 36 to 44 MHz down to 15 to 20 MHz, which gave the phase margin back. The common-mode shift of
attempt 4 has its own note (`ota2-source-common-mode.md`).

## Results

Attempt 6 through `signoff sim` at each corner, against the same benches on the first cut:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota2_inband_uv | 84.8 to 47.3 | 78.6 to 43.3 | 92.2 to 51.6 |
| noise_ota2_noise_uv | 5.5 to 6.2 | 0.6 to 5.1 | 5.9 to 1.4 |
| sndr_db, worst of three seeds | 84.01 to 84.36 | 84.63 to 85.30 | 83.85 to 84.13 |
| ota2_pm_deg | 81.7 to 69.2 | 96.7 to 78.3 | 78.6 to 67.0 |
| ota2_cm_pm_deg | 85.4 to 81.8 | 92.2 to 91.8 | 85.4 to 82.6 |
| wake cm2_settle_us | 0.09 to 0.09 | 3.80 to 3.80 | 0.09 to 0.09 |
| OTA2 A0 fitted by the model | 49.0 to 42.8 dB | 49.5 to 43.9 dB | 48.7 to 42.8 dB |

The removal figure `noise_ota2_noise_uv` moves by several uV between runs of the same circuit, because
a 3 to 5 uV source changes the noise power by under 0.3 dB while the three seeds spread by about 1 dB,
and removing a source also moves the loop's quantization pattern. To read OTA2's share without that
spread we referred the model's folded OTA2 spectrum to the modulator input through the linear loop
with the netlist's coefficients (k1 = 0.2, k2 = 0.5, g = 4.0e-4, c1 = c2 = 10). That gave 3.4, 3.2 and
3.8 uV before, and 2.3, 2.0 and 2.6 uV after, at tt, ss_cold and ff_hot. It is an estimate from .noise.

The loop bench reads 0 equation misses at every corner and power at tt went from 293.4 to 293.8 uW.

## What it cost

- OTA2's crossover fell from 36 to 75 MHz to 15 to 23 MHz, which still leaves about 10 time constants
  in each phase.
- The model's gain deck drives OTA2 open loop with its CMFB clocked, where the switched capacitors take
  Ccs times the output from each output every cycle, like a resistor T/Ccs (about 0.8 Mohm at 12.6 um).
  Four times the capacitance brought the fitted A0 down by about 6 dB, and the 8.9 um of attempt 8 read
  46.3 dB at tt. In the integrator that charge is supplied while OTA2 holds, and the feedback restores
  the output before p2 ends, so we expect the settled integrator to see less of it than the fit does.
  This was not checked on transistors.
- Gate area: the pair grew from 5 to 30 um2 a side and the sources from 6 to 20 um2, and the CMFB
  capacitors take four times their former area.
