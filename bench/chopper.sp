Demwake chopper: -0.375 FS DC input, OTA1's offset in the first integrator's steps over 40 cycles
.include cells/demwake.sp
.include bench/running.inc

* The same stimulus as the loop deck, run by tools/deck.py at the same tolerances, one decision longer, so
* that an even count of steps cancels the chopper's alternation.

vinp inp_s 0 0.40
vinn inn_s 0 0.70

.control
set num_threads=1
save p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2
tran 0.5n 8.8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata chopper.txt p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2
.endc
.end
