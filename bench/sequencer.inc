* SEQUENCER
* The RTL runs in Icarus. Its outputs drive the macro's pd and rst through a standard cell's output
* resistance. d_cosim holds them at 0 for the operating point, so the transient begins with pd rising.
vrst_n rst_n_s 0 {vddd}
rrst_n rst_n_s rst_n 50
ren en_s en 50
.model seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.5n t_fall=0.5n)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/demwake_seq.vvp"] delay=10p
aseq_in [p1 rst_n en] [clk_d rst_n_d en_d] seq_in
aseq [clk_d rst_n_d en_d] [pd_d rst_d valid_d] seq_logic
aseq_out [pd_d rst_d valid_d] [pd_drive rst_drive valid_drive] seq_out
rpd pd_drive pd 2k
rrst rst_drive rst 2k
rvalid valid_drive valid 2k
cvalid valid 0 10f
