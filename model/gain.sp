* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.55
vcmi vcmi 0 0.35
iref vdd iref 10u
vpd pdsrc 0 pwl(0 {vdd} 350n {vdd} 350.5n 0)
rpd pdsrc pd 50
xbias vdd 0 iref pd vbp1 vbp2 vbpc bias

* CLOCKS
* As in the OTA1 DC bench, p1 starts high so that every node of the CMFB has a path at the operating point.
vp1 p1src 0 pulse({vdd} 0 90n 0.5n 0.5n 104.8125n 195.3125n)
vp2 p2src 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 89.5n 195.3125n)
rp1 p1src p1in 50
rp2 p2src p2in 50
xp1an p1b p1in 0 0 sg13_lv_nmos w=2u l=0.13u
xp1ap p1b p1in vdd vdd sg13_lv_pmos w=4u l=0.13u
xp1bn p1 p1b 0 0 sg13_lv_nmos w=4u l=0.13u
xp1bp p1 p1b vdd vdd sg13_lv_pmos w=8u l=0.13u
xp2an p2b p2in 0 0 sg13_lv_nmos w=2u l=0.13u
xp2ap p2b p2in vdd vdd sg13_lv_pmos w=4u l=0.13u
xp2bn p2 p2b 0 0 sg13_lv_nmos w=4u l=0.13u
xp2bp p2 p2b vdd vdd sg13_lv_pmos w=8u l=0.13u

* CMFB PRESET
* rst holds each CMFB node at its bias for the first 8 cycles, as the sequencer does before the loop starts.
vrst rstsrc 0 pwl(0 {vdd} 1562n {vdd} 1562.5n 0)
vrstb rstbsrc 0 pwl(0 0 1562n 0 1562.5n {vdd})
rrst rstsrc rst 50
rrstb rstbsrc rstb 50

* INPUT RAMPS
* Each differential input sits at its negative end until cycle 40, while the output common mode settles,
* and ramps to its positive end by cycle 100.
* A lag of the output behind a steady ramp reads as an input offset, which the fit takes up.
vd1 d1 0 pwl(0 -2m 7812.5n -2m 19531.25n 2m)
vd2 d2 0 pwl(0 -4m 7812.5n -4m 19531.25n 4m)
bs1p s1p 0 v = v(vcmi) + 0.5*v(d1)
bs1n s1n 0 v = v(vcmi) - 0.5*v(d1)
bs2p s2p 0 v = v(vcmi) + 0.5*v(d2)
bs2n s2n 0 v = v(vcmi) - 0.5*v(d2)
rs1p s1p g1p 1k
rs1n s1n g1n 1k
rs2p s2p g2p 1k
rs2n s2n g2n 1k

* OTAS, CMFB CLOCKED
* Only the wire load is placed, because the next stage's sampling capacitors would act as a
* switched-capacitor resistor that the integrator never sees. The CMFB's own switched capacitors load
* the outputs as they do in the loop.
xo1 vdd 0 g1p g1n y1p y1n vcm vbp1 vbpc iref p1 p1b p2 p2b pd cm1 cm1 rst rstb vdd 0 0 vdd ota1
xo2 vdd 0 g2p g2n y2p y2n vcm vbp2 vbpc iref p1 p1b p2 p2b pd cm2 cm2 rst rstb ota2
cw1p y1p 0 50f
cw1n y1n 0 50f
cw2p y2p 0 30f
cw2n y2n 0 30f
