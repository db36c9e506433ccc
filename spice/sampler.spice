* Sampling switch and hold latch
.subckt sampler vdda vssa vtable trip_n track arm vhold hold

* set term, clear wins: set = !(arm & trip_n | track)
Xset_pt  set_x  track  vdda   vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series stack, 2x
Xset_pa  set    arm    set_x  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series stack, 2x
Xset_pr  set    trip_n set_x  vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ fast set on the trip_n edge
Xset_na  set    arm    set_y  vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series stack, 2x
Xset_nr  set_y  trip_n vssa   vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series stack, 2x
Xset_nt  set    track  vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* latch, q = nor(track, qb)
Xq_pt    q_x    track  vdda   vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series stack, 2x
Xq_pb    latch_q latch_qb q_x vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series stack, 2x
Xq_nt    latch_q track  vssa  vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xq_nb    latch_q latch_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* latch, qb = nor(set, q)
Xqb_ps   qb_x   set    vdda   vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rises only on clear
Xqb_pq   latch_qb latch_q qb_x vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ rises only on clear
Xqb_ns   latch_qb set   vssa  vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ opening path, 2x
Xqb_nq   latch_qb latch_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* hold output
Xho_p    hold   latch_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on the latch
Xho_n    hold   latch_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on the latch

* switch gates, gate_p from qb so both turn off within one stage
Xgn_p    gate_n latch_q vdda  vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closing edge, not critical
Xgn_n    gate_n latch_q vssa  vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ opening edge about 0.3 ns, so the charge split holds over corners
Xgp_p    gate_p latch_qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ opening edge about 0.3 ns, so the charge split holds over corners
Xgp_n    gate_p latch_qb vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ closing edge, not critical

* dummy gates, one stage behind the switch gates
Xdn_p    dummy_n gate_n vdda  vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy turns on after the switch opens
Xdn_n    dummy_n gate_n vssa  vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ dummy turns on after the switch opens
Xdp_p    dummy_p gate_p vdda  vdda sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy turns on after the switch opens
Xdp_n    dummy_p gate_p vssa  vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy turns on after the switch opens

* transmission gate
Xsw_n    vtable gate_n vhold  vssa sky130_fd_pr__nfet_01v8_lvt w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the 0.8 V end, off above 0.9 V at slow_cold
Xsw_p    vtable gate_p vhold  vdda sky130_fd_pr__pfet_01v8_lvt w=16.0 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.4 kohm at 0.9 V slow_cold, minimum l

* dummies on both sides
Xdmy_nh  vhold  dummy_n vhold vssa sky130_fd_pr__nfet_01v8_lvt w=3.7 l=0.15 ad=1.07 as=1.07 pd=7.98 ps=7.98 $ fitted with the ladder driving vtable, slow_cold and fast_hot
Xdmy_ph  vhold  dummy_p vhold vdda sky130_fd_pr__pfet_01v8_lvt w=8.54 l=0.35 ad=2.48 as=2.48 pd=17.66 ps=17.66 $ fitted with the ladder driving vtable, slow_cold and fast_hot
Xdmy_nt  vtable dummy_n vtable vssa sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of the switch
Xdmy_pt  vtable dummy_p vtable vdda sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of the switch

* hold capacitor, bottom plate (c1) on vssa
Xhold    vhold  vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 0.4 pF

* wire load estimate
Cw_hold  vhold  vssa 5f $ wire load estimate
Cw_gn    gate_n vssa 2f $ wire load estimate
Cw_gp    gate_p vssa 2f $ wire load estimate
Cw_q     latch_q vssa 1f $ wire load estimate
Cw_qb    latch_qb vssa 1f $ wire load estimate
.ends sampler
