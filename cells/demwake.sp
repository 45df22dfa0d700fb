.subckt demwake vdda vssa inp inn vrefp vrefn vcm vcmi iref p1 p1d p2 p2d pd rst dout

* BIAS
xbias vdda vssa iref pd vbp1 vbp2 vbpc bias

* INTEGRATORS
* Ci runs from outp to the OTA's inverting input, so v1p feeds its inn port. The CMFB node and
* the output sources' gate are one net here.
xota1 vdda vssa v1n v1p x1p x1n vcm vbp1 vbpc iref ck1 ck1b ck2 ck2b pd cm1 cm1 rsta rstb ch1 ch1b ch2 ch2b ota1
xota2 vdda vssa v2n v2p x2p x2n vcm vbp2 vbpc iref ck1 ck1b ck2 ck2b pd cm2 cm2 rsta rstb ota2

* SWITCHES, CAPACITORS AND CLOCKS
xswnet vdda vssa inp inn x1p x1n x2p x2n v1p v1n v2p v2n sp sn vrefp vrefn vcm vcmi
+ p1 p1d p2 p2d d db rst rsta rstb ck1 ck1b ck2 ck2b ckc dout ch1 ch1b ch2 ch2b pd swnet

* QUANTIZER
xcomp vdda vssa sp sn ckc d db pd comp

* WIRE LOADS
* Estimates until the core is drawn: routing plus the Metal5 plate of each MIM stack to substrate. x1 and
* OTA1's inputs have none, because the extracted OTA1 carries its own wiring on them.
cw_x2p x2p vssa 30f
cw_x2n x2n vssa 30f
cw_v2p v2p vssa 10f
cw_v2n v2n vssa 10f
cw_sp sp vssa 15f
cw_sn sn vssa 15f
cw_d d vssa 10f
cw_db db vssa 10f
cw_ck1 ck1 vssa 50f
cw_ck2 ck2 vssa 50f
cw_ckc ckc vssa 10f

.ends demwake
