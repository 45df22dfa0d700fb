* ENABLE, CLOCKS AND BIAS CURRENT UNTIL 25 CYCLES
* Each clock ends its 25th cycle at 4.8828 us, where en falls and iref stops. p1 and p1d then stay
* high, as they start for the operating point.
ven en_s 0 pwl(0 {vddd} 4.8828u {vddd} 4.8833u 0)
iiref 0 iref pwl(0 10u 4.8828u 10u 4.8833u 0)
vp1 p1_s 0 pulse({vdd} 0 90n 0.5n 0.5n 104.8125n 195.3125n 25)
rp1 p1_s p1 50
vp1d p1d_s 0 pulse({vdd} 0 92n 0.5n 0.5n 102.8125n 195.3125n 25)
rp1d p1d_s p1d 50
vp2 p2_s 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 89.5n 195.3125n 25)
rp2 p2_s p2 50
vp2d p2d_s 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 91.5n 195.3125n 25)
rp2d p2d_s p2d 50

* MACRO
vinp inp_s 0 {inp_level}
rinp inp_s inp 1k
vinn inn_s 0 {inn_level}
rinn inn_s inn 1k
xdut vdda 0 inp inn vrefp vrefn vcm vcmi iref p1 p1d p2 p2d pd rst dout demwake
cdout dout 0 20f

* Relaxed time-step tolerances, as the wake decks have; checked once against the default ones (README,
* Run time).
.include bench/relaxed.inc

* The operating point has pd and rst low from d_cosim, so the CMFB nodes there have no DC path and
* it failed at tt. 1 Tohm from every node gives them one, at about 1 pA each.
.options rshunt=1e12

* MACRO START
* The same holds for the integrators' and the summer's plates, which reach only capacitors and open
* switches. They start where the integrator reset holds them, at vcmi and vcm.
.ic v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.v1p)=0.35 v(xdut.v1n)=0.35 v(xdut.v2p)=0.35 v(xdut.v2n)=0.35
.ic v(xdut.x1p)=0.55 v(xdut.x1n)=0.55 v(xdut.x2p)=0.55 v(xdut.x2n)=0.55

.control
set num_threads=1
save i(vdda) iref pd rst valid vdda dout xdut.d xdut.ch1 xdut.ch2
tran 0.5n 9u 0 2n
let idda = -i(vdda)
meas tran idda_run avg idda from=3.9u to=4.8u
meas tran idda_off avg idda from=8u to=9u
meas tran viref find v(iref) at=9u
meas tran pd_off_v find v(pd) at=9u
meas tran valid_off_v find v(valid) at=9u
meas tran d_last_v find v(xdut.d) at=4.87u
meas tran dout_off_v find v(dout) at=9u
let idda_run_ua = idda_run*1e6
let idda_ua = idda_off*1e6
let chop_both = 0.5*(v(xdut.ch1) + v(xdut.ch2) - abs(v(xdut.ch1) - v(xdut.ch2)))/v(vdda)
meas tran chop_both_high_ratio max chop_both from=0 to=9u
print idda_run_ua idda_ua viref pd_off_v valid_off_v d_last_v dout_off_v chop_both_high_ratio
.endc
