# OTA1 short of settling with a 20 uA tail

Seen: with OTA1 resized to the planned 80 uA (tail 20 uA, B = 3, a 24/0.5 um input pair), the settling
bench on the schematic gave a residual of 1.9e-4 of the largest DAC step at tt and 3.0e-4 at tt with
1.08 V, against 1e-4. x1 reached 10% of its step 59 ns after the rise of p2 and 1e-4 only at 93 ns,
after the fall of p2.

Cause, from a copy of the settling deck at ss_cold that also wrote OTA1's internal nodes:

- Each side must move about 1.5 pC into Ci1 (Cs1 of 1.9 pF times 0.8 V) in the 90 ns of p2. With B = 3
  the slew current per side is 1.5 times the tail, 30 uA at a 20 uA tail, so slewing alone takes 50 ns.
- The sense capacitors no longer load the outputs with 2.2 pF, so the DAC kick carries the output
  with the virtual ground. At ss_cold the virtual ground fell to -0.19 V and x1p to 0.055 V, which
  left the NMOS cascode out of saturation and its mirror device at 0.19 V for the first few ns.
- The linear tail after slewing took about 34 ns from 10% to 1e-4, a time constant near 5 ns.

Wider mirrors (8/24 um instead of 4/12 um) changed nothing (1.38e-4 against 1.41e-4 at ss_cold), so
the mirror outputs were not what limited the slew.

Tries at ss_cold, 1.08 V, from copies of the settling deck with only OTA1 changed:

| tail | input pair | residual | 10% | 1e-4 |
|---|---|---|---|---|
| 20 uA | 64/0.5 um | 4.5e-4 | 68 ns | 97 ns |
| 25 uA | 24/0.5 um | 1.4e-4 | 58 ns | 92 ns |
| 25 uA | 48/0.5 um | 2.5e-5 | 56 ns | 83 ns |
| 25 uA | 64/0.5 um | 1.8e-5 | 55 ns | 81 ns |
| 30 uA | 24/0.5 um | 1.2e-5 | 49 ns | 80 ns |

Fix: a 25 uA tail (ten bias units) and a 48/0.5 um pair. The wider pair raises the linear speed at
little cost in feedback factor, since its gates add about 0.2 pF against the 11.4 pF of Cs1 and Ci1.
OTA1 draws 92 to 113 uA (the ota1_dc bench at ss_cold and ff_hot) instead of the planned 80 uA.
