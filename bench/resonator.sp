Resonator: x1's drift over 20 cycles with x2 held at +0.5 and -0.5 Vref and u equal to v

.param period=195.3125n
.param x2sign=1
.csparam period={period}

.include bench/supplies.inc

* BIAS CURRENT
iiref 0 iref 10u

* CLOCKS
vp1 p1_s 0 pulse({vdd} 0 90n 0.5n 0.5n 104.8125n {period})
rp1 p1_s p1 50
vp1d p1d_s 0 pulse({vdd} 0 92n 0.5n 0.5n 102.8125n {period})
rp1d p1d_s p1d 50
vp2 p2_s 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 89.5n {period})
rp2 p2_s p2 50
vp2d p2d_s 0 pulse(0 {vdd} 97.66n 0.5n 0.5n 91.5n {period})
rp2d p2d_s p2d 50

* CONTROL
vpd pd_s 0 0
rpd pd_s pd 50
vrst rst_s 0 pwl(0 {vdd} 778.25n {vdd} 778.75n 0)
rrst rst_s rst 50

* INPUT AND DECISION
* u is +1 and d stays high, so Cs1 carries no charge into OTA1 and only Cg moves x1.
vinp inp_s 0 0.95
vinn inn_s 0 0.15
rinp inp_s inp 1k
rinn inn_s inn 1k
vd d_s 0 {vdd}
vdb db_s 0 0
rd d_s d 1k
rdb db_s db 1k

* SECOND INTEGRATOR
* x2 comes from the bench in place of OTA2, and OTA2's inputs stay at vcmi, where its loop holds them.
vx2p x2p_s 0 {0.55 + x2sign*0.2}
vx2n x2n_s 0 {0.55 - x2sign*0.2}
rx2p x2p_s x2p 1k
rx2n x2n_s x2n 1k
rv2p vcmi v2p 1k
rv2n vcmi v2n 1k

* MACRO WITHOUT OTA2 AND ITS LATCH OUTPUTS
* The comparator loads the summer with its clock held high, in reset. Clocked, it decides by x2's sign,
* and its kickback reaches Cs1 through the summer and the input: a charge that follows v, which in the
* loop is part of the DAC step but here read as 30% of g at ff_hot.
xbias vdda 0 iref pd vbp1 vbp2 vbpc bias
xota1 vdda 0 v1n v1p x1p x1n vcm vbp1 vbpc iref ck1 ck1b ck2 ck2b pd cm1 cm1 rsta rstb ch1 ch1b ch2 ch2b ota1
xswnet vdda 0 inp inn x1p x1n x2p x2n v1p v1n v2p v2n sp sn vrefp vrefn vcm vcmi
+ p1 p1d p2 p2d d db rst rsta rstb ck1 ck1b ck2 ck2b ckc dout ch1 ch1b ch2 ch2b pd swnet
xcomp vdda 0 sp sn vdda dq dqb pd comp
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

* LATCH AND SUMMER START
* The summer nodes reach only capacitors and open switches in p1, so they start at vcmi, where p2 leaves them.
.ic v(dq)=0 v(dqb)={vdd} v(sp)=0.35 v(sn)=0.35

* Relaxed, g 4.004e-4 against 3.982e-4 at trtol = 7 alone at tt with the chopper.
.include bench/relaxed.inc

.control
set num_threads=1
save x1p x1n x2p x2n vrefp vrefn

* COUNTED CYCLES
* x1 is read 1 ns before the fall of p1, first in the cycle after the reset's release and then 20
* cycles later, so that 20 transfers of Cg lie between the two.
let cycles = 20
let first = 4*period + 89n
let final = first + cycles*period

* PRESET
* A failed meas keeps the old value, so every result starts far out of range and is checked before use.
foreach name drift_plus drift_minus x2_plus x2_minus vref
  let $name = 1e9
end

foreach side 1 -1
  if $side < 0
    alterparam x2sign=-1
    reset
  end
  tran 0.5n 4.9u 0 2n

  foreach name x1_first x1_final x2_mean vref_mean
    let $name = 1e9
  end
  let x1 = v(x1p) - v(x1n)
  let x2 = v(x2p) - v(x2n)
  let reference = v(vrefp) - v(vrefn)
  meas tran x1_first find x1 at=$&first
  meas tran x1_final find x1 at=$&final
  meas tran x2_mean avg x2 from=$&first to=$&final
  meas tran vref_mean avg reference from=$&first to=$&final
  let failed = 0
  foreach name x1_first x1_final x2_mean vref_mean
    let value = $name
    if abs(value) gt 1e6
      echo "error: meas $name failed with x2 of sign $side"
      let failed = failed + 1
    end
  end
  if failed gt 0
    quit 1
  end

  let vref = vref_mean
  if $side > 0
    let drift_plus = (x1_final - x1_first)/vref_mean
    let x2_plus = x2_mean/vref_mean
  else
    let drift_minus = (x1_final - x1_first)/vref_mean
    let x2_minus = x2_mean/vref_mean
  end
end

* FIGURES
* Half the difference of the two drifts leaves out what does not follow x2, such as OTA1's offset and the
* switches' charge injection. x1[n+1] = x1[n] - g*x2[n] then gives g.
let g = -(drift_plus - drift_minus)/(cycles*(x2_plus - x2_minus))
let offset_step = (drift_plus + drift_minus)/(2*cycles)
echo "g = $&g"
echo "drift_plus = $&drift_plus"
echo "drift_minus = $&drift_minus"
echo "x2_plus = $&x2_plus"
echo "x2_minus = $&x2_minus"
echo "offset_step = $&offset_step"
.endc

.end
