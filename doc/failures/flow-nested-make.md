# Flow's Liberty query read through a nested make

Seen: `make flow` stopped with "no single Liberty file for the slow corner: make[1]: Leaving
directory ...", while `python3 flow/run.py` on its own passed (2026-12-23, on a new machine).

Cause: under an outer make, MAKEFLAGS and MAKELEVEL reach the flow's own make, which then prints
"Entering" and "Leaving directory" lines. `flow/run.py` reads the Liberty path from the last line of
`make print-SLOW_LIB_FILES`, and that line was make's.

Fix: `flow/run.py` runs the flow's make with `--no-print-directory` and without MAKEFLAGS, MFLAGS and
MAKELEVEL, so `make flow`, `make check` and signoff all give it the same environment.
