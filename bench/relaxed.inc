* Relaxed time-step tolerances of the whole-circuit decks, each deck checked once against the tighter run
* (README, Run time). tools/deck.py adds this line to the decks that it runs.
.options trtol=25 chgtol=1e-13
