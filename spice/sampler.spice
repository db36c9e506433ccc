* Flip-around track and hold
.subckt sampler vdda vssa vtable vn vout trip_n track arm hold

* set term, clear wins: set = !(arm & trip_n | track)
Xset_pt  set_x track vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series stack, 2x
Xset_pa  set arm set_x vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series stack, 2x
Xset_pr  set trip_n set_x vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ fast set on the trip_n edge
Xset_na  set arm set_y vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack, 2x
Xset_nr  set_y trip_n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack, 2x
Xset_nt  set track vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* latch, q = nor(track, qb)
Xq_pt    q_x track vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series stack, 2x
Xq_pb    latch_q latch_qb q_x vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series stack, 2x
Xq_nt    latch_q track vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xq_nb    latch_q latch_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* latch, qb = nor(set, q)
Xqb_ps   qb_x set vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ rises only on clear
Xqb_pq   latch_qb latch_q qb_x vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ rises only on clear
Xqb_ns   latch_qb set vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ opening path, 2x
Xqb_nq   latch_qb latch_q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* hold output
Xho_p    hold latch_qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ light load on the latch
Xho_n    hold latch_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the latch

* S2 enable, track state and S3 off
Xen_pq   enable_b latch_qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ opening path, 2x
Xen_ps   enable_b gate_s3p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ closing edge, not critical
Xen_nq   enable_b latch_qb enable_x vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack, 2x
Xen_ns   enable_x gate_s3p vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series stack, 2x

* S2 gate
Xg2_p    gate_s2 enable_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closing edge, not critical
Xg2_n    gate_s2 enable_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp opening edge for an even charge split

* S2 dummy gate, one stage behind
Xgd_p    dummy_s2 gate_s2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge, matches the S2 fall
Xgd_n    dummy_s2 gate_s2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy off before S2 closes

* S1 gates, one and two stages behind S2
Xg1p_p   gate_s1p gate_s2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ S1 PMOS off one stage after S2
Xg1p_n   gate_s1p gate_s2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ closing edge, not critical
Xg1n_p   gate_s1n gate_s1p vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ closing edge, not critical
Xg1n_n   gate_s1n gate_s1p vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ S1 NMOS off two stages after S2

* Sa gate, with S1 NMOS but on its own driver
Xga_p    gate_sa gate_s1p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closing edge, not critical
Xga_n    gate_sa gate_s1p vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp opening edge for an even charge split

* S3 gates, on once S1 is off, off at once on clear
Xg3n_pq  g3_x latch_qb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series stack, 2x
Xg3n_p1  gate_s3n gate_s1n g3_x vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series stack, 2x
Xg3n_nq  gate_s3n latch_qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ opens S3 first on clear
Xg3n_n1  gate_s3n gate_s1n vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
Xg3p_p   gate_s3p gate_s3n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ opens S3 first on clear
Xg3p_n   gate_s3p gate_s3n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ closing edge of S3

* S1, table tap onto the bottom plate
Xs1_n    vtable gate_s1n vtop vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the 0.8 V end
Xs1_p    vtable gate_s1p vtop vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the 1.2 V end, minimum l

* S2, sampling switch from the top plate to vout, with its dummy on the plate
Xs2      vout gate_s2 vplate vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, so its charge split holds over corners
Xs2_dmy  vplate dummy_s2 vplate vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of S2, fitted at four corners with the buffer in place

* Sa and Sb, buffer input on vout in track and on the plate in hold
* The buffer input is kept off the plate in track, so the charging current
* of C_h through S2 never reaches the amplifier. With the input on the plate,
* a table step 9 ns before the opening left 20 to 30 mV at slow_cold.
Xsa      vout gate_sa vn vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ track pole with the pair gate near 400 MHz at slow_cold
Xsb      vn gate_s3n vplate vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of Sa, so it takes back the charge Sa leaves on vn

* S3, flip of the bottom plate onto vout
Xs3_n    vtop gate_s3n vout vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inside the hold loop only
Xs3_p    vtop gate_s3p vout vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inside the hold loop only

* hold capacitor, bottom plate (c1) on vtop
Xhold    vplate vtop sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF

.ends sampler
