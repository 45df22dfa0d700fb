Comparator and SR latch, decisions on +1, -1, +1 and +1 mV

.param period=195.3125n
.param vcmi=0.35
.param half=0.5m
.csparam vhalf={vdd/2}
.csparam vlevel={vdd}
.csparam period={period}

* SUPPLIES
vsupply vdd 0 {vdd}
vbuffer vddb 0 {vdd}

* CLOCK BUFFER
vp1 p1src 0 PULSE(0 {vdd} 0 0.5n 0.5n 89.5n {period})
rp1 p1src p1 50
xbufan p1b p1 0 0 sg13_lv_nmos w=1u l=0.13u
xbufap p1b p1 vddb vddb sg13_lv_pmos w=2u l=0.13u
xbufbn clk p1b 0 0 sg13_lv_nmos w=1u l=0.13u
xbufbp clk p1b vddb vddb sg13_lv_pmos w=2u l=0.13u

* INPUT
* Steps 20 ns into the reset, so the 13 ns input time constant settles before clk falls.
vinp inpsrc 0 PWL(0 {vcmi+half}
+ {period+20n} {vcmi+half} {period+21n} {vcmi-half}
+ {2*period+20n} {vcmi-half} {2*period+21n} {vcmi+half})
vinn innsrc 0 PWL(0 {vcmi-half}
+ {period+20n} {vcmi-half} {period+21n} {vcmi+half}
+ {2*period+20n} {vcmi+half} {2*period+21n} {vcmi-half})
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
* The operating point leaves the NOR latch metastable with d and db both near vdd/2,
* so it is started with d low.
.ic v(d)=0 v(db)={vdd}

.control
set num_threads=1
save v(clk) v(d) v(db) i(vsupply)
tran 20p 781.25n

* PRESET
* A failed meas keeps the old value, so every result starts far out of range and is
* checked before use.
foreach name fall_minus fall_plus fall_repeat rise_db rise_d low_max high_min repeat_min supply_avg
  let $name = 1e9
end

* CLOCK FALLS
meas tran fall_minus when v(clk)=$&vhalf fall=2
meas tran fall_plus when v(clk)=$&vhalf fall=3
meas tran fall_repeat when v(clk)=$&vhalf fall=4

* DECISIONS
meas tran rise_db when v(db)=$&vhalf rise=1 td=$&fall_minus
meas tran rise_d when v(d)=$&vhalf rise=1 td=$&fall_plus

* HOLD
let low_from = fall_minus + 5n
let high_from = fall_plus + 5n
meas tran low_max max v(d) from=$&low_from to=$&fall_plus
meas tran high_min min v(d) from=$&high_from to=$&fall_repeat
meas tran repeat_min min v(d) from=$&high_from to=781.25n
let both = (v(d) + v(db) - abs(v(d) - v(db)))/2

* SUPPLY
meas tran supply_avg avg i(vsupply) from=$&period to=781.25n

* CHECK
let failed = 0
foreach name fall_minus fall_plus fall_repeat rise_db rise_d low_max high_min repeat_min supply_avg
  let value = $name
  if value gt 1e6
    echo "error: meas $name failed"
    let failed = failed + 1
  end
end
if failed gt 0
  quit 1
end

* FIGURES
let decision_minus_ns = (rise_db - fall_minus)*1e9
let decision_plus_ns = (rise_d - fall_plus)*1e9
let decision_ns = (decision_minus_ns + decision_plus_ns + abs(decision_minus_ns - decision_plus_ns))/2
let both_high_max_v = vecmax(both)
let supply_uw = -supply_avg*vlevel*1e6
echo "decision_ns = $&decision_ns"
echo "decision_plus_ns = $&decision_plus_ns"
echo "decision_minus_ns = $&decision_minus_ns"
echo "d_high_min_v = $&high_min"
echo "d_low_max_v = $&low_max"
echo "d_repeat_min_v = $&repeat_min"
echo "both_high_max_v = $&both_high_max_v"
echo "supply_uw = $&supply_uw"
.endc

.end
