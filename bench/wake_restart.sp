Demwake wake restart: en falls for two cycles in the middle of the reset and rises again
.include cells/demwake.sp
.include bench/sequencer.inc

.include bench/supplies.inc

* ENABLE, CLOCKS AND BIAS CURRENT
* As in the wake deck, with en low again from 2.6 to 3.0 us, after pd has fallen and while rst holds the
* integrators. The clocks and iref keep running.
ven en_s 0 pwl(0 0 1u 0 1.0005u {vddd} 2.6u {vddd} 2.6005u 0 3u 0 3.0005u {vddd})
iiref 0 iref pwl(0 10u 20n 10u 20.5n 0 1u 0 1.0005u 10u)
vp1 p1_s 0 pulse({vdd} 0 1.09u 0.5n 0.5n 104.8125n 195.3125n)
rp1 p1_s p1 50
vp1d p1d_s 0 pulse({vdd} 0 1.092u 0.5n 0.5n 102.8125n 195.3125n)
rp1d p1d_s p1d 50
vp2 p2_s 0 pulse(0 {vdd} 1.09766u 0.5n 0.5n 89.5n 195.3125n)
rp2 p2_s p2 50
vp2d p2d_s 0 pulse(0 {vdd} 1.09766u 0.5n 0.5n 91.5n 195.3125n)
rp2d p2d_s p2d 50

.csparam stop=13u
.include bench/wake.inc
.end
