Demwake wake with the clocks stopped: en and iref rise at 1 us, the clocks start at 3 us
.include cells/demwake.sp
.include bench/sequencer.inc

.include bench/supplies.inc

* ENABLE, BIAS CURRENT AND CLOCKS
ven en_s 0 pwl(0 0 1u 0 1.0005u {vddd})
iiref 0 iref pwl(0 10u 20n 10u 20.5n 0 1u 0 1.0005u 10u)
vp1 p1_s 0 pulse({vdd} 0 3.09u 0.5n 0.5n 104.8125n 195.3125n)
rp1 p1_s p1 50
vp1d p1d_s 0 pulse({vdd} 0 3.092u 0.5n 0.5n 102.8125n 195.3125n)
rp1d p1d_s p1d 50
vp2 p2_s 0 pulse(0 {vdd} 3.09766u 0.5n 0.5n 89.5n 195.3125n)
rp2 p2_s p2 50
vp2d p2d_s 0 pulse(0 {vdd} 3.09766u 0.5n 0.5n 91.5n 195.3125n)
rp2d p2d_s p2d 50

.csparam stop=13u
.include bench/wake.inc
.end
