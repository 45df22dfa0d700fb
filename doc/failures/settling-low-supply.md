# OTA1 settling at fast, hot and low supply (open)

Seen: `make crossings` on 2026-12-23 gave an OTA1 settling residual of 2.0e-4 of the largest DAC step
at ff, 85 C and 1.08 V, against 1e-4. The three sign-off corners read 5.1e-5 to 9.5e-5 on the same
schematic, and the extracted OTA1 read 1.3e-4 at ff_hot in a trial run.

Cause, not yet run down: at ff_hot the residual of the step away from zero is set by the recovery
of OTA1's output common mode from the DAC step's kick. A likely reason for the low-supply case is the
headroom of the mirror outputs, whose drains sat at the edge of saturation at ff_hot in an earlier
sizing; it was not checked at this corner.

Not fixed. Larger CMFB switches, more current and larger sense capacitors each moved the residual
between ss_cold and ff_hot without giving margin at both. The case stands as the row
ota1_settling_low_supply in `signoff/pending`.
