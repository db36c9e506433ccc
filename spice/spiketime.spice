* spiketime activation unit
.subckt spiketime vdda vssa vddd vssd clk rst_n load_en load_data vin
+ vref_trim vref_bottom vref_top
+ trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0
+ trim_offset3 trim_offset2 trim_offset1 trim_offset0 vout out_valid
+ vlogic=1.8

* sequencer in d_cosim, model sequencer_model given by the testbench
.model seq_in adc_bridge(in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vlogic} t_rise=100p t_fall=100p)
aseq_in [clk rst_n load_en load_data] [d_clk d_rst_n d_load_en d_load_data] seq_in
aseq [d_clk d_rst_n d_load_en d_load_data]
+ [d_ramp_reset d_phi_sample d_phi_zero d_phi_ramp d_track d_arm d_out_valid
+ d_code4 d_code3 d_code2 d_code1 d_code0] sequencer_model
aseq_out [d_ramp_reset d_phi_sample d_phi_zero d_phi_ramp d_track d_arm d_out_valid
+ d_code4 d_code3 d_code2 d_code1 d_code0]
+ [q_ramp_reset q_phi_sample q_phi_zero q_phi_ramp q_track q_arm q_out_valid
+ q_code4 q_code3 q_code2 q_code1 q_code0] seq_out

* kit drivers between the sequencer and the blocks
xdrv_ramp_reset q_ramp_reset vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2
xdrv_phi_sample q_phi_sample vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2
xdrv_phi_zero q_phi_zero vssd vssd vddd vddd phi_zero sky130_fd_sc_hd__buf_2
xdrv_phi_ramp q_phi_ramp vssd vssd vddd vddd phi_ramp sky130_fd_sc_hd__buf_2
xdrv_track q_track vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xdrv_arm q_arm vssd vssd vddd vddd arm sky130_fd_sc_hd__buf_2
xdrv_out_valid q_out_valid vssd vssd vddd vddd out_valid sky130_fd_sc_hd__buf_2
xdrv_code4 q_code4 vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_2
xdrv_code3 q_code3 vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_2
xdrv_code2 q_code2 vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_2
xdrv_code1 q_code1 vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_2
xdrv_code0 q_code0 vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_2

* wire load estimates of the control routes
cw_ramp_reset ramp_reset vssd 10f
cw_phi_sample phi_sample vssd 5f
cw_phi_zero phi_zero vssd 5f
cw_phi_ramp phi_ramp vssd 5f
cw_track track vssd 5f
cw_arm arm vssd 5f
cw_code4 code4 vssd 10f
cw_code3 code3 vssd 10f
cw_code2 code2 vssd 10f
cw_code1 code1 vssd 10f
cw_code0 code0 vssd 10f
cw_vramp vramp vssa 10f
cw_vtable vtable vssa 10f
cw_trip_n trip_n vssa 5f

* analog blocks
xramp vdda vssa clk vref_top vref_bottom vreset ramp_reset
+ trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0
+ vramp ibias_comparator ibias_buffer ramp
xcomparator vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias_comparator trip_n comparator
xladder vdda vssa vref_trim vref_bottom vref_top code4 code3 code2 code1 code0
+ trim_offset3 trim_offset2 trim_offset1 trim_offset0 vtable vreset ladder
xsampler vdda vssa vtable vn vout trip_n track arm hold sampler
xbuffer vdda vssa vref_bottom vn vout ibias_buffer buffer
.ends spiketime
