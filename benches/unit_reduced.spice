* Unit reduced for the trim and idle benches

* The ramp, the comparator, the offset segment and the sampler's latch set the
* opening that the trim reads. The tap tree and the buffer are left out, and the
* tap string stays on the references for their load. The sampler tracks and
* holds vref_bottom, which is the tap of code 0 that the unloaded table gives.
.subckt spiketime_trim vdda vssa vddd vssd clk rst_n load_en load_data vin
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
aseq_out [d_ramp_reset d_phi_sample d_phi_zero d_phi_ramp d_track d_arm d_out_valid]
+ [q_ramp_reset q_phi_sample q_phi_zero q_phi_ramp q_track q_arm q_out_valid] seq_out

* kit drivers of the phases
xdrv_ramp_reset q_ramp_reset vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2
xdrv_phi_sample q_phi_sample vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2
xdrv_phi_zero q_phi_zero vssd vssd vddd vddd phi_zero sky130_fd_sc_hd__buf_2
xdrv_phi_ramp q_phi_ramp vssd vssd vddd vddd phi_ramp sky130_fd_sc_hd__buf_2
xdrv_track q_track vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xdrv_arm q_arm vssd vssd vddd vddd arm sky130_fd_sc_hd__buf_2
xdrv_out_valid q_out_valid vssd vssd vddd vddd out_valid sky130_fd_sc_hd__buf_2

* wire load estimates, as in the unit
cw_ramp_reset ramp_reset vssd 10f
cw_phi_sample phi_sample vssd 5f
cw_phi_zero phi_zero vssd 5f
cw_phi_ramp phi_ramp vssd 5f
cw_track track vssd 5f
cw_arm arm vssd 5f
cw_vramp vramp vssa 10f
cw_trip_n trip_n vssa 5f

* blocks that set the crossing
xramp vdda vssa clk vref_top vref_bottom vreset ramp_reset
+ trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0
+ vramp ibias_comparator ibias_buffer ramp
xcomparator vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias_comparator trip_n comparator
xoffset vdda vssa vref_trim vref_bottom trim_offset3 trim_offset2 trim_offset1 trim_offset0 vreset ladder_offset
xsampler vdda vssa vref_bottom vn vref_bottom trip_n track arm hold sampler

* tap string on the references, buffer bias into a diode
xstring vssa vref_bottom vref_top tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 ladder_string
xbias_load ibias_buffer ibias_buffer vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
rout vout vref_bottom 1k
.ends spiketime_trim

* Unit for the idle supply current, held in reset. The code stands at 0 there,
* so the tap tree and its decode carry leakage only and are left out; the
* sampler tracks and holds vref_bottom, the tap that code 0 selects.
.subckt spiketime_idle vdda vssa vddd vssd clk rst_n load_en load_data vin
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
aseq_out [d_ramp_reset d_phi_sample d_phi_zero d_phi_ramp d_track d_arm d_out_valid]
+ [q_ramp_reset q_phi_sample q_phi_zero q_phi_ramp q_track q_arm q_out_valid] seq_out

* kit drivers of the phases
xdrv_ramp_reset q_ramp_reset vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2
xdrv_phi_sample q_phi_sample vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2
xdrv_phi_zero q_phi_zero vssd vssd vddd vddd phi_zero sky130_fd_sc_hd__buf_2
xdrv_phi_ramp q_phi_ramp vssd vssd vddd vddd phi_ramp sky130_fd_sc_hd__buf_2
xdrv_track q_track vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xdrv_arm q_arm vssd vssd vddd vddd arm sky130_fd_sc_hd__buf_2
xdrv_out_valid q_out_valid vssd vssd vddd vddd out_valid sky130_fd_sc_hd__buf_2

* wire load estimates, as in the unit
cw_ramp_reset ramp_reset vssd 10f
cw_phi_sample phi_sample vssd 5f
cw_phi_zero phi_zero vssd 5f
cw_phi_ramp phi_ramp vssd 5f
cw_track track vssd 5f
cw_arm arm vssd 5f
cw_vramp vramp vssa 10f
cw_trip_n trip_n vssa 5f

* every analog block but the tap tree, which carries no current while the code stands
xramp vdda vssa clk vref_top vref_bottom vreset ramp_reset
+ trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0
+ vramp ibias_comparator ibias_buffer ramp
xcomparator vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias_comparator trip_n comparator
xoffset vdda vssa vref_trim vref_bottom trim_offset3 trim_offset2 trim_offset1 trim_offset0 vreset ladder_offset
xsampler vdda vssa vref_bottom vn vout trip_n track arm hold sampler
xbuffer vdda vssa vref_bottom vn vout ibias_buffer buffer

* tap string on the references
xstring vssa vref_bottom vref_top tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 ladder_string
.ends spiketime_idle
