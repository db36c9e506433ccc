* Output buffer
.subckt buffer vdda vssa vcm vn vout ibias

* bias diode and mirrors
Xbias    ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA in, low vdsat for the tail
Xtail    tail ibias vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 40 uA, stage 1 slews the track kick into the Miller capacitor
Xsink    vout ibias vssa vssa sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ 300 uA, output pole well above the unity-gain frequency

* input pair, non-inverting input on vcm
Xinn     mirror vn tail vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ moderate inversion (gm/Id about 12), 30 fF on vn, offset cancels
Xinp     stage1 vcm tail vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ moderate inversion (gm/Id about 12), 30 fF on vn, offset cancels

* mirror load
Xload_d  mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long, for the first-stage gain
Xload    stage1 mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the diode

* output stage
Xdrive   vout stage1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ about 2.4 mS at the 300 uA of the sink

* compensation
Xzero    stage1 comp vssa sky130_fd_pr__res_high_po w=0.35 l=4 $ about 4 kohm, zero near the unity-gain frequency, not below it
Xcomp    comp   vout sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF, bottom plate on the output

* wire load estimate
Cw_stage1 stage1 vssa 5f
Cw_tail   tail   vssa 3f
.ends buffer
