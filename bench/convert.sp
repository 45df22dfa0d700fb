Demwake convert: +0.5 FS DC input, bitstream mean over 256 cycles
.include cells/demwake.sp
.include bench/running.inc

vinp inp_s 0 0.75
vinn inn_s 0 0.35

* TOLERANCE
* trtol = 30 (ngspice's default is 7) takes about a third fewer time points. Against the tight run at
* ss_cold it gave the same mean error and loop-equation checks. Sampled x1 and x2 stayed within
* 0.11 mV and 2.3 mV of the tight run's until a decision near the threshold flipped at cycle 77, after
* which the trajectories parted (18 of the 256 bits differ).
.options trtol=30

.control
set num_threads=1
save p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n
tran 0.5n 50.8u 0 2n
set wr_singlescale
set wr_vecnames
wrdata convert.txt p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n
.endc
.end
