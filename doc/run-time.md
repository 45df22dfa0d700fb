# Demwake run time

The budget is 12,000 s of CPU (user plus system) for the whole `signoff run` of both configurations,
with their planted faults, which keeps a 2-core machine within 120 minutes. `.ci/run` prints the wall
and CPU time of `make check`, which holds the Python tests, drawing and extracting OTA1, and that run.

These notes keep the history of the run time. Every figure below was measured on the circuit and the
benches of its own commit. The two last CI runs, of 9,231 s and 10,727 s, were made while benches
still shared runs (Shared runs, below). The README's Run time section holds the present budget and the
CPU of each bench.

## Clean-clone CI runs

The last clean-clone CI run with shared runs was made on the circuit of "Level sweep rerun with the
comparator offset of the current mismatch draws" with the two commits after it, "Records of the
clean-clone CI run within the CPU budget" and "Review: shared runs keep the log once and key on its
name". It took 1,885 s of wall time and 10,727 s of CPU for `make check` on 8 cores with nothing else
of this project running, as `.ci/run` printed them. That covered the Python tests, drawing and
extracting OTA1, and the whole `signoff run` of both configurations with their six planted faults.
Every figure of both configurations was the same as in the run of 2026-12-24 on "Level sweep rerun with
the comparator offset of the current mismatch draws", which took 1,580 s and 9,231 s.

Both were within the budget. Convert at ff_hot collapsed at the relaxed tolerances in both runs and ran
through at the first fallback, trtol = 25 with chgtol = 5e-14. Runs of one circuit have differed by up
to about 16% on this machine.

The CI runs on the power-down rails, before the reliefs of the relief table's last rows, took 13,646 to
14,597 s (13,978 s with nothing else running), against 9,538 s before the rails. The rise had three
causes:

- The rails added the wake_restart, wake_stopped and powerdown_negative decks and the powerdown deck at
  tt and ss_cold, about 1,100 s together.
- The convert deck at tt took 458 s alone against 406 s before them. Over its first 10 us it made 4%
  more Newton iterations, each 11% dearer to load with 19 more transistors.
- The relaxed decks at ff_hot collapsed and ran again (`doc/failures/held-rails-timestep-collapse.md`).

What took it back to 9,231 and 10,727 s was the swing deck and the OTA characterisation each run once
per corner for the benches that needed them (Shared runs, below), the power and powerdown decks at the
relaxed tolerances, ota1_dc's and comp_offset's steps held to what they need, and the first fallback at
half chgtol, each checked in the relief table. With fewer runs side by side each run also lost less to
contention. Two runs after are too few to split the 3,300 to 4,700 s among them.

## Reliefs

An earlier clean CI run, before the first reliefs below, took 13,179 s of CPU. The resonator bench, the
model's three seeds and a tenth more time in every whole-circuit run with OTA1's CMFB reference copy
had added about 3,200 s to the 9,965 s of the run before. Each relief was checked once against the
tight run:

| relief | CPU of one run, tight and relaxed | check against the tight run |
|---|---|---|
| swing through `tools/deck.py` at trtol = 25 | 722 s and about 530 s | sampled OTA1 peak 0.281, 0.292, 0.303 against 0.256, 0.290, 0.294 at tt, ss_cold, ff_hot; no equation miss in either |
| loop deck at trtol = 25 | 115 s and 90 s at ss_cold | x2_step_mean 0.052927 against 0.052929 at ss_cold, 0.050053 against 0.050057 at tt; no miss |
| resonator over 20 cycles instead of 40 | 174 s and 101 s at ff_hot | g 4.001e-4 against 3.984e-4 |
| settling step held 6 cycles after the reset instead of 16 | 139 s and 67 s | residuals within 5% (README, OTA1 noise and settling) |
| Cf2 unit-size fault held by model_ideal_sqnr instead of model_sndr | 122 s and 2 s a corner | 73.6 dB against the 86.5 dB limit (model, typical capacitors) |
| chgtol = 1e-13 beside trtol = 25, loop deck, chopped, OTA1's schematic, tt | 114 s and 65 s | x2_step_mean 0.052341 against 0.052357; no miss |
| the same, convert | 666 s and 337 s | mean error 0 in both; no equation miss |
| the same, swing | 668 s and 344 s | sampled OTA1 peak 0.2848 against 0.2844, OTA2 peak 0.255 against 0.260; no equation miss |
| the same, wake (against trtol = 7 alone) | 388 s and 242 s | the same wake figures |
| the same, settling (against trtol = 7 alone) | | the same residuals |
| the same, resonator, OTA1 extracted (against trtol = 7 alone) | about 150 s and 60 s of wall time, run side by side | g 4.004e-4 against 3.982e-4 |
| the same, powerdown, with the power-down rails, ff_hot | 208 s and 136 s | 0.17086 uA against 0.17086 uA; tt 0.0070860 against 0.0070881 uA; entered from -0.5 FS 0.17092 against 0.17093 uA; chop phases' overlap 0.138 against 0.146 of the supply |
| the same, power, tt | 272 s and 141 s | 174.98 uW against 175.15 uW (supply 166.92 against 167.06, references 8.02 against 8.06) |
| trtol = 25 and chgtol = 5e-14 as the first fallback, convert at ff_hot, after the relaxed run collapsed at 19.231 us | 591 s | mean error 0 and no equation miss, as at trtol = 25 alone |
| ota1_dc with its step held to 2 ns instead of its 0.2 ns print step | about 107 s (CI) and 38 s | gain 47.871, 50.364, 47.528 dB against 47.871, 50.363, 47.527 at tt, ss_cold, ff_hot; the same wake-up cycles and current |
| comp_offset with its step held to 100 ps instead of its 20 ps print step | about 105 s (CI) and 16 s a sample | the five samples' offsets within 6 uV of the tight run's |

The relaxed swing runs of this table were made by the agreement bench of the tight run's CI run, so
they are the same deck at the same corner. The swing trajectories part after a decision near the
threshold flips, as convert's did. The tight run's own peak at tt had moved from 0.288 to 0.256 when
the summer's operating point changed. The wake deck at trtol = 25 alone gave the same figures at
ss_cold and took 297 s against 289 s.

chgtol is the charge below which a capacitor's truncation error is judged against chgtol instead of its
own charge. It relaxes the step on the clock buffers, the chop clock and the switches' gates and keeps
it on the integrating capacitors. The chopper had raised the CPU of a loop run by 29 to 41%
(`doc/failures/chopper-cpu-rate.md`), and chgtol took that back. reltol = 1e-3 was tried on the chopped
circuit instead and refused, because swing's sampled OTA1 peak rose to 0.53 and 12 decisions broke the
quantizer equation. The power and powerdown decks run at the relaxed tolerances since the power-down
rails, which had made them the slowest decks still at the default ones.

The planted circuit faults rerun short benches. The Cs2 phase slip reruns the 40-cycle loop bench, and
the Cf2 unit size and Cg on its own side rerun the coefficients bench, at three corners each.

## Relaxed tolerances

A whole-circuit run spends about 480 time points a clock cycle, about 75% of them at the clock edges,
so the 2 ns step limit does not set its cost. Relaxed tolerances were tried on convert and swing before
the reliefs above. These were scratch runs outside the tree, each ngspice run on one thread, so its
wall time and CPU nearly agree. The reltol rows were run on the schematic before OTA1 was drawn, and
the trtol rows with OTA1 extracted.

| setting | run | time of one run | largest change against the tight run |
|---|---|---|---|
| reltol = 1e-4, trtol = 7 (the default) | | 545 to 550 s, 663 s with OTA1 extracted | |
| reltol = 3e-4 | convert, swing | 445 to 450 s | swing ota2_peak_ratio +8.1%, comp both_high_max_v -25% |
| reltol = 1e-3 | convert, swing | 260 to 290 s | swing ota1_peak_ratio +6.3%, waveform extremes up to 8% |
| trtol = 30 | swing, ss_cold | 471 s against 698 s | ota1_peak_ratio 0.3427 against 0.3502 (-2.2%) |
| trtol = 30 | convert, tt, mismatch sample 2 | | the time step collapsed at 45.4 us |
| trtol = 25 (kept for convert and swing) | convert, tt, mismatch sample 2 | 496 s against 663 s | same mean error and equation checks; x2 within 9.6 mV until a bit flipped at cycle 117 |

Mean errors and loop-equation misses moved under none of these settings. The reltol settings were not
adopted because they moved the swing and comparator figures.

`tools/deck.py` runs the convert, swing, loop and chopper decks at trtol = 25 and chgtol = 1e-13. It
runs a deck again at the defaults where the relaxed step collapses and prints tolerance_reruns. The
loop deck at trtol = 25 and chgtol = 1e-13 collapsed at 7.1 us at ss_cold, where trtol = 25 alone ran
through with no miss (x2_step_mean 0.047931), which is why it moved there
(`doc/failures/loop-chgtol-collapse.md`). In the CI run of 2026-12-24 the loop deck at ss_cold ran
again at the defaults (tolerance_reruns = 1), and no other run of the four decks did.

The wake, settling and resonator decks include the same options from `bench/relaxed.inc`, whose line
`tools/deck.py` also reads, with no rerun at the defaults. They ran through at all ten corners of
`bench/crossings.toml`.

## Shared runs

Before the store, the swing bench and the separate agreement bench had each run the swing deck at
every corner, with byte-for-byte the same waveforms, and the model and agreement benches had each
characterised the OTAs. From then until the commit "Benches share no results", one signoff run ran a
deck whose text, header and netlist were the same only once, through a store of shared runs in
`model/blocks.py`. The bench that asked second waited for the first and took its files, a collapse and
its rerun too. The CI runs of 9,231 s and 10,727 s, and the figures of the README's Results, were made
with the store.

We removed the store and its test, so that no bench reads another bench's results. The agreement bench
went with it. The swing bench now runs the swing deck, fits the corner's OTA gains itself from the gain
deck and replays its own run through the model for the row model_agreement. The model bench fits the
gains again in its own run.
