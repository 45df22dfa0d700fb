# Bias copies 40% off their reference

Seen: the bias block's 2.5 uA copies carried 1.5 uA at tt when the reference was one 10 um finger
and each copy one 2.5 um finger of the same length.

Cause: the kit's PSP models give narrow fingers a different threshold, so devices of equal W/L but
unequal finger width don't mirror.

Fix: the reference is drawn as four 2.5 um fingers, as wide as each copy's, and the copies now carry
2.57 uA. The OTAs scale from the bias unit by fingers of the unit's width for the same reason.
