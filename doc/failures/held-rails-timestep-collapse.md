# Relaxed runs collapsed at ff_hot with the held rails

In the first CI run with the power-down rails, the convert, swing and loop decks and the agreement's
swing run at ff_hot each stopped at trtol = 25 and chgtol = 1e-13 with "Timestep too small" (trouble
reported at vrefp, at 2.6 us in the loop deck and 10.6 and 46 us in the others) and ran again at
ngspice's defaults. That took about 2,700 s more CPU, and the whole `make check` 13,646 s against the
12,000 s budget. Every row still passed.

In scratch copies of the loop deck at ff_hot, the collapse went away with every held-high gate moved
from vssf to vss, and with 1 pF from vssf to vss; a stronger pdb driver and moving the DAC gating's
NMOS stacks alone did not change it. With the 1 pF alone the convert deck still collapsed, at 6.1 and
later at 45.6 us, so the events are sensitive to the trajectory rather than tied to one edge.

Fix:

- The gates whose edges open switches (rsta's fall, the ch1 phase and ch1b, ch2b), and the
  comparator's clock, whose fall starts each decision, run from vdd and vss again, so that only
  closing edges use the held rails, as the switch network's comments say.
- vssf has 1 pF of MIM to vss, as vddh has 1.9 pF.
- `tools/deck.py` runs a collapsed deck again at trtol = 25 alone, which was checked against the
  defaults on convert, and only then at the defaults. A fallback at trtol = 25 and chgtol = 5e-14
  later came first (`convert-ff-hot-decision-collapse.md`).
