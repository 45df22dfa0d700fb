Demwake loop: -0.375 FS DC input, loop equations over 40 cycles
.include cells/demwake.sp
.include bench/running.inc

* tools/deck.py runs it at relaxed tolerances, each checked once against the tighter deck. trtol = 25 gave
* no miss and x2_step_mean 0.052927 against 0.052929 at ss_cold. chgtol = 1e-13 with the chopper gave no
* miss and 0.052341 against 0.052357 at tt, in 65 s of CPU against 114 s.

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
