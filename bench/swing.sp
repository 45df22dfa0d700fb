Demwake swing: -3 dBFS 20 kHz tone, one period, OTA outputs sampled at the fall of p1
.include cells/demwake.sp
.include bench/running.inc

* 0.2832 V per side is -3 dBFS of the 0.8 V differential reference; one period spans the 256 counted cycles.
vinp inp_s 0 sin(0.55 0.2832 20k 778.75n)
vinn inn_s 0 sin(0.55 -0.2832 20k 778.75n)

.control
set num_threads=1
save p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.v1p xdut.v1n xdut.ch1 xdut.ch2
tran 0.5n 50.8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata swing.txt p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.v1p xdut.v1n xdut.ch1 xdut.ch2
.endc
.end
