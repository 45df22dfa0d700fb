# Convert run lost to a collapsed time step

Seen: with `.options trtol=30` in the convert deck, the CI run of 2026-12-23 lost mismatch sample 2
at tt: "Timestep too small; time = 4.54034e-05, timestep = 2.5e-21: trouble with node vrefp", so
convert_dc_mismatch had no value and the run failed. The other seven convert runs completed.

Cause: the relaxed truncation-error tolerance let the step grow into an edge where Newton then failed
at every smaller step. Raising itl4 to 40 did not help; the same sample completed at trtol = 20 and
25 and at the default (standalone runs of that sample's deck).

Fix: the convert bench runs its deck through `tools/deck.py` at trtol = 25, and runs it again at the
default where the relaxed step collapses; the figure tolerance_reruns says when it did. No convert
or agreement run of the next CI run needed a rerun.
