* trim_sequencer, routed netlist with the kit's cell models, in Icarus through d_cosim

.subckt trim_sequencer_cosim clk rst_n comp drive_in rrl_en seq_trim_done seq_int_rst seq_rip_rst
+ seq_fast seq_strobe seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5 seq_trim_limit

* pin bridges
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1e-9 t_fall=1e-9)

abridge_in [clk rst_n comp drive_in rrl_en] [d_clk d_rst_n d_comp d_drive_in d_rrl_en] seq_in

* The .vvp is built under build/gates, and signoff replaces $ROOT with the project root.
.model seq_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/gates/trim_sequencer_cosim.vvp"]
asequencer [d_clk d_rst_n d_comp d_drive_in d_rrl_en] [d_trim_done d_int_rst d_rip_rst d_fast d_strobe
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_trim_limit] seq_gates

abridge_out [d_trim_done d_int_rst d_rip_rst d_fast d_strobe d_code0 d_code1 d_code2 d_code3 d_code4
+ d_code5 d_trim_limit] [seq_trim_done seq_int_rst seq_rip_rst seq_fast seq_strobe seq_code0 seq_code1
+ seq_code2 seq_code3 seq_code4 seq_code5 seq_trim_limit] seq_out

.ends
