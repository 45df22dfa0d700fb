# OTA1 settling at fast, hot and low supply (open)

Seen: `make crossings` on 2026-12-23 gave an OTA1 settling residual of 2.0e-4 of the largest DAC step
at ff, 85 C and 1.08 V, against 1e-4. The three sign-off corners read 5.1e-5 to 9.5e-5 on the same
schematic, and the extracted OTA1 read 1.3e-4 at ff_hot in a trial run.

Cause, as far as it was run: the step that fails is the one away from zero, the one that the
common-mode kick of the DAC step spoils at ff_hot. At 1.08 V there is less headroom on the mirror
outputs, whose drain sits at the edge of saturation at ff_hot.

Not fixed. Larger CMFB switches, more current and larger sense capacitors each moved the residual
between ss_cold and ff_hot without giving margin at both. The case stands as the row
ota1_settling_low_supply in `signoff/pending`.
