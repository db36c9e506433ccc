* Output buffer

.subckt buffer_amp vdda vssa vinp vinn vout ibias

* bias diode and mirrors
Xbias   ibias  ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA in, low vdsat for the tail
Xtail   tail   ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, 2x the diode
Xsink   vout   ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ about 110 uA, sized for 150 uA in all

* input pair
Xinn    mirror vinn   tail   vssa sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.5 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ small gate charge, the open hold node sees it
Xinp    stage1 vinp   tail   vssa sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.5 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ small gate charge, the open hold node sees it

* mirror load
Xload_d mirror mirror vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ LVT and wide, so stage1 sits high enough for a 1.2 V input
Xload   stage1 mirror vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches the diode

* output stage
Xdrive  vout   stage1 vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=144 l=1.5 ad=41.76 as=41.76 pd=288.58 ps=288.58 $ 12x the load current, shorter than the load to keep stage1 light

* compensation
Xzero   stage1 comp   vssa sky130_fd_pr__res_high_po_0p35 l=5.5 $ about 6 kohm, zero placed near the output pole
Xcomp   comp   vout   sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.3 pF, bottom plate on the output

* wire load estimate
Cw_stage1 stage1 vssa 5f
Cw_tail   tail   vssa 3f
.ends buffer_amp

.subckt buffer vdda vssa vin vout ibias
Xamp vdda vssa vin vout vout ibias buffer_amp
.ends buffer
