Demwake wake-up sequencer in Icarus through d_cosim

.param vdd=1.2 vddd=1.2
.csparam threshold={vddd/2}

* CLOCK
* p1 is gated to 0 on the same edge as en falls, so no clock edge follows the fall of en.
vp1 p1_free 0 PULSE(0 {vdd} 0 0.5n 0.5n 89.5n 195.3125n)
vrun run 0 PWL(0 1 10u 1 10.0005u 0)
bp1 p1_drive 0 v = v(p1_free) * v(run)
rp1 p1_drive p1 50

* RESET AND ENABLE
vrst_n rst_n_drive 0 {vddd}
rrst_n rst_n_drive rst_n 50
ven en_drive 0 PWL(0 0 1u 0 1.0005u {vddd} 10u {vddd} 10.0005u 0)
ren en_drive en 50

* SEQUENCER
* d_cosim holds its outputs at 0 for the operating point, so pd and rst are low there and
* rise within the first nanosecond of the transient.
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/demwake_seq.vvp"] delay=10p

aseq_in [p1 rst_n en] [clk_d rst_n_d en_d] seq_in
aseq [clk_d rst_n_d en_d] [pd_d rst_d valid_d] seq_logic
aseq_out [pd_d rst_d valid_d] [pd_drive rst_drive valid_drive] seq_out

* OUTPUT DRIVE AND LOAD
rpd pd_drive pd 2k
cpd pd 0 20f
rrst rst_drive rst 2k
crst rst 0 20f
rvalid valid_drive valid 2k
cvalid valid 0 10f

.control
set num_threads=1
save v(p1) v(en) v(pd) v(rst) v(valid)
tran 1n 12u

* WAKE
meas tran pd_release trig v(en) val=$&threshold rise=1 targ v(pd) val=$&threshold fall=1
meas tran rst_release trig v(en) val=$&threshold rise=1 targ v(rst) val=$&threshold fall=1
meas tran valid_rise trig v(en) val=$&threshold rise=1 targ v(valid) val=$&threshold rise=1
let pd_release_us = pd_release * 1e6
let rst_release_us = rst_release * 1e6
let valid_us = valid_rise * 1e6
echo "pd_release_us = $&pd_release_us"
echo "rst_release_us = $&rst_release_us"
echo "valid_us = $&valid_us"

* SLEEP WITH THE CLOCK STOPPED
meas tran pd_after_stop_v find v(pd) at=11u
meas tran rst_after_stop_v find v(rst) at=11u
meas tran valid_after_stop_v find v(valid) at=11u
.endc
.end
