* Output buffer

.subckt buffer_amp vdda vssa vinp vinn vout ibias

* bias diode and mirrors
Xbias   ibias  ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA in, low vdsat for the tail
Xtail   tail   ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 uA, 2x the diode
Xsink   vout   ibias  vssa   vssa sky130_fd_pr__nfet_01v8 w=44 l=1 ad=12.76 as=12.76 pd=88.58 ps=88.58 $ about 110 uA, sized for 150 uA in all

* input pair
Xinn    mirror vinn   tail   vssa sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 144 um2 for 0.5 mV offset sigma, weak inversion
Xinp    stage1 vinp   tail   vssa sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 144 um2 for 0.5 mV offset sigma, weak inversion

* mirror load
Xload_d mirror mirror vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ LVT keeps stage1 high for a 1.2 V input, long for offset and gain
Xload   stage1 mirror vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches the diode

* output stage
Xdrive  vout   stage1 vdda   vdda sky130_fd_pr__pfet_01v8_lvt w=54 l=1.5 ad=15.66 as=15.66 pd=108.58 ps=108.58 $ shorter than the load to keep stage1 light, offset under 0.3 mV

* compensation
Xzero   stage1 comp   vssa sky130_fd_pr__res_high_po_0p35 l=5.5 $ about 6 kohm, zero placed near the output pole
Xcomp   vout   comp   sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, bottom plate on the compensation node

* wire load estimate
Cw_stage1 stage1 vssa 5f
Cw_tail   tail   vssa 3f
.ends buffer_amp

.subckt buffer vdda vssa vin vout ibias
Xamp vdda vssa vin vout vout ibias buffer_amp
.ends buffer
