Demwake power: modulator running at +0.5 FS, average power from every bench source
.include cells/demwake.sp
.include bench/running.inc
* Relaxed time-step tolerances; checked once against the default ones (README, Run time).
.include bench/relaxed.inc

vinp inp_s 0 0.75
vinn inn_s 0 0.35

.control
set num_threads=1
tran 0.5n 13.3u 0 2n

* 64 whole cycles after the reset. The input sources are printed apart, because sampling returns charge to them.
let supply = -v(vdda)*i(vdda)
let refs = -v(vrefp_s)*i(vrefp) - v(vrefn_s)*i(vrefn) - v(vcm_s)*i(vcm) - v(vcmi_s)*i(vcmi) + v(iref)*10u
let clocks = -v(p1_s)*i(vp1) - v(p1d_s)*i(vp1d) - v(p2_s)*i(vp2) - v(p2d_s)*i(vp2d)
let inputs = -v(inp_s)*i(vinp) - v(inn_s)*i(vinn)
meas tran supply_avg avg supply from=0.78125u to=13.28125u
meas tran refs_avg avg refs from=0.78125u to=13.28125u
meas tran clocks_avg avg clocks from=0.78125u to=13.28125u
meas tran inputs_avg avg inputs from=0.78125u to=13.28125u
let total = supply_avg + refs_avg + clocks_avg
let supply_uw = supply_avg*1e6
let refs_uw = refs_avg*1e6
let clocks_uw = clocks_avg*1e6
let inputs_uw = inputs_avg*1e6
let total_uw = total*1e6
print supply_uw refs_uw clocks_uw inputs_uw total_uw
.endc
.end
