Demwake convert: +0.5 FS DC input, bitstream mean over 256 cycles
.include cells/demwake.sp
.include bench/running.inc

vinp inp_s 0 0.75
vinn inn_s 0 0.35

.control
set num_threads=1
save p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2
tran 0.5n 50.8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata convert.txt p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2
.endc
.end
