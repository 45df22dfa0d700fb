Demwake switches: worst on-resistance times capacitance of each switch over the voltages it passes

* Sizes as in the switch network. Each switch closes a loop with a 1 mV source at a node swept
* across the range, so the loop current gives its resistance there.
vdd vdd 0 {vdd}
vsweep a 0 0

* CS1 INPUT, U OVER FULL SCALE
vs1i a s1i_x 1m
xs1in s1i_x vdd a 0 sg13_lv_nmos w=40u l=0.13u ng=5
xs1ip s1i_x 0 a vdd sg13_lv_pmos w=40u l=0.13u ng=5

* CS1 TO VCMI
vs1g a s1g_x 1m
xs1gn s1g_x vdd a 0 sg13_lv_nmos w=13u l=0.13u

* CS1 TO THE VIRTUAL GROUND
vs1v a s1v_x 1m
xs1vn s1v_x vdd a 0 sg13_lv_nmos w=13u l=0.13u

* CS1 TO VREFP
vs1h a s1h_x 1m
xs1hp s1h_x 0 a vdd sg13_lv_pmos w=13u l=0.13u

* CS1 TO VREFN
vs1l a s1l_x 1m
xs1ln s1l_x vdd a 0 sg13_lv_nmos w=6.5u l=0.13u

* CS2 FROM X1
vs2i a s2i_x 1m
xs2in s2i_x vdd a 0 sg13_lv_nmos w=5u l=0.13u
xs2ip s2i_x 0 a vdd sg13_lv_pmos w=5u l=0.13u

* CS2 TO VCMI AND TO THE VIRTUAL GROUND
vs2g a s2g_x 1m
xs2gn s2g_x vdd a 0 sg13_lv_nmos w=2u l=0.13u

* CS2 TO VCM
vs2c a s2c_x 1m
xs2cn s2c_x vdd a 0 sg13_lv_nmos w=5u l=0.13u
xs2cp s2c_x 0 a vdd sg13_lv_pmos w=5u l=0.13u

* CF0 FROM U
vf0i a f0i_x 1m
xf0in f0i_x vdd a 0 sg13_lv_nmos w=2u l=0.13u
xf0ip f0i_x 0 a vdd sg13_lv_pmos w=2u l=0.13u

* CF0 TO VCM
vf0c a f0c_x 1m
xf0cn f0c_x vdd a 0 sg13_lv_nmos w=2u l=0.13u
xf0cp f0c_x 0 a vdd sg13_lv_pmos w=2u l=0.13u

* CF1 AND CF2 FROM X1 AND X2
vf1i a f1i_x 1m
xf1in f1i_x vdd a 0 sg13_lv_nmos w=8u l=0.13u
xf1ip f1i_x 0 a vdd sg13_lv_pmos w=8u l=0.13u

* CF1 AND CF2 TO VCM
vf1c a f1c_x 1m
xf1cn f1c_x vdd a 0 sg13_lv_nmos w=8u l=0.13u
xf1cp f1c_x 0 a vdd sg13_lv_pmos w=8u l=0.13u

* SUMMER NODE TO VCMI
vsr a sr_x 1m
xsrn sr_x vdd a 0 sg13_lv_nmos w=4u l=0.13u

.control
set num_threads=1
dc vsweep 0.1 1.0 0.005
let r_s1i = 1m/abs(i(vs1i))
meas dc r_s1i_max max r_s1i from=0.15 to=0.95
let s1i_rc_ns = r_s1i_max*1.9e-12*1e9
let r_s1g = 1m/abs(i(vs1g))
meas dc r_s1g_max max r_s1g from=0.34 to=0.36
let s1g_rc_ns = r_s1g_max*1.9e-12*1e9
let r_s1v = 1m/abs(i(vs1v))
meas dc r_s1v_max max r_s1v from=0.34 to=0.36
let s1v_rc_ns = r_s1v_max*1.9e-12*1e9
let r_s1h = 1m/abs(i(vs1h))
meas dc r_s1h_max max r_s1h from=0.94 to=0.96
let s1h_rc_ns = r_s1h_max*1.9e-12*1e9
let r_s1l = 1m/abs(i(vs1l))
meas dc r_s1l_max max r_s1l from=0.14 to=0.16
let s1l_rc_ns = r_s1l_max*1.9e-12*1e9
let r_s2i = 1m/abs(i(vs2i))
meas dc r_s2i_max max r_s2i from=0.35 to=0.75
let s2i_rc_ns = r_s2i_max*2.5e-13*1e9
let r_s2g = 1m/abs(i(vs2g))
meas dc r_s2g_max max r_s2g from=0.34 to=0.36
let s2g_rc_ns = r_s2g_max*2.5e-13*1e9
let r_s2c = 1m/abs(i(vs2c))
meas dc r_s2c_max max r_s2c from=0.54 to=0.56
let s2c_rc_ns = r_s2c_max*2.5e-13*1e9
let r_f0i = 1m/abs(i(vf0i))
meas dc r_f0i_max max r_f0i from=0.15 to=0.95
let f0i_rc_ns = r_f0i_max*6e-14*1e9
let r_f0c = 1m/abs(i(vf0c))
meas dc r_f0c_max max r_f0c from=0.54 to=0.56
let f0c_rc_ns = r_f0c_max*6e-14*1e9
let r_f1i = 1m/abs(i(vf1i))
meas dc r_f1i_max max r_f1i from=0.35 to=0.75
let f1i_rc_ns = r_f1i_max*6e-13*1e9
let r_f1c = 1m/abs(i(vf1c))
meas dc r_f1c_max max r_f1c from=0.54 to=0.56
let f1c_rc_ns = r_f1c_max*6e-13*1e9
let r_sr = 1m/abs(i(vsr))
meas dc r_sr_max max r_sr from=0.34 to=0.36
let sr_rc_ns = r_sr_max*1.26e-12*1e9
print s1i_rc_ns s1g_rc_ns s1v_rc_ns s1h_rc_ns s1l_rc_ns s2i_rc_ns s2g_rc_ns s2c_rc_ns f0i_rc_ns f0c_rc_ns f1i_rc_ns f1c_rc_ns sr_rc_ns
.endc
.end
