# Wake bench voided at ss_cold by the Verilog bridge

Seen: the wake bench at ss_cold stopped with "Error: time reversal (1.390896e-06->1.390894733e-06)
in Icarus Shim VPI!", so the run gave no figure.

Cause: after an event reached Icarus, ngspice rejected a time step and went back by 1.3 ps. The
bridge reports an error when the step back exceeds one Icarus tick, which was 1 ps.

Fix: the sequencer's time precision is 1 ns, far below anything that matters at 5.12 MHz, so such
steps back are absorbed.
