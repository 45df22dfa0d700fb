* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcm vcm 0 0.55
vcmi vcmi 0 0.35
vrefp vrefp 0 0.95
vrefn vrefn 0 0.15
vpd pd 0 0
iref vdd iref 10u
xbias vdd 0 iref pd vbp1 vbp2 vbpc bias

* DC PATHS
* As in the stability bench, nodes that only switches and capacitors reach get their operating point
* through 1 GH, open at every frequency analysed, and each common-mode loop settles where the
* switched-capacitor CMFB puts it.
.options rshunt=1e12

* OTA1 INTEGRATING
* The integrating phase of the stability bench: Cs1 on the reference through its switches, Ci1 across,
* OTA2's sampling switches and the summer as p2 leaves them. Its output noise is what the fall of p2 freezes.
xo1i vdd 0 g1ip g1in x1ip x1in vcm vbp1 vbpc iref 0 vdd vdd 0 0 cmfb1i cmctl1i 0 vdd vdd 0 0 vdd ota1
vd1ip g1ip w1ip dc 0 ac 1
vd1in g1in w1in 0
vc1i cmctl1i cmfb1i 0
bdc1ip m1ip 0 v = v(vcmi) + 0.5*(v(x1in)-v(x1ip))
ldc1ip m1ip w1ip 1G
bdc1in m1in 0 v = v(vcmi) + 0.5*(v(x1ip)-v(x1in))
ldc1in m1in w1in 1G
bcm1i q1i 0 v = v(vbp1) + 0.5*(v(x1ip)+v(x1in)) - v(vcm)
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

* OTA2 INTEGRATING, FOR NOISE
xo2i vdd 0 g2ip g2in x2ip x2in vcm vbp2 vbpc iref 0 vdd vdd 0 0 cmfb2i cmctl2i 0 vdd ota2
vd2ip g2ip w2ip dc 0 ac 1
vd2in g2in w2in 0
vc2i cmctl2i cmfb2i 0
bdc2ip m2ip 0 v = v(vcmi) + 0.5*(v(x2in)-v(x2ip))
ldc2ip m2ip w2ip 1G
bdc2in m2in 0 v = v(vcmi) + 0.5*(v(x2ip)-v(x2in))
ldc2in m2in w2in 1G
bcm2i q2i 0 v = v(vbp2) + 0.5*(v(x2ip)+v(x2in)) - v(vcm)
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

* OTA INPUT NOISE, HELD
* Copies whose feedback nodes are held by 1 uF, as in the stability bench, give each OTA's own input
* noise. On Ci alone the gate-current noise would be read through 1/(2*pi*f*Ci), whereas the sampled
* integrator takes it through T/Cs.
xo1n vdd 0 g1np g1nn x1np x1nn vcm vbp1 vbpc iref vdd 0 0 vdd 0 cmfb1n cmfb1n 0 vdd vdd 0 0 vdd ota1
vd1np g1np w1np dc 0 ac 1
bdc1np m1np 0 v = v(vcmi) + 0.5*(v(x1nn)-v(x1np))
ldc1np m1np w1np 1G
bdc1nn m1nn 0 v = v(vcmi) + 0.5*(v(x1np)-v(x1nn))
ldc1nn m1nn g1nn 1G
bcm1n q1n 0 v = v(vbp1) + 0.5*(v(x1np)+v(x1nn)) - v(vcm)
lcm1n q1n cmfb1n 1G
cb1np w1np 0 1u
cb1nn g1nn 0 1u
cw1np x1np 0 50f
cw1nn x1nn 0 50f
xo2n vdd 0 g2np g2nn x2np x2nn vcm vbp2 vbpc iref vdd 0 0 vdd 0 cmfb2n cmfb2n 0 vdd ota2
vd2np g2np w2np dc 0 ac 1
bdc2np m2np 0 v = v(vcmi) + 0.5*(v(x2nn)-v(x2np))
ldc2np m2np w2np 1G
bdc2nn m2nn 0 v = v(vcmi) + 0.5*(v(x2np)-v(x2nn))
ldc2nn m2nn g2nn 1G
bcm2n q2n 0 v = v(vbp2) + 0.5*(v(x2np)+v(x2nn)) - v(vcm)
lcm2n q2n cmfb2n 1G
cb2np w2np 0 1u
cb2nn g2nn 0 1u
cw2np x2np 0 30f
cw2nn x2nn 0 30f
