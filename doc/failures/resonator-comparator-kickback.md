# Resonator bench reads the comparator's kickback as g

Seen: the first resonator bench, with the comparator clocked as in the macro, read g = 4.32e-4 at tt,
4.02e-4 at ss_cold and 5.23e-4 at ff_hot, against 4.0 to 4.04e-4 from the capacitors. ff_hot was
outside the row's 25%. A run at reltol = 1e-6 read 5.22e-4, so it was not the simulator's tolerance.

Cause: with Cg shrunk to nothing the bench still read g = 1.49e-4 at ff_hot. With u = +1 and x2 at
+-0.5 Vref the summer's sum is 1 +- 5, so the comparator decides by x2's sign. Its kickback reaches
the input through Cf0 while Cs1 is still sampling, so Cs1 carries a charge that follows the decision.
In the loop this charge follows v and is part of the DAC step, a gain error of about 4e-4 on the
reference. In this bench it follows x2 and reads as g.

Fix: the bench holds the comparator's clock high, in reset, so that it stays the summer's load but
makes no decision. Without Cg the bench then read 6.5e-7, and with Cg 3.99e-4 at ff_hot, against
4.04e-4 from the capacitors. Scratch runs at ff_hot on copies of the bench's run folder.
