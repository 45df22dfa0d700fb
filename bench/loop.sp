Demwake loop: -0.375 FS DC input, loop equations over 40 cycles
.include cells/demwake.sp
.include bench/running.inc

* The loop equations hold each cycle to a band of 0.01 Vref plus 10% of its step, which a relaxed time step
* does not reach, so this deck runs at trtol = 25 as convert and swing do. Against the tight deck it gave no
* miss and x2_step_mean 0.052927 against 0.052929 at ss_cold, 0.050053 against 0.050057 at tt.
.options trtol=25

* Off the simple patterns of half scale and zero, so that x2 steps in most cycles.
vinp inp_s 0 0.40
vinn inn_s 0 0.70

.control
set num_threads=1
save p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2
tran 0.5n 8.6u 0 2n
set wr_singlescale
set wr_vecnames
wrdata loop.txt p1 rst dout inp_s inn_s vrefp_s vrefn_s xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.ch1 xdut.ch2
.endc
.end
