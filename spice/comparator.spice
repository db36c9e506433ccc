* Auto-zeroed ramp comparator
.subckt comparator vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias trip_n

* bias, ibias sunk in a diode and mirrored
Xb_nd    ibias  ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror matching
Xb_np    pbias  ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA into the PMOS diode
Xb_pd    pbias  pbias  vdda   vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror matching

* phase drivers and complements
Xs_bp    sample_b phi_sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
Xs_bn    sample_b phi_sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
Xs_p     sample   sample_b   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
Xs_n     sample   sample_b   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
Xr_bp    ramp_b   phi_ramp   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
Xr_bn    ramp_b   phi_ramp   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
Xr_p     ramp     ramp_b     vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
Xr_n     ramp     ramp_b     vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
Xz_bp    zero_b   phi_zero   vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
Xz_bn    zero_b   phi_zero   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
Xz_p     zero     zero_b     vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
Xz_n     zero     zero_b     vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
Xzd_p    zero_dummy zero     vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy turns on one stage after SW2 opens
Xzd_n    zero_dummy zero     vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy turns on one stage after SW2 opens

* SW1, vin onto N1
Xsw1_n   vin    sample   n1 vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 ns to settle through 5 kohm
Xsw1_p   vin    sample_b n1 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 100 ns to settle through 5 kohm

* SW3, vramp onto N1
Xsw3_n   vramp  ramp     n1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lag under 1 ns on C1
Xsw3_p   vramp  ramp_b   n1 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 kohm at 1.0 V slow_cold

* C1, bottom plate (c1) on the driven node N1
Xc1      n2     n1     sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF, halves the SW2 residue

* SW2 and its half-size dummy on N2
Xsw2     n2     zero   n3 vssa sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ longer l for less leakage at fast_hot
Xsw2_d   n2     zero_dummy n2 vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of SW2

* U1, LVT gain stage on a PMOS source
* Keep a single current limit per stage. With a source at each rail, one of them ends up in triode and the stage
* idles at whichever mirror is weaker, which moved the U2 trip point by tens of mV from sample to sample.
Xu1_ps   n3     pbias  vdda   vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA mirror, the only current limit
Xu1_n    n3     n2     vssa   vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain about 30, lag about 4 ns

* U2, copy of U1
Xu2_ps   n4     pbias  vdda   vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same current as U1
Xu2_n    n4     n3     vssa   vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point tracks the U1 auto-zero level

* U3 and output buffer
Xu3_p    n5     n4     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load on U2
Xu3_n    n5     n4     vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ light load on U2
Xo1_p    n6     n5     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic
Xo1_n    n6     n5     vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic
Xo2_p    trip_n n6     vdda   vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the hold latch and wiring
Xo2_n    trip_n n6     vssa   vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the hold latch and wiring
.ends comparator
