OTA1 open-loop DC gain, supply current and common-mode wake-up, CMFB clocked

.param tper = 195.3125n
.param dvin = 100u

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vcm vcm 0 0.55
iref vdd iref 10u
vpd pdsrc 0 PWL(0 {vdd} 350n {vdd} 350.5n 0)
rpd pdsrc pd 50

* BIAS
* The bias block is included here because the configuration of the drawn OTA1 lists OTA1 alone.
.include cells/bias.sp
xbias vdd 0 iref pd vbp1 vbp2 vbpc bias

* CLOCKS
* p1 starts high, so that every switched-capacitor node of the CMFB has a path at the operating point.
vp1 p1src 0 PULSE({vdd} 0 90n 0.5n 0.5n 104.8125n {tper})
vp2 p2src 0 PULSE(0 {vdd} 97.66n 0.5n 0.5n 89.5n {tper})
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

* INPUT STEPS
* The differential input is 0 until cycle 20, +dvin until cycle 50 and -dvin until cycle 80, around vcmi.
vinp inpsrc 0 PWL(0 0.35 3906n 0.35 3907n {0.35+dvin/2} 9765n {0.35+dvin/2} 9766n {0.35-dvin/2})
vinn innsrc 0 PWL(0 0.35 3906n 0.35 3907n {0.35-dvin/2} 9765n {0.35-dvin/2} 9766n {0.35+dvin/2})
rinp inpsrc inp 1k
rinn innsrc inn 1k

* OTA1
* Only the wire load is placed. The next stage's sampling capacitors would act as a switched-capacitor
* resistor in an open-loop sweep, which the integrator itself never sees.
xota vdda 0 inp inn outp outn vcm vbp1 vbpc iref p1 p1b p2 p2b pd cm cm 0 vdda vdda 0 0 vdda ota1
cwp outp 0 50f
cwn outn 0 50f

.control
set num_threads=1
* Deck parameters are not visible here, so tper and dvin are repeated.
let tper = 195.3125e-9
let dvin = 100e-6
save outp outn vdda#branch
* The step is held to 2 ns, as in the whole-circuit decks, not to the 0.2 ns print step. Checked once against
* 0.2 ns: gain within 0.002 dB and the same wake-up cycles and current at tt, ss_cold and ff_hot, in 38 s
* of CPU alone against about 107 s of wall time in the last CI run.
tran 0.2n 15635n 0 2n
let vod = v(outp) - v(outn)
let voc = 0.5*(v(outp) + v(outn))

* GAIN AT THE END OF P2
meas tran vod_p find vod at=9757n
meas tran vod_pe find vod at=9561n
meas tran vod_m find vod at=15616n
meas tran vod_me find vod at=15421n
let gain = (vod_p - vod_m)/(2*dvin)
let gain_db = 20*log10(abs(gain))
let gain_drift_db = gain_db - 20*log10(abs((vod_pe - vod_me)/(2*dvin)))
echo "gain_db = $&gain_db"
echo "gain_drift_db = $&gain_drift_db"

* COMMON MODE
meas tran out_cm_v find voc at=3800n
echo "out_cm_v = $&out_cm_v"

* SUPPLY CURRENT
meas tran idd_run avg vdda#branch from=3320n to=3906n
let idd_ua = -1e6*idd_run
echo "idd_ua = $&idd_ua"

* COMMON-MODE WAKE-UP
* pd falls at 350 ns, in cycle 1. The output common mode is sampled at each fall of p1 and compared with its
* value in cycle 19. The figure is the number of cycles after the release until it stays within 10 mV.
let last = 0
let k = 2
while k < 20
  let tk = k*tper + 89e-9
  meas tran cm_k find voc at=$&tk
  if abs(cm_k - out_cm_v) > 0.01
    let last = k - 1
  end
  let k = k + 1
end
let cm_settle_cycles = last + 1
echo "cm_settle_cycles = $&cm_settle_cycles"
.endc

.end
