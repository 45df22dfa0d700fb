# Convert at ff_hot collapsed in a comparator decision

On the power-down rails the relaxed convert deck (trtol = 25, chgtol = 1e-13) at ff_hot collapsed
("Timestep too small", trouble at vrefp) at 19.231 us, 0.4 ns into a fall of p1, where the comparator
decides; other runs of the same deck with other options or circuit changes collapsed at other falls of
p1 (2.63, 6.14, 10.64, 17.47 and 45.60 us). ngspice names the first unsolved node, and vrefp is the
first node that no source fixes, so the node names no device. The run then started again at trtol = 25
alone, about 880 s of wall time in a CI run after the 190 s lost.

Found, in runs outside CI of the same deck to 20 to 22 us: the collapse at 19.231 us stayed with
method = gear (already set for every deck), with rshunt = 1 Tohm (it moved to 17.47 us) and with
xmu = 0.4; it went away with chgtol = 5e-14 or 2e-14, with the comparator's header shorted, and with
3 pF instead of 1 pF on the comparator's supply vddc, which droops from 1.324 to 1.239 V at each
decision with 1 pF. Each of the last two changes the trajectory, so neither shows a cause.

Fix: a first fallback at trtol = 25 and chgtol = 5e-14, which ran the whole deck in 591 s with the
same figures as trtol = 25 alone (`tools/deck.py`). The droop is recorded in the README's open items;
the decoupling was not enlarged.
