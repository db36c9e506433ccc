* Output buffer

.subckt buffer_amp vdda vssa vinp vinn vout ibias

* bias diode and mirrors
Xbias   ibias  ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA in, low vdsat for the tail
Xtail   tail   ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 40 uA, sets the slew rate into the Miller capacitor
Xsink   vout   ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ about 130 uA, falling slew into 2 pF

* input pair
Xinn    mirror vinn   tail   vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ regular Vt for its lower mismatch, area limited by the kick
Xinp    stage1 vinp   tail   vssa sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ regular Vt for its lower mismatch, area limited by the kick

* mirror load
Xload_d mirror mirror vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide LVT, so stage1 sits high enough for a 1.2 V input
Xload   stage1 mirror vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches the diode

* output stage
Xdrive  vout   stage1 vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=117 l=1.5 ad=33.93 as=33.93 pd=234.58 ps=234.58 $ 6.5x the load current density, shorter than the load to keep stage1 light

* compensation
Xzero   stage1 comp   vssa sky130_fd_pr__res_high_po w=0.35 l=7 $ about 7.5 kohm, zero below the output pole for 60 deg at 0.8 V fast_hot
Xcomp   comp   vout   sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ about 2 pF, bottom plate on the output

* wire load estimate
Cw_stage1 stage1 vssa 5f
Cw_tail   tail   vssa 3f
.ends buffer_amp

.subckt buffer vdda vssa vin vout ibias
Xamp vdda vssa vin vout vout ibias buffer_amp
.ends buffer
