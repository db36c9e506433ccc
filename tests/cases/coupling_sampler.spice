* sampler with known couplings onto the hold node (vplate and vn)
.subckt sampler vdda vssa vtable vn vout trip_n track arm hold
X0 vout gate_s2 vplate vssa sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.8 as=1.2 ps=4.8 w=2 l=0.15
X1 vout gate_sa vn vssa sky130_fd_pr__nfet_01v8_lvt ad=1.2 pd=4.8 as=1.2 ps=4.8 w=2 l=0.15
X2 vn gate_s3n vplate vssa sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X3 vtable gate_s1n vtop vssa sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=6.6 as=0.9 ps=6.6 w=3 l=0.15
X4 vtable gate_s1p vtop vdda sky130_fd_pr__pfet_01v8_lvt ad=1.7 pd=13 as=1.7 ps=13 w=6 l=0.35
X5 vtop gate_s3n vout vssa sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X6 vtop gate_s3p vout vdda sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.35
X7 latch_q latch_qb vssa vssa sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=0.15
X8 latch_qb set vssa vssa sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.3 as=0.2 ps=2.3 w=0.84 l=0.15
X9 enable_b latch_qb vdda vdda sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.9 as=0.5 ps=3.9 w=1.68 l=0.15
X10 vplate vtop sky130_fd_pr__cap_mim_m3_1 l=7 w=7
Cw0 vplate vout 1e-16
Cw1 vtable vn 2e-17
Cw2 vn gate_s3n 5e-18
Cw3 gate_s2 vplate 3e-17
Cw4 vplate vtop 5e-15
Cw5 vssa vplate 2e-15
Cw6 vout vn 0.05f
Cw7 vout gate_s3n
+ 4e-16
Cw8 vn vplate 9e-17
.ends sampler
