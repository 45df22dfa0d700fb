OTA1 and OTA2 loop gains in both clock phases, differential and common mode, with OTA1 input noise

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.55
vcmi vcmi 0 0.35
vrefp vrefp 0 0.95
vrefn vrefn 0 0.15
vpd pd 0 0
irefh vdd irefh 10u
irefi vdd irefi 10u

* BIAS
xbiash vdd 0 irefh pd vbp1h vbp2h vbpch bias
xbiasi vdd 0 irefi pd vbp1i vbp2i vbpci bias

* DC PATHS
* Nodes that only switches and capacitors reach get their operating point through 1 GH, which is open at
* every frequency analysed. The inputs settle at vcmi with unity differential feedback, and cmfb settles where
* the switched-capacitor loop puts it, at vbp plus the output common-mode error. rshunt holds the plates
* that float in one phase, such as those of OTA1's holding capacitor in p2.
.options rshunt=1e12

* LOOP PROBES
* Each OTA is placed twice, with the gates of its switches and of the load switches tied to the rails for
* p1 (holding) or p2 (integrating). Each loop is opened by Tian's method, a series voltage source with a
* current source into its forward side, one AC run each. The differential probes sit between the input pins
* and the feedback network and are driven in antiphase. The common-mode probe sits between cmctl and cmfb.

* OTA1 HOLDING (P1)
xo1h vdd 0 g1hp g1hn x1hp x1hn vcm vbp1h vbpch irefh vdd 0 0 vdd 0 cmfb1h cmctl1h 0 vdd vdd 0 0 vdd ota1
vd1hp g1hp w1hp dc 0 ac 0
vd1hn g1hn w1hn dc 0 ac 0 180
id1hp 0 g1hp dc 0 ac 0
id1hn 0 g1hn dc 0 ac 0 180
vc1h cmctl1h cmfb1h dc 0 ac 0
ic1h 0 cmctl1h dc 0 ac 0
bdc1hp m1hp 0 v = v(vcmi) + 0.5*(v(x1hn)-v(x1hp))
ldc1hp m1hp w1hp 1G
bdc1hn m1hn 0 v = v(vcmi) + 0.5*(v(x1hp)-v(x1hn))
ldc1hn m1hn w1hn 1G
bcm1h q1h 0 v = v(vbp1h) + 0.5*(v(x1hp)+v(x1hn)) - v(vcm)
lcm1h q1h cmfb1h 1G
xci1hp w1hp x1hn cap_cmim {{ci1}}
xci1hn w1hn x1hp cap_cmim {{ci1}}
xv1hp w1hp 0 vcmi 0 sg13_lv_nmos {{xs1vp}}
xr1hp w1hp 0 vcmi 0 sg13_lv_nmos {{xr1vp}}
xv1hn w1hn 0 vcmi 0 sg13_lv_nmos {{xs1vn}}
xr1hn w1hn 0 vcmi 0 sg13_lv_nmos {{xr1vn}}
xs2hpn x1hp vdd a2hp 0 sg13_lv_nmos {{xs2ipn}}
xs2hpp x1hp 0 a2hp vdd sg13_lv_pmos {{xs2ipp}}
xc2hp a2hp b2hp cap_cmim {{cs2}}
xg2hp b2hp vdd vcmi 0 sg13_lv_nmos {{xs2gp}}
xs2hnn x1hn vdd a2hn 0 sg13_lv_nmos {{xs2inn}}
xs2hnp x1hn 0 a2hn vdd sg13_lv_pmos {{xs2inp}}
xc2hn a2hn b2hn cap_cmim {{cs2}}
xg2hn b2hn vdd vcmi 0 sg13_lv_nmos {{xs2gn}}
xf1hpn x1hp vdd f1hp 0 sg13_lv_nmos {{xf1ipn}}
xf1hpp x1hp 0 f1hp vdd sg13_lv_pmos {{xf1ipp}}
xcf1hp f1hp s1hp cap_cmim {{cf1}}
xcs1hp s1hp vcmi cap_cmim {{cf2}}
xcr1hp s1hp vcmi cap_cmim {{cf0}}
ls1hp s1hp vcmi 1G
xf1hnn x1hn vdd f1hn 0 sg13_lv_nmos {{xf1inn}}
xf1hnp x1hn 0 f1hn vdd sg13_lv_pmos {{xf1inp}}
xcf1hn f1hn s1hn cap_cmim {{cf1}}
xcs1hn s1hn vcmi cap_cmim {{cf2}}
xcr1hn s1hn vcmi cap_cmim {{cf0}}
ls1hn s1hn vcmi 1G
xx1hpn x1hp 0 vcm 0 sg13_lv_nmos {{xr1xpn}}
xx1hpp x1hp vdd vcm vdd sg13_lv_pmos {{xr1xpp}}
xx1hnn x1hn 0 vcm 0 sg13_lv_nmos {{xr1xnn}}
xx1hnp x1hn vdd vcm vdd sg13_lv_pmos {{xr1xnp}}
cw1hp x1hp 0 50f
cw1hn x1hn 0 50f

* OTA1 INTEGRATING (P2)
xo1i vdd 0 g1ip g1in x1ip x1in vcm vbp1i vbpci irefi 0 vdd vdd 0 0 cmfb1i cmctl1i 0 vdd vdd 0 0 vdd ota1
vd1ip g1ip w1ip dc 0 ac 0
vd1in g1in w1in dc 0 ac 0 180
id1ip 0 g1ip dc 0 ac 0
id1in 0 g1in dc 0 ac 0 180
vc1i cmctl1i cmfb1i dc 0 ac 0
ic1i 0 cmctl1i dc 0 ac 0
bdc1ip m1ip 0 v = v(vcmi) + 0.5*(v(x1in)-v(x1ip))
ldc1ip m1ip w1ip 1G
bdc1in m1in 0 v = v(vcmi) + 0.5*(v(x1ip)-v(x1in))
ldc1in m1in w1in 1G
bcm1i q1i 0 v = v(vbp1i) + 0.5*(v(x1ip)+v(x1in)) - v(vcm)
lcm1i q1i cmfb1i 1G
xci1ip w1ip x1in cap_cmim {{ci1}}
xci1in w1in x1ip cap_cmim {{ci1}}
xr1ip w1ip 0 vcmi 0 sg13_lv_nmos {{xr1vp}}
xr1in w1in 0 vcmi 0 sg13_lv_nmos {{xr1vn}}
xv1ip w1ip vdd b1ip 0 sg13_lv_nmos {{xs1vp}}
xcs1ip b1ip a1ip cap_cmim {{cs1}}
xhi1ip a1ip 0 vrefp vdd sg13_lv_pmos {{xs1hp}}
xv1in w1in vdd b1in 0 sg13_lv_nmos {{xs1vn}}
xcs1in b1in a1in cap_cmim {{cs1}}
xlo1in a1in vdd vrefn 0 sg13_lv_nmos {{xs1ln}}
xs2ipn x1ip 0 vcm 0 sg13_lv_nmos {{xs2ipn}}
xs2ipp x1ip vdd vcm vdd sg13_lv_pmos {{xs2ipp}}
xs2inn x1in 0 vcm 0 sg13_lv_nmos {{xs2inn}}
xs2inp x1in vdd vcm vdd sg13_lv_pmos {{xs2inp}}
xf1ipn x1ip 0 vcm 0 sg13_lv_nmos {{xf1ipn}}
xf1ipp x1ip vdd vcm vdd sg13_lv_pmos {{xf1ipp}}
xf1inn x1in 0 vcm 0 sg13_lv_nmos {{xf1inn}}
xf1inp x1in vdd vcm vdd sg13_lv_pmos {{xf1inp}}
xx1ipn x1ip 0 vcm 0 sg13_lv_nmos {{xr1xpn}}
xx1ipp x1ip vdd vcm vdd sg13_lv_pmos {{xr1xpp}}
xx1inn x1in 0 vcm 0 sg13_lv_nmos {{xr1xnn}}
xx1inp x1in vdd vcm vdd sg13_lv_pmos {{xr1xnp}}
cw1ip x1ip 0 50f
cw1in x1in 0 50f

* OTA2 HOLDING (P1)
xo2h vdd 0 g2hp g2hn x2hp x2hn vcm vbp2h vbpch irefh vdd 0 0 vdd 0 cmfb2h cmctl2h 0 vdd ota2
vd2hp g2hp w2hp dc 0 ac 0
vd2hn g2hn w2hn dc 0 ac 0 180
id2hp 0 g2hp dc 0 ac 0
id2hn 0 g2hn dc 0 ac 0 180
vc2h cmctl2h cmfb2h dc 0 ac 0
ic2h 0 cmctl2h dc 0 ac 0
bdc2hp m2hp 0 v = v(vcmi) + 0.5*(v(x2hn)-v(x2hp))
ldc2hp m2hp w2hp 1G
bdc2hn m2hn 0 v = v(vcmi) + 0.5*(v(x2hp)-v(x2hn))
ldc2hn m2hn w2hn 1G
bcm2h q2h 0 v = v(vbp2h) + 0.5*(v(x2hp)+v(x2hn)) - v(vcm)
lcm2h q2h cmfb2h 1G
xci2hp w2hp x2hn cap_cmim {{ci2}}
xci2hn w2hn x2hp cap_cmim {{ci2}}
xv2hp w2hp 0 vcmi 0 sg13_lv_nmos {{xs2vp}}
xr2hp w2hp 0 vcmi 0 sg13_lv_nmos {{xr2vp}}
xv2hn w2hn 0 vcmi 0 sg13_lv_nmos {{xs2vn}}
xr2hn w2hn 0 vcmi 0 sg13_lv_nmos {{xr2vn}}
xf2hpn x2hp vdd f2hp 0 sg13_lv_nmos {{xf2ipn}}
xf2hpp x2hp 0 f2hp vdd sg13_lv_pmos {{xf2ipp}}
xcf2hp f2hp s2hp cap_cmim {{cf2}}
xcs2hp s2hp vcmi cap_cmim {{cf1}}
xcr2hp s2hp vcmi cap_cmim {{cf0}}
ls2hp s2hp vcmi 1G
xf2hnn x2hn vdd f2hn 0 sg13_lv_nmos {{xf2inn}}
xf2hnp x2hn 0 f2hn vdd sg13_lv_pmos {{xf2inp}}
xcf2hn f2hn s2hn cap_cmim {{cf2}}
xcs2hn s2hn vcmi cap_cmim {{cf1}}
xcr2hn s2hn vcmi cap_cmim {{cf0}}
ls2hn s2hn vcmi 1G
xx2hpn x2hp 0 vcm 0 sg13_lv_nmos {{xr2xpn}}
xx2hpp x2hp vdd vcm vdd sg13_lv_pmos {{xr2xpp}}
xx2hnn x2hn 0 vcm 0 sg13_lv_nmos {{xr2xnn}}
xx2hnp x2hn vdd vcm vdd sg13_lv_pmos {{xr2xnp}}
cw2hp x2hp 0 50f
cw2hn x2hn 0 50f

* OTA2 INTEGRATING (P2)
xo2i vdd 0 g2ip g2in x2ip x2in vcm vbp2i vbpci irefi 0 vdd vdd 0 0 cmfb2i cmctl2i 0 vdd ota2
vd2ip g2ip w2ip dc 0 ac 0
vd2in g2in w2in dc 0 ac 0 180
id2ip 0 g2ip dc 0 ac 0
id2in 0 g2in dc 0 ac 0 180
vc2i cmctl2i cmfb2i dc 0 ac 0
ic2i 0 cmctl2i dc 0 ac 0
bdc2ip m2ip 0 v = v(vcmi) + 0.5*(v(x2in)-v(x2ip))
ldc2ip m2ip w2ip 1G
bdc2in m2in 0 v = v(vcmi) + 0.5*(v(x2ip)-v(x2in))
ldc2in m2in w2in 1G
bcm2i q2i 0 v = v(vbp2i) + 0.5*(v(x2ip)+v(x2in)) - v(vcm)
lcm2i q2i cmfb2i 1G
xci2ip w2ip x2in cap_cmim {{ci2}}
xci2in w2in x2ip cap_cmim {{ci2}}
xr2ip w2ip 0 vcmi 0 sg13_lv_nmos {{xr2vp}}
xr2in w2in 0 vcmi 0 sg13_lv_nmos {{xr2vn}}
xv2ip w2ip vdd b2ip 0 sg13_lv_nmos {{xs2vp}}
xcs2ip b2ip a2ip cap_cmim {{cs2}}
xa2ipn a2ip vdd vcm 0 sg13_lv_nmos {{xs2cpn}}
xa2ipp a2ip 0 vcm vdd sg13_lv_pmos {{xs2cpp}}
xv2in w2in vdd b2in 0 sg13_lv_nmos {{xs2vn}}
xcs2in b2in a2in cap_cmim {{cs2}}
xa2inn a2in vdd vcm 0 sg13_lv_nmos {{xs2cnn}}
xa2inp a2in 0 vcm vdd sg13_lv_pmos {{xs2cnp}}
xf2ipn x2ip 0 vcm 0 sg13_lv_nmos {{xf2ipn}}
xf2ipp x2ip vdd vcm vdd sg13_lv_pmos {{xf2ipp}}
xf2inn x2in 0 vcm 0 sg13_lv_nmos {{xf2inn}}
xf2inp x2in vdd vcm vdd sg13_lv_pmos {{xf2inp}}
xx2ipn x2ip 0 vcm 0 sg13_lv_nmos {{xr2xpn}}
xx2ipp x2ip vdd vcm vdd sg13_lv_pmos {{xr2xpp}}
xx2inn x2in 0 vcm 0 sg13_lv_nmos {{xr2xnn}}
xx2inp x2in vdd vcm vdd sg13_lv_pmos {{xr2xnp}}
cw2ip x2ip 0 50f
cw2in x2in 0 50f

* OTA1 NOISE
* A copy of the holding OTA1 whose feedback nodes are held by 1 uF, so that its gates see a low impedance.
* On Ci alone the gate-current noise would be read through 1/(2*pi*f*Ci), far above the T/Cs1 through
* which the sampled integrator takes it.
xo1n vdd 0 g1np g1nn x1np x1nn vcm vbp1h vbpch irefh vdd 0 0 vdd 0 cmfb1n cmfb1n 0 vdd vdd 0 0 vdd ota1
vd1np g1np w1np dc 0 ac 0
bdc1np m1np 0 v = v(vcmi) + 0.5*(v(x1nn)-v(x1np))
ldc1np m1np w1np 1G
bdc1nn m1nn 0 v = v(vcmi) + 0.5*(v(x1np)-v(x1nn))
ldc1nn m1nn g1nn 1G
bcm1n q1n 0 v = v(vbp1h) + 0.5*(v(x1np)+v(x1nn)) - v(vcm)
lcm1n q1n cmfb1n 1G
cb1np w1np 0 1u
cb1nn g1nn 0 1u
cw1np x1np 0 50f
cw1nn x1nn 0 50f

.control
set num_threads=1

* DIFFERENTIAL, VOLTAGE THEN CURRENT
alter @vd1hp[acmag]=1
alter @vd1hn[acmag]=1
alter @vd1ip[acmag]=1
alter @vd1in[acmag]=1
alter @vd2hp[acmag]=1
alter @vd2hn[acmag]=1
alter @vd2ip[acmag]=1
alter @vd2in[acmag]=1
ac dec 40 1e4 1e10
alter @vd1hp[acmag]=0
alter @vd1hn[acmag]=0
alter @vd1ip[acmag]=0
alter @vd1in[acmag]=0
alter @vd2hp[acmag]=0
alter @vd2hn[acmag]=0
alter @vd2ip[acmag]=0
alter @vd2in[acmag]=0
alter @id1hp[acmag]=1
alter @id1hn[acmag]=1
alter @id1ip[acmag]=1
alter @id1in[acmag]=1
alter @id2hp[acmag]=1
alter @id2hn[acmag]=1
alter @id2ip[acmag]=1
alter @id2in[acmag]=1
ac dec 40 1e4 1e10
alter @id1hp[acmag]=0
alter @id1hn[acmag]=0
alter @id1ip[acmag]=0
alter @id1in[acmag]=0
alter @id2hp[acmag]=0
alter @id2hn[acmag]=0
alter @id2ip[acmag]=0
alter @id2in[acmag]=0

* COMMON MODE, VOLTAGE THEN CURRENT
alter @vc1h[acmag]=1
alter @vc1i[acmag]=1
alter @vc2h[acmag]=1
alter @vc2i[acmag]=1
ac dec 40 1e4 1e10
alter @vc1h[acmag]=0
alter @vc1i[acmag]=0
alter @vc2h[acmag]=0
alter @vc2i[acmag]=0
alter @ic1h[acmag]=1
alter @ic1i[acmag]=1
alter @ic2h[acmag]=1
alter @ic2i[acmag]=1
ac dec 40 1e4 1e10

* LOOP GAINS
let t1h = -1/(1-1/(2*(ac1.i(vd1hp)*ac2.v(g1hp)-ac1.v(g1hp)*ac2.i(vd1hp))+ac1.v(g1hp)+ac2.i(vd1hp)))
let t1i = -1/(1-1/(2*(ac1.i(vd1ip)*ac2.v(g1ip)-ac1.v(g1ip)*ac2.i(vd1ip))+ac1.v(g1ip)+ac2.i(vd1ip)))
let t2h = -1/(1-1/(2*(ac1.i(vd2hp)*ac2.v(g2hp)-ac1.v(g2hp)*ac2.i(vd2hp))+ac1.v(g2hp)+ac2.i(vd2hp)))
let t2i = -1/(1-1/(2*(ac1.i(vd2ip)*ac2.v(g2ip)-ac1.v(g2ip)*ac2.i(vd2ip))+ac1.v(g2ip)+ac2.i(vd2ip)))
let c1h = -1/(1-1/(2*(ac3.i(vc1h)*ac4.v(cmctl1h)-ac3.v(cmctl1h)*ac4.i(vc1h))+ac3.v(cmctl1h)+ac4.i(vc1h)))
let c1i = -1/(1-1/(2*(ac3.i(vc1i)*ac4.v(cmctl1i)-ac3.v(cmctl1i)*ac4.i(vc1i))+ac3.v(cmctl1i)+ac4.i(vc1i)))
let c2h = -1/(1-1/(2*(ac3.i(vc2h)*ac4.v(cmctl2h)-ac3.v(cmctl2h)*ac4.i(vc2h))+ac3.v(cmctl2h)+ac4.i(vc2h)))
let c2i = -1/(1-1/(2*(ac3.i(vc2i)*ac4.v(cmctl2i)-ac3.v(cmctl2i)*ac4.i(vc2i))+ac3.v(cmctl2i)+ac4.i(vc2i)))
let m1h = db(t1h)
let m1i = db(t1i)
let m2h = db(t2h)
let m2i = db(t2i)
let n1h = db(c1h)
let n1i = db(c1i)
let n2h = db(c2h)
let n2i = db(c2i)
let p1h = 180 + cph(t1h)*180/pi
let p1i = 180 + cph(t1i)*180/pi
let p2h = 180 + cph(t2h)*180/pi
let p2i = 180 + cph(t2i)*180/pi
let q1h = 180 + cph(c1h)*180/pi
let q1i = 180 + cph(c1i)*180/pi
let q2h = 180 + cph(c2h)*180/pi
let q2i = 180 + cph(c2i)*180/pi
meas ac f1h when m1h=0 fall=1
meas ac f1i when m1i=0 fall=1
meas ac f2h when m2h=0 fall=1
meas ac f2i when m2i=0 fall=1
meas ac g1h when n1h=0 fall=1
meas ac g1i when n1i=0 fall=1
meas ac g2h when n2h=0 fall=1
meas ac g2i when n2i=0 fall=1
meas ac ota1_pm_p1_deg find p1h when m1h=0 fall=1
meas ac ota1_pm_p2_deg find p1i when m1i=0 fall=1
meas ac ota2_pm_p1_deg find p2h when m2h=0 fall=1
meas ac ota2_pm_p2_deg find p2i when m2i=0 fall=1
meas ac ota1_cm_pm_p1_deg find q1h when n1h=0 fall=1
meas ac ota1_cm_pm_p2_deg find q1i when n1i=0 fall=1
meas ac ota2_cm_pm_p1_deg find q2h when n2h=0 fall=1
meas ac ota2_cm_pm_p2_deg find q2i when n2i=0 fall=1
meas ac ota1_loop_gain_p1_db find m1h at=1e4
meas ac ota2_loop_gain_p1_db find m2h at=1e4

* FIGURES
let ota1_pm_deg = 0.5*(ota1_pm_p1_deg + ota1_pm_p2_deg - abs(ota1_pm_p1_deg - ota1_pm_p2_deg))
let ota2_pm_deg = 0.5*(ota2_pm_p1_deg + ota2_pm_p2_deg - abs(ota2_pm_p1_deg - ota2_pm_p2_deg))
let ota1_cm_pm_deg = 0.5*(ota1_cm_pm_p1_deg + ota1_cm_pm_p2_deg - abs(ota1_cm_pm_p1_deg - ota1_cm_pm_p2_deg))
let ota2_cm_pm_deg = 0.5*(ota2_cm_pm_p1_deg + ota2_cm_pm_p2_deg - abs(ota2_cm_pm_p1_deg - ota2_cm_pm_p2_deg))
let ota1_ugf_p1_mhz = f1h/1e6
let ota1_ugf_p2_mhz = f1i/1e6
let ota2_ugf_p1_mhz = f2h/1e6
let ota2_ugf_p2_mhz = f2i/1e6
let ota1_cm_ugf_p1_mhz = g1h/1e6
let ota1_cm_ugf_p2_mhz = g1i/1e6
let ota2_cm_ugf_p1_mhz = g2h/1e6
let ota2_cm_ugf_p2_mhz = g2i/1e6
echo "ota1_pm_deg = $&ota1_pm_deg"
echo "ota1_pm_p1_deg = $&ota1_pm_p1_deg"
echo "ota1_pm_p2_deg = $&ota1_pm_p2_deg"
echo "ota1_ugf_p1_mhz = $&ota1_ugf_p1_mhz"
echo "ota1_ugf_p2_mhz = $&ota1_ugf_p2_mhz"
echo "ota2_pm_deg = $&ota2_pm_deg"
echo "ota2_pm_p1_deg = $&ota2_pm_p1_deg"
echo "ota2_pm_p2_deg = $&ota2_pm_p2_deg"
echo "ota2_ugf_p1_mhz = $&ota2_ugf_p1_mhz"
echo "ota2_ugf_p2_mhz = $&ota2_ugf_p2_mhz"
echo "ota1_cm_pm_deg = $&ota1_cm_pm_deg"
echo "ota1_cm_pm_p1_deg = $&ota1_cm_pm_p1_deg"
echo "ota1_cm_pm_p2_deg = $&ota1_cm_pm_p2_deg"
echo "ota1_cm_ugf_p1_mhz = $&ota1_cm_ugf_p1_mhz"
echo "ota1_cm_ugf_p2_mhz = $&ota1_cm_ugf_p2_mhz"
echo "ota2_cm_pm_deg = $&ota2_cm_pm_deg"
echo "ota2_cm_pm_p1_deg = $&ota2_cm_pm_p1_deg"
echo "ota2_cm_pm_p2_deg = $&ota2_cm_pm_p2_deg"
echo "ota2_cm_ugf_p1_mhz = $&ota2_cm_ugf_p1_mhz"
echo "ota2_cm_ugf_p2_mhz = $&ota2_cm_ugf_p2_mhz"
echo "ota1_loop_gain_p1_db = $&ota1_loop_gain_p1_db"
echo "ota2_loop_gain_p1_db = $&ota2_loop_gain_p1_db"

* OTA1 INPUT NOISE, 20 HZ TO PAST FS
* At 20 points a decade from 20 Hz the last point below 6 MHz is 5.64 MHz, past fs.
* tools/noise.py integrates it over the band, unchopped and as the chopper translates it.
alter @ic1h[acmag]=0
alter @ic1i[acmag]=0
alter @ic2h[acmag]=0
alter @ic2i[acmag]=0
alter @vd1np[acmag]=1
noise v(x1np,x1nn) vd1np dec 20 20 6e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata ota1_noise.txt inoise_spectrum
.endc

.end
