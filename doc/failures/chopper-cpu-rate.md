# The chopper's CPU rate

With the chop clock and the chopper on OTA1 (schematic, tt), the 40-cycle loop deck took 96 to 123 s of
CPU against 75 to 87 s without them, in two pairs of runs under different machine load. ngspice's
rusage over the first 3 us showed 8% more Newton iterations and about 20% more device-load time per
iteration. The cost comes from the added transistors, each a PSP evaluation in every iteration, not from
extra time points. A slimmer divider, 24 devices in place of 36, still cost about 30%. Scaled to the
whole CI run, that is about 14,000 to 15,000 s of CPU against the 12,000 s budget.

The whole-circuit decks now run at chgtol = 1e-13 beside trtol = 25. chgtol sets the charge below which
a capacitor's truncation error is judged against chgtol instead of its own charge. The step is then
relaxed on the small digital nodes and the MOS charges, and kept on the integrating capacitors. Each
deck was checked once against the run without it (tools/deck.py and the loop deck give the figures).
reltol = 1e-3 was tried instead and refused, because it broke the swing run's figures.
