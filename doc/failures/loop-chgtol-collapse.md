# Loop deck collapsed at ss_cold with chgtol

The 40-cycle loop deck at trtol = 25 and chgtol = 1e-13, with the chopped OTA1 extracted, stopped at
ss_cold with "Timestep too small" at 7.12 us (a step of 2.5e-21 s, trouble reported at vrefp). At tt,
at ff_hot and at the seven corners of `bench/crossings.toml` the same deck ran through with no miss.

The same deck at ss_cold ran through at trtol = 25 alone and at trtol = 25 with chgtol = 5e-14, with
no miss in either and x2_step_mean 0.047931 and 0.047938. The relaxed tolerances are what the chopped
circuit's run time needs (`chopper-cpu-rate.md`), so they stay.

Fix: the loop and chopper decks now run through `tools/deck.py`, like convert and swing, which runs a
deck again at ngspice's defaults where the relaxed run collapses and prints tolerance_reruns. The
wake, settling and resonator decks keep their relaxed options and ran through at all ten corners.
