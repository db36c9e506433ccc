* Ramp generator
.subckt ramp_core vdda vssa clk vref_top vref_bottom vreset ramp_reset trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0 vramp ibias_comparator ibias_buffer sum amp_sense

* Parallel units are one instance with equal m and mult, which keeps the unit's model bin and
* scales its mismatch draw. One device of the summed width falls in another bin and conducts
* about 14 times less than its units at these widths and currents.

* clock complement
xclk_inv_n clk_n clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclk_inv_p clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* non-overlapping phases, phi1 while clk is low, each gated by the other's late copy
xphi1_nor_pa phi1_nor_mid clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi1_nor_pb phi1_nor phi2_late phi1_nor_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi1_nor_na phi1_nor clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi1_nor_nb phi1_nor phi2_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi1_inv1_n phi1_n phi1_nor vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long gate sets the non-overlap gap
xphi1_inv1_p phi1_n phi1_nor vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi1_inv2_n phi1 phi1_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi1_inv2_p phi1 phi1_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi2_nor_pa phi2_nor_mid clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi2_nor_pb phi2_nor phi1_late phi2_nor_mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi2_nor_na phi2_nor clk_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi2_nor_nb phi2_nor phi1_late vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xphi2_inv1_n phi2_n phi2_nor vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long gate sets the non-overlap gap
xphi2_inv1_p phi2_n phi2_nor vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi2_inv2_n phi2 phi2_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi2_inv2_p phi2 phi2_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cphase1 phi1 vssa 5f $ wire load estimate
Cphase2 phi2 vssa 5f $ wire load estimate

* late phases for the sc_b switches
* s2 and s4 open after s1 and s3, so their channel charge lands on a plate whose other side already floats.
* Opened together with s1 and s3, that charge reached the summing node and the slope fell by 1.4 % from 1.8 to 1.62 V.
xphi1_late1_n phi1_late_n phi1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long gate sets the delay
xphi1_late1_p phi1_late_n phi1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi1_late2_n phi1_late phi1_late_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi1_late2_p phi1_late phi1_late_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xphi2_late1_n phi2_late_n phi2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long gate sets the delay
xphi2_late1_p phi2_late_n phi2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi2_late2_n phi2_late phi2_late_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xphi2_late2_p phi2_late phi2_late_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cphase1_late phi1_late vssa 5f $ wire load estimate
Cphase2_late phi2_late vssa 5f $ wire load estimate

* switched capacitor, plate a to the summing node, plate b between the references
* Only s1 and s3 open while plate a is connected, so their channel charge alone changes what the unit
* takes from the summing node each clock. They are identical PMOS devices with the gate low at vssa and
* the well on vref_top, so the charge that s1 leaves on plate a cancels what s3 leaves there, and
* neither follows vdda.
Xsc sc_a sc_b sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=5 mult=5 $ unit cell shared with the ramp capacitor
xs1_p sc_a phi1_n vref_bottom vref_top sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 um left the charge 1 % short at ss, 1.62 V, 0 C
xs3_p sc_a phi2_n sum vref_top sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as s1
* plate b switches, wide because their charge never reaches the summing node
xs2_n sc_b phi1_late vref_top vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs2_p sc_b phi1_late_n vref_top vref_top sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the 1.2 V side where the nfet is weak
xs4_n sc_b phi2_late vref_bottom vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4_p sc_b phi2_late_n vref_bottom vref_top sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsum_cap sum vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=45 $ ripple near 20 mV, because s3 samples the summing node as it opens
Csum_wire sum vssa 10f $ wire load estimate
Csc_wire sc_a vssa 5f $ wire load estimate

* loop amplifier, tail from a resistor so it always conducts
xamp_in_sum amp_load amp_sense amp_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 15 uS at 0.5 uA
xamp_in_ref amp_out vref_bottom amp_tail vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xamp_load_diode amp_load amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82 m=3 mult=3 $ output rests within 10 mV of the mirror gate
xamp_load_out amp_out amp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2.12 l=4 ad=0.615 as=0.615 pd=4.82 ps=4.82 m=3 mult=3
Xamp_tail amp_tail vssa vssa sky130_fd_pr__res_high_po w=0.35 l=130 $ about 2 uA, sets the slew out of a start-up overshoot

* miller compensation with nulling resistor
Xcomp_res amp_out comp_mid vssa sky130_fd_pr__res_high_po w=0.35 l=70 $ keeps the zero below the crossover at low resistors
Xcomp_cap comp_mid sum sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ripple filter into the mirror gate
Xfilter amp_out mirror_gate vssa sky130_fd_pr__res_high_po w=0.35 l=20
Cgate_wire mirror_gate vssa 20f $ wire load estimate

* bias tap and cascode gate
xtap bias_sink_gate mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 m=11 mult=11 $ 11 units (0.48 uA), which centres the bias outputs over the MIM spread
xsink_diode bias_sink_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_cascode cascode_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_diode cascode_gate cascode_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.24 V above the cascode at equal current, so the mirror keeps 0.19 to 0.24 V

* reference branch into the summing node
xreference reference_drain mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 m=57 mult=57 $ 57.5 units with the half unit, against 11.5 in the ramp at code 32
xreference_half0 reference_half mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ half unit as two in series; 57.5 units set the bias outputs near 9.7 uA at typical, within the unit's 600 uA
xreference_half1 reference_drain mirror_gate reference_half vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64
xreference_cascode sum cascode_gate reference_drain vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5 $ same density as the ramp cascode

* ramp mirror base
xbase ramp_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 m=10 mult=10 $ 10.5 units, so code 63 reaches +8.4 %
xbase_half0 base_half mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ half unit as two in series
xbase_half1 ramp_source mirror_gate base_half vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64

* slope trim, bits 5 to 2 are stacks of 1 to 8 units in series
* An off bit is steered into the dump node instead of being opened, because an open stack drifts to the rail and takes tens of microseconds to recover at nanoamps.
* bits 1 and 0 split one unit in 32 equal parts
* A 32-unit stack at 1.3 nA needs about 25 us after power-up, so the two low bits share one unit split by 32 short devices that settle in well under a microsecond.
xsplit_feed split_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 $ unit
xsplit_bit0 trim0_drain mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal drains at the ramp and dump sources give an equal split
xsplit_bit1 trim1_drain mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
xsplit_dump dump_source mirror_gate split_source vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=29 mult=29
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
xdump_keep dump_source mirror_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.53 l=4 ad=0.154 as=0.154 pd=1.64 ps=1.64 m=9 mult=9 $ 9.5 units with the 29 spare split parts, so the dump carries what the ramp does at code 32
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
Xramp_cap vramp vssa sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 m=61 mult=61 $ 61 units, which puts code 32 within 1 % of 0.25 V/us with the 11.5:57.5 mirror and the wire load
xreset_n vramp ramp_reset vreset vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ at ss and 1.62 V body effect leaves the nfet alone too weak to settle 2 pF in the reset
xreset_p vramp ramp_reset_n vreset vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair settles within 0.1 mV in the 225 ns reset
Cramp_wire vramp vssa 20f $ wire load estimate

* bias outputs, 10 uA each
xbias_sink bias_source_gate bias_sink_gate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10 $ 5 uA in all
xbias_diode bias_source_gate bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xibias_comparator ibias_comparator bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ twice the diode
xibias_buffer ibias_buffer bias_source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4 $ twice the diode

.ends ramp_core

.subckt ramp vdda vssa clk vref_top vref_bottom vreset ramp_reset trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0 vramp ibias_comparator ibias_buffer
xcore vdda vssa clk vref_top vref_bottom vreset ramp_reset trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0 vramp ibias_comparator ibias_buffer sum sum ramp_core $ amp input tied to the summing node, split only for the loop-gain bench
.ends ramp
