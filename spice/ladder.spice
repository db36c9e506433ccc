* Reference ladder and switch trees

.subckt ladder_string vssa vref_bottom vref_top tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26
+ tap27 tap28 tap29 tap30

* tap string
xr0a vref_bottom tap1 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5 $ two 214 ohm strips in parallel give 107 ohm and 120 uA
xr0b vref_bottom tap1 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr1a tap1 tap2 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr1b tap1 tap2 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr2a tap2 tap3 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr2b tap2 tap3 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr3a tap3 tap4 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr3b tap3 tap4 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr4a tap4 tap5 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr4b tap4 tap5 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr5a tap5 tap6 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr5b tap5 tap6 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr6a tap6 tap7 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr6b tap6 tap7 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr7a tap7 tap8 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr7b tap7 tap8 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr8a tap8 tap9 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr8b tap8 tap9 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr9a tap9 tap10 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr9b tap9 tap10 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr10a tap10 tap11 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr10b tap10 tap11 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr11a tap11 tap12 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr11b tap11 tap12 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr12a tap12 tap13 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr12b tap12 tap13 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr13a tap13 tap14 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr13b tap13 tap14 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr14a tap14 tap15 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr14b tap14 tap15 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr15a tap15 tap16 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr15b tap15 tap16 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr16a tap16 tap17 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr16b tap16 tap17 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr17a tap17 tap18 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr17b tap17 tap18 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr18a tap18 tap19 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr18b tap18 tap19 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr19a tap19 tap20 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr19b tap19 tap20 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr20a tap20 tap21 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr20b tap20 tap21 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr21a tap21 tap22 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr21b tap21 tap22 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr22a tap22 tap23 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr22b tap22 tap23 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr23a tap23 tap24 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr23b tap23 tap24 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr24a tap24 tap25 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr24b tap24 tap25 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr25a tap25 tap26 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr25b tap25 tap26 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr26a tap26 tap27 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr26b tap26 tap27 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr27a tap27 tap28 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr27b tap27 tap28 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr28a tap28 tap29 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr28b tap28 tap29 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr29a tap29 tap30 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr29b tap29 tap30 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr30a tap30 vref_top vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xr30b tap30 vref_top vssa sky130_fd_pr__res_high_po w=5.73 l=2.5

.ends ladder_string

.subckt ladder_taps vdda vssa vref_bottom vref_top code4 code3 code2 code1 code0 vtable

* tap string
xstring vssa vref_bottom vref_top tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 ladder_string

* code complements
xcodeinv0 code0 vssa vssa vdda vdda code_b0 sky130_fd_sc_hd__inv_2
xcodeinv1 code1 vssa vssa vdda vdda code_b1 sky130_fd_sc_hd__inv_2
xcodeinv2 code2 vssa vssa vdda vdda code_b2 sky130_fd_sc_hd__inv_2
xcodeinv3 code3 vssa vssa vdda vdda code_b3 sky130_fd_sc_hd__inv_2
xcodeinv4 code4 vssa vssa vdda vdda code_b4 sky130_fd_sc_hd__inv_2

* tap select from code[4:2]
xtapnand0 code_b4 code_b3 code_b2 vssa vssa vdda vdda row_b0 sky130_fd_sc_hd__nand3_2
xtapinv0 row_b0 vssa vssa vdda vdda row0 sky130_fd_sc_hd__inv_2
xtapnand1 code_b4 code_b3 code2 vssa vssa vdda vdda row_b1 sky130_fd_sc_hd__nand3_2
xtapinv1 row_b1 vssa vssa vdda vdda row1 sky130_fd_sc_hd__inv_2
xtapnand2 code_b4 code3 code_b2 vssa vssa vdda vdda row_b2 sky130_fd_sc_hd__nand3_2
xtapinv2 row_b2 vssa vssa vdda vdda row2 sky130_fd_sc_hd__inv_2
xtapnand3 code_b4 code3 code2 vssa vssa vdda vdda row_b3 sky130_fd_sc_hd__nand3_2
xtapinv3 row_b3 vssa vssa vdda vdda row3 sky130_fd_sc_hd__inv_2
xtapnand4 code4 code_b3 code_b2 vssa vssa vdda vdda row_b4 sky130_fd_sc_hd__nand3_2
xtapinv4 row_b4 vssa vssa vdda vdda row4 sky130_fd_sc_hd__inv_2
xtapnand5 code4 code_b3 code2 vssa vssa vdda vdda row_b5 sky130_fd_sc_hd__nand3_2
xtapinv5 row_b5 vssa vssa vdda vdda row5 sky130_fd_sc_hd__inv_2
xtapnand6 code4 code3 code_b2 vssa vssa vdda vdda row_b6 sky130_fd_sc_hd__nand3_2
xtapinv6 row_b6 vssa vssa vdda vdda row6 sky130_fd_sc_hd__inv_2
xtapnand7 code4 code3 code2 vssa vssa vdda vdda row_b7 sky130_fd_sc_hd__nand3_2
xtapinv7 row_b7 vssa vssa vdda vdda row7 sky130_fd_sc_hd__inv_2

* group select from code[1:0]
xgroupnand0 code_b1 code_b0 vssa vssa vdda vdda group_b0 sky130_fd_sc_hd__nand2_2
xgroupinv0 group_b0 vssa vssa vdda vdda group0 sky130_fd_sc_hd__inv_2
xgroupnand1 code_b1 code0 vssa vssa vdda vdda group_b1 sky130_fd_sc_hd__nand2_2
xgroupinv1 group_b1 vssa vssa vdda vdda group1 sky130_fd_sc_hd__inv_2
xgroupnand2 code1 code_b0 vssa vssa vdda vdda group_b2 sky130_fd_sc_hd__nand2_2
xgroupinv2 group_b2 vssa vssa vdda vdda group2 sky130_fd_sc_hd__inv_2
xgroupnand3 code1 code0 vssa vssa vdda vdda group_b3 sky130_fd_sc_hd__nand2_2
xgroupinv3 group_b3 vssa vssa vdda vdda group3 sky130_fd_sc_hd__inv_2

* tap level, tap 4j+g onto group g
xntap0 vref_bottom row0 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ body effect at the 0.8 V end, 16 um for the tau budget at slow_cold
xptap0 vref_bottom row_b0 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap1 tap1 row0 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap1 tap1 row_b0 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap2 tap2 row0 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap2 tap2 row_b0 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap3 tap3 row0 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap3 tap3 row_b0 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap4 tap4 row1 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap4 tap4 row_b1 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap5 tap5 row1 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap5 tap5 row_b1 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap6 tap6 row1 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap6 tap6 row_b1 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap7 tap7 row1 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap7 tap7 row_b1 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap8 tap8 row2 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap8 tap8 row_b2 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap9 tap9 row2 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap9 tap9 row_b2 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap10 tap10 row2 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap10 tap10 row_b2 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap11 tap11 row2 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap11 tap11 row_b2 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap12 tap12 row3 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap12 tap12 row_b3 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap13 tap13 row3 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap13 tap13 row_b3 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap14 tap14 row3 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap14 tap14 row_b3 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap15 tap15 row3 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap15 tap15 row_b3 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap16 tap16 row4 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap16 tap16 row_b4 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap17 tap17 row4 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap17 tap17 row_b4 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap18 tap18 row4 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap18 tap18 row_b4 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap19 tap19 row4 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap19 tap19 row_b4 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap20 tap20 row5 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap20 tap20 row_b5 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap21 tap21 row5 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap21 tap21 row_b5 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap22 tap22 row5 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap22 tap22 row_b5 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap23 tap23 row5 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap23 tap23 row_b5 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap24 tap24 row6 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap24 tap24 row_b6 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap25 tap25 row6 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap25 tap25 row_b6 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap26 tap26 row6 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap26 tap26 row_b6 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap27 tap27 row6 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap27 tap27 row_b6 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap28 tap28 row7 node_group0 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap28 tap28 row_b7 node_group0 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap29 tap29 row7 node_group1 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap29 tap29 row_b7 node_group1 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap30 tap30 row7 node_group2 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap30 tap30 row_b7 node_group2 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xntap31 vref_top row7 node_group3 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xptap31 vref_top row_b7 node_group3 vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* group level
xngroup0 node_group0 group0 vtable vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wider than the tap level, it carries every step
xpgroup0 node_group0 group_b0 vtable vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xngroup1 node_group1 group1 vtable vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpgroup1 node_group1 group_b1 vtable vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xngroup2 node_group2 group2 vtable vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpgroup2 node_group2 group_b2 vtable vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xngroup3 node_group3 group3 vtable vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpgroup3 node_group3 group_b3 vtable vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* wire load estimate
cwire_group0 node_group0 vssa 10f
cwire_group1 node_group1 vssa 10f
cwire_group2 node_group2 vssa 10f
cwire_group3 node_group3 vssa 10f
cwire_vtable vtable vssa 20f

.ends ladder_taps

.subckt ladder_offset vdda vssa vref_trim vref_bottom trim_offset3 trim_offset2 trim_offset1 trim_offset0 vreset

* offset segment
xrtrim0 vref_trim level1 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5 $ one strip, 214 ohm, 9.3 uA
xrtrim1 level1 level2 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim2 level2 level3 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim3 level3 level4 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim4 level4 level5 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim5 level5 level6 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim6 level6 level7 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim7 level7 level8 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim8 level8 level9 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim9 level9 level10 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim10 level10 level11 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim11 level11 level12 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim12 level12 level13 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim13 level13 level14 vssa sky130_fd_pr__res_high_po w=5.73 l=2.5
xrtrim14 level14 vref_bottom vssa sky130_fd_pr__res_high_po w=5.73 l=2.5

* trim complements
xtriminv0 trim_offset0 vssa vssa vdda vdda trim_b0 sky130_fd_sc_hd__inv_1
xtriminv1 trim_offset1 vssa vssa vdda vdda trim_b1 sky130_fd_sc_hd__inv_1
xtriminv2 trim_offset2 vssa vssa vdda vdda trim_b2 sky130_fd_sc_hd__inv_1
xtriminv3 trim_offset3 vssa vssa vdda vdda trim_b3 sky130_fd_sc_hd__inv_1

* trim tree, LSB first
xntrim0_0a vref_trim trim_b0 trim0_0 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.77 to 0.8 V needs LVT, static so small
xptrim0_0a vref_trim trim_offset0 trim0_0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_0b level1 trim_offset0 trim0_0 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_0b level1 trim_b0 trim0_0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_1a level2 trim_b0 trim0_1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_1a level2 trim_offset0 trim0_1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_1b level3 trim_offset0 trim0_1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_1b level3 trim_b0 trim0_1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_2a level4 trim_b0 trim0_2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_2a level4 trim_offset0 trim0_2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_2b level5 trim_offset0 trim0_2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_2b level5 trim_b0 trim0_2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_3a level6 trim_b0 trim0_3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_3a level6 trim_offset0 trim0_3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_3b level7 trim_offset0 trim0_3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_3b level7 trim_b0 trim0_3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_4a level8 trim_b0 trim0_4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_4a level8 trim_offset0 trim0_4 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_4b level9 trim_offset0 trim0_4 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_4b level9 trim_b0 trim0_4 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_5a level10 trim_b0 trim0_5 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_5a level10 trim_offset0 trim0_5 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_5b level11 trim_offset0 trim0_5 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_5b level11 trim_b0 trim0_5 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_6a level12 trim_b0 trim0_6 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_6a level12 trim_offset0 trim0_6 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_6b level13 trim_offset0 trim0_6 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_6b level13 trim_b0 trim0_6 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_7a level14 trim_b0 trim0_7 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_7a level14 trim_offset0 trim0_7 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim0_7b vref_bottom trim_offset0 trim0_7 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim0_7b vref_bottom trim_b0 trim0_7 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_0a trim0_0 trim_b1 trim1_0 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_0a trim0_0 trim_offset1 trim1_0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_0b trim0_1 trim_offset1 trim1_0 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_0b trim0_1 trim_b1 trim1_0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_1a trim0_2 trim_b1 trim1_1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_1a trim0_2 trim_offset1 trim1_1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_1b trim0_3 trim_offset1 trim1_1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_1b trim0_3 trim_b1 trim1_1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_2a trim0_4 trim_b1 trim1_2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_2a trim0_4 trim_offset1 trim1_2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_2b trim0_5 trim_offset1 trim1_2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_2b trim0_5 trim_b1 trim1_2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_3a trim0_6 trim_b1 trim1_3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_3a trim0_6 trim_offset1 trim1_3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim1_3b trim0_7 trim_offset1 trim1_3 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim1_3b trim0_7 trim_b1 trim1_3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim2_0a trim1_0 trim_b2 trim2_0 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim2_0a trim1_0 trim_offset2 trim2_0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim2_0b trim1_1 trim_offset2 trim2_0 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim2_0b trim1_1 trim_b2 trim2_0 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim2_1a trim1_2 trim_b2 trim2_1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim2_1a trim1_2 trim_offset2 trim2_1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim2_1b trim1_3 trim_offset2 trim2_1 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim2_1b trim1_3 trim_b2 trim2_1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim3_0a trim2_0 trim_b3 vreset vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim3_0a trim2_0 trim_offset3 vreset vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim3_0b trim2_1 trim_offset3 vreset vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim3_0b trim2_1 trim_b3 vreset vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimate
cwire_vreset vreset vssa 20f

.ends ladder_offset

.subckt ladder vdda vssa vref_trim vref_bottom vref_top code4 code3 code2 code1 code0
+ trim_offset3 trim_offset2 trim_offset1 trim_offset0 vtable vreset
xtaps vdda vssa vref_bottom vref_top code4 code3 code2 code1 code0 vtable ladder_taps
xoffset vdda vssa vref_trim vref_bottom trim_offset3 trim_offset2 trim_offset1 trim_offset0 vreset ladder_offset
.ends ladder
