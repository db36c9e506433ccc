* Ramp generator
.subckt ramp_core vdda vssa clk vref_top vref_bottom vreset ramp_reset trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0 vramp ibias_comparator ibias_buffer sum amp_sense

* clock complement
xclk_inv_n clk_n clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclk_inv_p clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* non-overlapping phases, phi1 while clk is low
xphi1_nor_pa phi1_nor_mid clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi1_nor_pb phi1_nor phi2 phi1_nor_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi1_nor_na phi1_nor clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi1_nor_nb phi1_nor phi2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi1_inv1_n phi1_n phi1_nor vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long gate sets the non-overlap gap
xphi1_inv1_p phi1_n phi1_nor vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi1_inv2_n phi1 phi1_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi1_inv2_p phi1 phi1_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi2_nor_pa phi2_nor_mid clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi2_nor_pb phi2_nor phi1 phi2_nor_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi2_nor_na phi2_nor clk_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi2_nor_nb phi2_nor phi1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi2_inv1_n phi2_n phi2_nor vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long gate sets the non-overlap gap
xphi2_inv1_p phi2_n phi2_nor vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi2_inv2_n phi2 phi2_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi2_inv2_p phi2 phi2_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cphase1 phi1 vssa 5f $ wire load estimate
Cphase2 phi2 vssa 5f $ wire load estimate

* switched capacitor, plate a to the summing node, plate b between the references
Xsc0 sc_a sc_b sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ unit cell shared with the ramp capacitor
Xsc1 sc_a sc_b sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ unit cell shared with the ramp capacitor
Xsc2 sc_a sc_b sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ unit cell shared with the ramp capacitor
Xsc3 sc_a sc_b sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ unit cell shared with the ramp capacitor
Xsc4 sc_a sc_b sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ unit cell shared with the ramp capacitor
xs1_n sc_a phi1 vref_bottom vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body effect leaves either device near 20 kohm per um at ss and 0.8 V
xs1_p sc_a phi1_n vref_bottom vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ channel charge matched to the nfet, because the split of an unmatched charge sets the slope at ff
xs1_dummy_n sc_a phi1_n sc_a vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half-size dummies take back the channel charge
xs1_dummy_p sc_a phi1 sc_a vdda sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 ad=0.247 as=0.247 pd=2.28 ps=2.28
xs3_n sc_a phi2 sum vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as s1
xs3_p sc_a phi2_n sum vdda sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98
xs3_dummy_n sum phi2_n sum vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_dummy_p sum phi2 sum vdda sky130_fd_pr__pfet_01v8_lvt w=0.85 l=0.35 ad=0.247 as=0.247 pd=2.28 ps=2.28
xs2_n sc_b phi1 vref_top vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2_p sc_b phi1_n vref_top vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the 1.2 V side where the nfet is weak
xs4_n sc_b phi2 vref_bottom vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4_p sc_b phi2_n vref_bottom vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsum_cap sum vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds the charge-sharing ripple near 30 mV
Csum_wire sum vssa 10f $ wire load estimate
Csc_wire sc_a vssa 5f $ wire load estimate

* loop amplifier, tail from a resistor so it always conducts
xamp_in_sum amp_load amp_sense amp_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 15 uS at 0.5 uA
xamp_in_ref amp_out vref_bottom amp_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_load_diode0 amp_load amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82 $ output rests within 10 mV of the mirror gate
xamp_load_out0 amp_out amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82
xamp_load_diode1 amp_load amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82 $ output rests within 10 mV of the mirror gate
xamp_load_out1 amp_out amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82
xamp_load_diode2 amp_load amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82 $ output rests within 10 mV of the mirror gate
xamp_load_out2 amp_out amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82
Xamp_tail amp_tail vssa vssa sky130_fd_pr__res_high_po w=0.35 l=130 $ about 2 uA, sets the slew out of a start-up overshoot

* miller compensation with nulling resistor
Xcomp_res amp_out comp_mid vssa sky130_fd_pr__res_high_po w=0.35 l=40
Xcomp_cap comp_mid sum sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ripple filter into the mirror gate
Xfilter amp_out mirror_gate vssa sky130_fd_pr__res_high_po w=0.35 l=20
Cgate_wire mirror_gate vssa 20f $ wire load estimate

* bias tap and cascode gate
xtap0 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ 11 units (0.48 uA), which centres the bias outputs over the MIM spread
xtap1 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap2 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap3 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap4 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap5 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap6 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap7 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap8 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap9 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xtap10 bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xsink_diode bias_sink_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_cascode cascode_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_diode cascode_gate cascode_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.24 V above the cascode at equal current, so the mirror keeps 0.19 to 0.24 V

* reference branch into the summing node
xreference0 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ 57 units against 11.5 in the ramp at code 32
xreference1 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference2 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference3 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference4 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference5 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference6 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference7 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference8 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference9 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference10 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference11 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference12 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference13 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference14 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference15 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference16 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference17 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference18 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference19 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference20 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference21 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference22 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference23 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference24 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference25 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference26 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference27 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference28 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference29 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference30 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference31 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference32 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference33 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference34 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference35 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference36 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference37 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference38 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference39 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference40 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference41 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference42 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference43 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference44 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference45 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference46 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference47 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference48 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference49 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference50 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference51 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference52 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference53 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference54 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference55 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference56 reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference_cascode0 sum cascode_gate reference_drain vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the ramp cascode
xreference_cascode1 sum cascode_gate reference_drain vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the ramp cascode
xreference_cascode2 sum cascode_gate reference_drain vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the ramp cascode
xreference_cascode3 sum cascode_gate reference_drain vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the ramp cascode
xreference_cascode4 sum cascode_gate reference_drain vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the ramp cascode

* ramp mirror base
xbase0 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ 10.5 units, so code 63 reaches +8.4 %
xbase1 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase2 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase3 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase4 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase5 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase6 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase7 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase8 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase9 ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xbase_half0 base_half mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ half unit as two in series
xbase_half1 ramp_source mirror_gate base_half vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64

* slope trim, bits 5 to 2 are stacks of 1 to 8 units in series
* An off bit is steered into the dump node instead of being opened, because an open stack drifts to the rail and takes tens of microseconds to recover at nanoamps.
* bits 1 and 0 split one unit in 32 equal parts
* A 32-unit stack at 1.3 nA needs about 25 us after power-up, so the two low bits share one unit split by 32 short devices that settle in well under a microsecond.
xsplit_feed split_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xsplit0 trim0_drain mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal drains at the ramp and dump sources give an equal split
xsplit1 trim1_drain mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit2 trim1_drain mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit3 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit4 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit5 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit6 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit7 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit8 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit9 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit10 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit11 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit12 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit13 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit14 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit15 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit16 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit17 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit18 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit19 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit20 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit21 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit22 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit23 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit24 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit25 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit26 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit27 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit28 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit29 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit30 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsplit31 dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* trim bit 0
xtrim0_inv_n trim_slope0_n trim_slope0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim0_inv_p trim_slope0_n trim_slope0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim0_buf_n trim_slope0_local trim_slope0_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim0_buf_p trim_slope0_local trim_slope0_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim0_on ramp_source trim_slope0_n trim0_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim0_off dump_source trim_slope0_local trim0_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* trim bit 1
xtrim1_inv_n trim_slope1_n trim_slope1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_inv_p trim_slope1_n trim_slope1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim1_buf_n trim_slope1_local trim_slope1_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_buf_p trim_slope1_local trim_slope1_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim1_on ramp_source trim_slope1_n trim1_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_off dump_source trim_slope1_local trim1_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Csplit_wire split_source vssa 5f $ wire load estimate
* trim bit 2
xtrim2_inv_n trim_slope2_n trim_slope2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim2_inv_p trim_slope2_n trim_slope2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim2_buf_n trim_slope2_local trim_slope2_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim2_buf_p trim_slope2_local trim_slope2_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim2_u0 trim2_s1 mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_u1 trim2_s2 mirror_gate trim2_s1 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_u2 trim2_s3 mirror_gate trim2_s2 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_u3 trim2_s4 mirror_gate trim2_s3 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_u4 trim2_s5 mirror_gate trim2_s4 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_u5 trim2_s6 mirror_gate trim2_s5 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_u6 trim2_s7 mirror_gate trim2_s6 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_u7 trim2_drain mirror_gate trim2_s7 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim2_on ramp_source trim_slope2_n trim2_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim2_off dump_source trim_slope2_local trim2_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* trim bit 3
xtrim3_inv_n trim_slope3_n trim_slope3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim3_inv_p trim_slope3_n trim_slope3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim3_buf_n trim_slope3_local trim_slope3_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim3_buf_p trim_slope3_local trim_slope3_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim3_u0 trim3_s1 mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim3_u1 trim3_s2 mirror_gate trim3_s1 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim3_u2 trim3_s3 mirror_gate trim3_s2 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim3_u3 trim3_drain mirror_gate trim3_s3 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim3_on ramp_source trim_slope3_n trim3_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim3_off dump_source trim_slope3_local trim3_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* trim bit 4
xtrim4_inv_n trim_slope4_n trim_slope4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim4_inv_p trim_slope4_n trim_slope4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim4_buf_n trim_slope4_local trim_slope4_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim4_buf_p trim_slope4_local trim_slope4_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim4_u0 trim4_s1 mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim4_u1 trim4_drain mirror_gate trim4_s1 vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim4_on ramp_source trim_slope4_n trim4_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim4_off dump_source trim_slope4_local trim4_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* trim bit 5
xtrim5_inv_n trim_slope5_n trim_slope5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim5_inv_p trim_slope5_n trim_slope5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim5_buf_n trim_slope5_local trim_slope5_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim5_buf_p trim_slope5_local trim_slope5_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrim5_u0 trim5_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xtrim5_on ramp_source trim_slope5_n trim5_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim5_off dump_source trim_slope5_local trim5_drain vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump branch, a copy of the ramp branch
xdump_keep0 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ 9.5 units with the 29 spare split parts, so the dump carries what the ramp does at code 32
xdump_keep1 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_keep2 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_keep3 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_keep4 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_keep5 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_keep6 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_keep7 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_keep8 dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_half0 dump_half mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_half1 dump_source mirror_gate dump_half vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xdump_cascode vssa cascode_gate dump_source vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the ramp cascode, so a switched stack sees its drain move by a few millivolts only
Cdump_wire dump_source vssa 5f $ wire load estimate

* ramp cascode and steering
xramp_cascode ramp_cascode cascode_gate ramp_source vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, about 0.1 V of saturation
xreset_inv_n ramp_reset_n ramp_reset vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset_inv_p ramp_reset_n ramp_reset vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsteer_ramp vramp ramp_reset ramp_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsteer_dump vreset ramp_reset_n ramp_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dumps into vreset, which is the level the node returns to
Ccascode_wire ramp_cascode vssa 5f $ wire load estimate

* ramp capacitor and reset
Xramp_cap0 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 62 units, two over the 12:60 mirror ratio to absorb the switch and wire load
Xramp_cap1 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap2 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap3 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap4 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap5 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap6 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap7 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap8 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap9 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap10 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap11 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap12 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap13 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap14 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap15 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap16 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap17 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap18 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap19 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap20 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap21 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap22 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap23 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap24 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap25 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap26 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap27 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap28 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap29 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap30 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap31 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap32 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap33 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap34 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap35 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap36 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap37 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap38 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap39 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap40 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap41 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap42 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap43 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap44 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap45 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap46 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap47 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap48 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap49 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap50 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap51 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap52 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap53 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap54 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap55 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap56 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap57 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap58 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap59 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap60 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xramp_cap61 vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xreset_n vramp ramp_reset vreset vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at ss and 1.62 V body effect leaves the nfet alone too weak to settle 2 pF in the reset
xreset_p vramp ramp_reset_n vreset vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair settles within 0.1 mV in the 225 ns reset
Cramp_wire vramp vssa 20f $ wire load estimate

* bias outputs, 10 uA each
xbias_sink0 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink1 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink2 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink3 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink4 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink5 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink6 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink7 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink8 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_sink9 bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA in all
xbias_diode0 bias_source_gate bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_diode1 bias_source_gate bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibias_comparator0 ibias_comparator bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
xibias_comparator1 ibias_comparator bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
xibias_comparator2 ibias_comparator bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
xibias_comparator3 ibias_comparator bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
xibias_buffer0 ibias_buffer bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
xibias_buffer1 ibias_buffer bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
xibias_buffer2 ibias_buffer bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode
xibias_buffer3 ibias_buffer bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the diode

.ends ramp_core

.subckt ramp vdda vssa clk vref_top vref_bottom vreset ramp_reset trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0 vramp ibias_comparator ibias_buffer
xcore vdda vssa clk vref_top vref_bottom vreset ramp_reset trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0 vramp ibias_comparator ibias_buffer sum sum ramp_core $ amp input tied to the summing node, split only for the loop-gain bench
.ends ramp
