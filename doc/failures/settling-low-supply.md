# OTA1 settling at fast, hot and low supply

Seen: `make crossings` on 2026-12-23 gave an OTA1 settling residual of 2.0e-4 of the largest DAC step
at ff, 85 C and 1.08 V, against 1e-4, on the schematic. With the extracted OTA1 in the top level the
same bench read 1.3e-4 at ff_hot and 2.6e-4 at ff_hot with 1.08 V; ss_cold read 6e-6.

Cause, found from waveforms of the extracted run at ff, 85 C and 1.08 V (a scratch copy of the
settling deck that wrote x1, the output and input common modes, the mirror and source nodes and the
bias lines):

- The error at the fall of p2 decayed as one exponential of about 33 ns, the time constant of OTA1's
  common-mode loop in p2 (crossover 5.0 MHz in the stability bench), not of the differential loop.
- The DAC step kicks OTA1's output common mode up by about 65 mV while the integrator slews, and at the
  fall of p2 it was still 15 mV above its settled value.
- Only the step that ends at the largest output (x1 = 0.32 V) showed it: the step that ends at x1 = 0
  read 8.7e-6. At 85 C and 1.08 V the output devices sit near the edge of saturation at that output,
  so the input voltage that OTA1 needs to hold it, and with it x1, moves with the common mode.
- A DC map of the extracted OTA1 (gain against differential output and output common mode at the
  corner) showed 462 at x1 = 0.32 V against 485 at zero, and the bias lines moved by under 1 mV; the
  common mode was the only slow term.

In p2 the CMFB is the sense capacitors alone, dividing against about 10 pF of source gate (measured at
cmctl with an AC probe at ff_hot). With 0.73 pF each, the divider was 0.13.

Tries, all on the extracted OTA1 at ff_hot (1.2 V / 1.08 V):

| sense capacitors | residual at ff_hot | at 1.08 V | OTA1 CM crossover in p2 |
|---|---|---|---|
| 0.73 pF (22 x 22 um) | 1.3e-4 | 2.6e-4 | 5.0 MHz |
| 1.35 pF (30 x 30 um) | 5.4e-5 | 1.3e-4 | |
| 2.2 pF (38 x 38 um) | 1.1e-5 | 5.0e-5 | 10.1 MHz at ss_cold |

Fix: 2.2 pF sense capacitors. They add load to each output, which lowers OTA1's differential crossover
and raises its phase margin. ss_cold, where the differential settling is slowest, moved from 6e-6 to
3.4e-5, and tt read 2.0e-5 (single-corner runs of the settling bench on the extracted OTA1). The cell
grew from 90 x 215 um to 108 x 231 um.

The row ota1_settling_low_supply stays as a row of its own.
