OTA1 settling: largest DAC step k1*(u - v), |u - v| = 2, x1 at the fall of p2 against a long p2

.param period=195.3125n
.param held=11
.param hold=1.5u
.param odd={held - 2*floor(held/2)}
.param start={(held - 1)*period}
.csparam period={period}
.csparam hold={hold}

.include bench/supplies.inc

* BIAS CURRENT
iiref 0 iref 10u

* CLOCKS
* Cycles before the held one run as in the whole-circuit benches. A step source in series then keeps p1
* and p1d low and p2 and p2d high from the held cycle on, so its p2 lasts for the hold time.
vp1 p1_a 0 pulse({vdd} 0 90n 0.5n 0.5n 104.8125n {period} {held - 1})
vp1h p1_s p1_a pwl(0 0 {start + 90n} 0 {start + 90.5n} {-vdd})
rp1 p1_s p1 50
vp1d p1d_a 0 pulse({vdd} 0 92n 0.5n 0.5n 102.8125n {period} {held - 1})
vp1dh p1d_s p1d_a pwl(0 0 {start + 92n} 0 {start + 92.5n} {-vdd})
rp1d p1d_s p1d 50
vp2 p2_a 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 89.5n {period} {held - 1})
vp2h p2_s p2_a pwl(0 0 {start + 97.66n} 0 {start + 98.16n} {vdd})
rp2 p2_s p2 50
vp2d p2d_a 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 91.5n {period} {held - 1})
vp2dh p2d_s p2d_a pwl(0 0 {start + 97.66n} 0 {start + 98.16n} {vdd})
rp2d p2d_s p2d 50

* CONTROL
vpd pd_s 0 0
rpd pd_s pd 50
vrst rst_s 0 pwl(0 {vdd} 778.25n {vdd} 778.75n 0)
rrst rst_s rst 50

* INPUT AND DECISIONS
* u is -1 and d low (v = -1) through the reset, so Ci1 takes no charge while its reset switches are weak.
* From cycle 5 on every cycle has v = -u, up to the held cycle with u = +1 and d low, where d's train ends.
* x1 therefore steps between 0 and +0.4 Vref when the held cycle is odd, and between -0.4 Vref and 0 when
* it is even. u changes early in p2, while Cs1 is on the reference, and d 1 ns after the fall of p1.
vinp inp_s 0 pulse(0.15 0.95 {100n + (4 - odd)*period} 0.5n 0.5n {period - 0.5n} {2*period} {(held - 6 + odd)/2 + 1})
vinn inn_s 0 pulse(0.95 0.15 {100n + (4 - odd)*period} 0.5n 0.5n {period - 0.5n} {2*period} {(held - 6 + odd)/2 + 1})
rinp inp_s inp 1k
rinn inn_s inn 1k
vd d_s 0 pulse(0 {vdd} {91n + (4 + odd)*period} 0.5n 0.5n {period - 0.5n} {2*period} {(held - 6 - odd)/2 + 1})
vdb db_s 0 pulse({vdd} 0 {91n + (4 + odd)*period} 0.5n 0.5n {period - 0.5n} {2*period} {(held - 6 - odd)/2 + 1})
rd d_s d 1k
rdb db_s db 1k

* MACRO WITHOUT ITS LATCH OUTPUTS
* As in the top level, with the comparator kept as the summer's load and its outputs left on their own nets.
xbias vdda 0 iref pd vbp1 vbp2 vbpc bias
xota1 vdda 0 v1n v1p x1p x1n vcm vbp1 vbpc iref ck1 ck1b ck2 ck2b pd cm1 cm1 rsta rstb ch1 ch1b ch2 ch2b ota1
xota2 vdda 0 v2n v2p x2p x2n vcm vbp2 vbpc iref ck1 ck1b ck2 ck2b pd cm2 cm2 rsta rstb ota2
xswnet vdda 0 inp inn x1p x1n x2p x2n v1p v1n v2p v2n sp sn vrefp vrefn vcm vcmi
+ p1 p1d p2 p2d d db rst rsta rstb ck1 ck1b ck2 ck2b ckc dout ch1 ch1b ch2 ch2b pd swnet
xcomp vdda 0 sp sn ckc dq dqb pd comp
cdout dout 0 20f

* WIRE LOADS
cw_x2p x2p 0 30f
cw_x2n x2n 0 30f
cw_v2p v2p 0 10f
cw_v2n v2n 0 10f
cw_sp sp 0 15f
cw_sn sn 0 15f
cw_d d 0 10f
cw_db db 0 10f
cw_dq dq 0 10f
cw_dqb dqb 0 10f
cw_ck1 ck1 0 50f
cw_ck2 ck2 0 50f
cw_ckc ckc 0 10f

* LATCH START
.ic v(dq)=0 v(dqb)={vdd}

* Relaxed, with the same residuals as trtol = 7 alone at tt with the chopper and OTA1's schematic.
.include bench/relaxed.inc

.control
set num_threads=1
save x1p x1n vcm

* PRESET
* A failed meas keeps the old value, so every result starts far out of range and is checked before use.
foreach name residual_away residual_toward step_away step_toward drift_away drift_toward
  let $name = 1e9
end
foreach name settle_10pct_away settle_10pct_toward settle_1e4_away settle_1e4_toward cm_away cm_toward
  let $name = 1e9
end

* STEPS
* The held cycle comes 6 cycles after the reset. OTA1's output common mode has then settled within 2 mV at
* ss_cold, since its CMFB preset is the gate voltage the loop settles to. Held 16 cycles after the reset, as
* before that preset, the residuals read 2.44e-5, 1.52e-5, 3.61e-5 and 5.31e-5 at tt, ss_cold, ff_hot and
* ff_hot at 1.08 V, against 2.36e-5, 1.55e-5, 3.46e-5 and 5.49e-5 from cycle 11.
foreach held 11 12
  if $held > 11
    alterparam held=$held
    reset
  end
  let start = ($held - 1)*period
  let p1_fall = start + 90.25n
  let p2_rise = start + 97.91n
  let p2_fall = start + 187.91n
  let late = p2_fall + hold/2
  let last = p2_fall + hold - 1n
  let tstop = p2_fall + hold
  tran 0.1n $&tstop 0 1n

  foreach name before at_fall at_late at_last band_10 band_4 cm_before
    let $name = 1e9
  end
  let x1 = v(x1p) - v(x1n)
  let cm = (v(x1p) + v(x1n))/2 - v(vcm)
  meas tran cm_before find cm at=$&p1_fall
  meas tran before find x1 at=$&p1_fall
  meas tran at_fall find x1 at=$&p2_fall
  meas tran at_late find x1 at=$&late
  meas tran at_last find x1 at=$&last

  * SETTLED LINE
  * With p2 held, OTA1's output common mode walks down at ff_hot, because its CMFB node floats in p2 and
  * leaks, and x1 drifts with it by the order of 1e-4 of the step per microsecond. The settled value is
  * therefore the straight line through the last half of the hold, taken back to the fall of p2. The hold
  * is long enough that the common mode has recovered from the DAC kick before that half begins.
  let slope = (at_last - at_late)/(last - late)
  let settled = at_last - slope*(last - p2_fall)
  let step = settled - before
  let distance = abs(x1 - settled - slope*(time - p2_fall))/abs(step)
  meas tran band_10 when distance=0.1 fall=LAST from=$&p2_rise to=$&late
  meas tran band_4 when distance=1e-4 fall=LAST from=$&p2_rise to=$&late
  let failed = 0
  foreach name before at_fall at_late at_last band_10 band_4 cm_before
    let value = $name
    if abs(value) gt 1e6
      echo "error: meas $name failed in cycle $held"
      let failed = failed + 1
    end
  end
  if failed gt 0
    quit 1
  end

  let residual = (at_fall - settled)/step
  let drift = (at_last - at_late)/step
  if $held = 11
    let residual_away = residual
    let step_away = step
    let drift_away = drift
    let settle_10pct_away = (band_10 - p2_rise)*1e9
    let settle_1e4_away = (band_4 - p2_rise)*1e9
    let cm_away = cm_before
  else
    let residual_toward = residual
    let step_toward = step
    let drift_toward = drift
    let settle_10pct_toward = (band_10 - p2_rise)*1e9
    let settle_1e4_toward = (band_4 - p2_rise)*1e9
    let cm_toward = cm_before
  end
end

* FIGURES
let residual = max(abs(residual_away), abs(residual_toward))
let step_v = min(abs(step_away), abs(step_toward))
let settle_10pct_ns = max(settle_10pct_away, settle_10pct_toward)
let settle_1e4_ns = max(settle_1e4_away, settle_1e4_toward)
let drift = max(abs(drift_away), abs(drift_toward))
let cm_mv = max(abs(cm_away), abs(cm_toward))*1e3
echo "residual = $&residual"
echo "residual_away = $&residual_away"
echo "residual_toward = $&residual_toward"
echo "step_v = $&step_v"
echo "step_away_v = $&step_away"
echo "step_toward_v = $&step_toward"
echo "settle_10pct_ns = $&settle_10pct_ns"
echo "settle_1e4_ns = $&settle_1e4_ns"
echo "drift = $&drift"
echo "cm_mv = $&cm_mv"
.endc

.end
