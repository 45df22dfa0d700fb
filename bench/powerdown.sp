Demwake powerdown: running at +0.5 FS, then en falls and the clocks and iref stop on the same edge
.include cells/demwake.sp
.include bench/sequencer.inc

.include bench/supplies.inc

.param inp_level=0.75 inn_level=0.35
.include bench/powerdown.inc
.end
