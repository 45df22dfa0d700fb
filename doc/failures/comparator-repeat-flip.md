# Comparator flips a repeated decision at ff_hot

Seen: with the NOR latch driven straight from the StrongARM outputs, a +1 mV decision repeated on the
next cycle came out wrong at ff_hot.

Cause: the latch's gates load the two StrongARM outputs unequally, depending on the state it holds,
which biases the next regeneration toward toggling.

Fix: two inverters per side between the StrongARM and the latch. The first switches high, so the
losing output, which rises about halfway before it falls back, doesn't pass.
