Demwake powerdown: running at -0.5 FS, then en falls and the clocks and iref stop on the same edge
.include cells/demwake.sp
.include bench/sequencer.inc

.include bench/supplies.inc

* The mirror image of the powerdown deck's input, so the macro enters power-down after the opposite
* decisions, d and the latches in the other state.
.param inp_level=0.35 inn_level=0.75
.include bench/powerdown.inc
.end
