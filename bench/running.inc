.include bench/supplies.inc

* BIAS CURRENT
iiref 0 iref 10u

* CLOCKS
* p1 and p1d start high, because with every switch of the CMFB open the operating point has floating
* nodes and fails at ss_cold.
vp1 p1_s 0 pulse({vdd} 0 90n 0.5n 0.5n 104.8125n 195.3125n)
rp1 p1_s p1 50
vp1d p1d_s 0 pulse({vdd} 0 92n 0.5n 0.5n 102.8125n 195.3125n)
rp1d p1d_s p1d 50
vp2 p2_s 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 89.5n 195.3125n)
rp2 p2_s p2 50
vp2d p2d_s 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 91.5n 195.3125n)
rp2d p2d_s p2d 50

* CONTROL
* rst falls in the gap before the fifth p1, so the first counted decision sees the reset integrators.
vpd pd_s 0 0
rpd pd_s pd 50
vrst rst_s 0 pwl(0 {vdd} 778.25n {vdd} 778.75n 0)
rrst rst_s rst 50

* SUMMER START
* The summer nodes start at vcmi, where each p2 leaves them. In p1 they reach only capacitors, the
* comparator's gates and an open switch, so without this the operating point rests on picoamps of leakage.
.ic v(xdut.sp)=0.35 v(xdut.sn)=0.35

* MACRO
rinp inp_s inp 1k
rinn inn_s inn 1k
xdut vdda 0 inp inn vrefp vrefn vcm vcmi iref p1 p1d p2 p2d pd rst dout demwake
cdout dout 0 20f
