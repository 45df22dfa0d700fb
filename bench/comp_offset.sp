Comparator offset: differential input at which the decision flips, by bisection from either latch state

.param vcmi=0.35
.param vin=0
.param dstart=0
.param range=50m
.csparam vhalf={vdd/2}
.csparam range={range}

* SUPPLIES
vsupply vdd 0 {vdd}
vbuffer vddb 0 {vdd}

* CLOCK BUFFER
* p1 starts high, so the operating point finds the StrongARM in reset and the latch holding.
vp1 p1src 0 pwl(0 {vdd} 90n {vdd} 90.5n 0)
rp1 p1src p1 50
xbufan p1b p1 0 0 sg13_lv_nmos w=1u l=0.13u
xbufap p1b p1 vddb vddb sg13_lv_pmos w=2u l=0.13u
xbufbn clk p1b 0 0 sg13_lv_nmos w=1u l=0.13u
xbufbp clk p1b vddb vddb sg13_lv_pmos w=2u l=0.13u

* INPUT
vinp inpsrc 0 {vcmi + vin/2}
vinn innsrc 0 {vcmi - vin/2}
rinp inpsrc inp 10k
rinn innsrc inn 10k
cinp inp 0 1.3p    ; summer bottom plates
cinn inn 0 1.3p

* COMPARATOR
xcomp vdd 0 inp inn clk d db 0 comp

* DAC GATING LOAD
cd d 0 10f
cdb db 0 10f

* LATCH START
* The operating point leaves the NOR latch metastable, so it is set to the previous decision.
.ic v(d)={dstart} v(db)={vdd - dstart}

.control
set num_threads=1
save v(d)

* PRESET
foreach name flip_low flip_high
  let $name = 1e9
end

* BISECTION
* Each trial is one decision from reset, read 30 ns after the fall of p1. The search runs from d low and
* again from d high, because the latch loads the StrongARM's outputs by the state that it holds.
foreach start 0 1
  let low = -range
  let high = range
  let ends = 0
  let trial = 0
  while trial lt 16
    if trial eq 0
      let vin = low
    else
      if trial eq 1
        let vin = high
      else
        let vin = (low + high)/2
      end
    end
    let dstart = $start*vhalf*2
    alterparam vin=$&vin
    alterparam dstart=$&dstart
    reset
    * The step is held to 100 ps, not to the 20 ps print step. Checked once against 20 ps on the five
    * mismatch samples at tt: the same offsets within 6 uV, in 16 s a sample against about 105 s in the
    * last CI run.
    tran 20p 120n 0 100p
    let decision = v(d)[length(v(d)) - 1]
    if trial eq 0
      if decision lt vhalf
        let ends = ends + 1
      end
    else
      if trial eq 1
        if decision gt vhalf
          let ends = ends + 1
        end
      else
        if decision gt vhalf
          let high = vin
        else
          let low = vin
        end
      end
    end
    let trial = trial + 1
  end
  if ends lt 2
    echo "error: no flip between -range and +range with d starting at $start"
    quit 1
  end
  if $start eq 0
    let flip_low = (low + high)/2
  else
    let flip_high = (low + high)/2
  end
end

* CHECK
foreach name flip_low flip_high
  let value = $name
  if abs(value) gt 1e6
    echo "error: search $name did not finish"
    quit 1
  end
end

* FIGURES
let offset_mv = (flip_low + flip_high)/2*1e3
let offset_abs_mv = abs(offset_mv)
let offset_from_low_mv = flip_low*1e3
let offset_from_high_mv = flip_high*1e3
let hysteresis_mv = (flip_high - flip_low)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "offset_from_low_mv = $&offset_from_low_mv"
echo "offset_from_high_mv = $&offset_from_high_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc

.end
