* Ramp slope, trim and bias outputs
* Supplies rise over the first 200 ns; t0 of frame k is at 1 us + k x 2 us, and frame 1 is measured against frame 0.
* Three ramp blocks at codes 32, 0 and 63 run side by side, each with its own supply source.
* Slopes are taken from 0.8 to 1.15 V, which code 0 reaches before clock 68; the line fit over
* 0.8 to 1.22 V uses code 63, the only ramp sure to reach 1.22 V at a slow corner.

* supplies
Vdda32 vdda32 0 pwl(0 0 200n {vdd})
Vdda0  vdda0  0 pwl(0 0 200n {vdd})
Vdda63 vdda63 0 pwl(0 0 200n {vdd})
Vssa   vssa   0 0
Vddd   vddd   0 pwl(0 0 200n {vdd})
Vssd   vssd   0 0

* references through 5 ohm with 100 pF
Vtop_src    top_src    0 {vref_top}
Vbottom_src bottom_src 0 {vref_bottom}
Vreset_src  reset_src  0 {vref_trim + 0.01}
Rtop    top_src    vref_top    5
Rbottom bottom_src vref_bottom 5
Rreset  reset_src  vreset      5
Ctop    vref_top    0 100p
Cbottom vref_bottom 0 100p
Creset  vreset      0 100p

* clock, 40 MHz, rising edge n of frame k at 1 us + k x 2 us + n x 25 ns
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Xbclk32 clk_src vssd vssd vddd vddd clk32 sky130_fd_sc_hd__buf_2
Xbclk0  clk_src vssd vssd vddd vddd clk0  sky130_fd_sc_hd__buf_2
Xbclk63 clk_src vssd vssd vddd vddd clk63 sky130_fd_sc_hd__buf_2

* ramp_reset high from power-up to clock 77, then from clock 68 to clock 77 of every frame
Vreset_ctl reset_ctl_src 0 pwl(0 {vdd} 925.3n {vdd} 925.4n 0
+ 2700.3n 0 2700.4n {vdd} 2925.3n {vdd} 2925.4n 0
+ 4700.3n 0 4700.4n {vdd})
Xbreset reset_ctl_src vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2

* static trim levels
Xbhigh vddd vssd vssd vddd vddd trim_high sky130_fd_sc_hd__buf_2
Xblow  vssd vssd vssd vddd vddd trim_low  sky130_fd_sc_hd__buf_2

* ramp blocks at codes 32, 0 and 63
Xramp32 vdda32 vssa clk32 vref_top vref_bottom vreset ramp_reset
+ trim_high trim_low trim_low trim_low trim_low trim_low
+ vramp32 icomp32 ibuf32 ramp
Xramp0 vdda0 vssa clk0 vref_top vref_bottom vreset ramp_reset
+ trim_low trim_low trim_low trim_low trim_low trim_low
+ vramp0 icomp0 ibuf0 ramp
Xramp63 vdda63 vssa clk63 vref_top vref_bottom vreset ramp_reset
+ trim_high trim_high trim_high trim_high trim_high trim_high
+ vramp63 icomp63 ibuf63 ramp

* comparator switch on each ramp
Cload32 vramp32 0 50f
Cload0  vramp0  0 50f
Cload63 vramp63 0 50f

* bias loads, the NMOS diodes of the comparator and the buffer
Vicomp32 icomp32 icomp32_diode 0
Vibuf32  ibuf32  ibuf32_diode  0
Xdcomp32 icomp32_diode icomp32_diode vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf32  ibuf32_diode  ibuf32_diode  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcomp0  icomp0  icomp0  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf0   ibuf0   ibuf0   vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcomp63 icomp63 icomp63 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf63  ibuf63  ibuf63  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vramp32) v(vramp0) v(vramp63) v(vreset) i(Vdda32) i(Vicomp32) i(Vibuf32)
.tran 0.5n 4.75u

.control
set num_threads=1
run
let failed = 0
let t0 = 3u
let t_frame_start = 2.7u
let t_frame_stop = 4.7u

* crossings of 0.8 and 1.22 V in the measured frame
let t32_low = 0
let t32_high = 0
let t0_low = 0
let t0_high = 0
let t63_low = 0
let t63_high = 0
meas tran t32_low when v(vramp32)=0.8 rise=last
meas tran t32_high when v(vramp32)=1.15 rise=last
meas tran t0_low when v(vramp0)=0.8 rise=last
meas tran t0_high when v(vramp0)=1.15 rise=last
meas tran t63_low when v(vramp63)=0.8 rise=last
meas tran t63_high when v(vramp63)=1.15 rise=last
if t32_low < t_frame_start
  let failed = failed + 1
end
if t0_low < t_frame_start
  let failed = failed + 1
end
if t63_low < t_frame_start
  let failed = failed + 1
end
if failed > 0
  echo "a ramp did not cross 0.8 V in the measured frame"
  quit 1
end
if t32_high < t32_low
  let failed = failed + 1
end
if t0_high < t0_low
  let failed = failed + 1
end
if t63_high < t63_low
  let failed = failed + 1
end
if failed > 0
  echo "a ramp did not reach 1.15 V"
  quit 1
end

* slopes from the crossings
let slope_v_per_us = 0.35/(1e6*(t32_high - t32_low))
let slope0 = 0.35/(1e6*(t0_high - t0_low))
let slope63 = 0.35/(1e6*(t63_high - t63_low))
let trim_low_pct = 100*(slope0/slope_v_per_us - 1)
let trim_high_pct = 100*(slope63/slope_v_per_us - 1)
let lsb_pct = (trim_high_pct - trim_low_pct)/63

* least-squares line over 0.8 to 1.22 V, worst deviation from it
let t63_top = 0
meas tran t63_top when v(vramp63)=1.22 rise=last
if t63_top < t63_low
  echo "code 63 did not reach 1.22 V"
  quit 1
end
* Centre time and voltage before averaging the products. Uncentred products cancel to about one
* part in seventy, which magnifies the endpoint error of meas avg into most of a millivolt.
let tm = (t63_low + t63_top)/2
let tc = time - tm
let vc = v(vramp63) - 1.01
let tcvc = tc*vc
let tc2 = tc*tc
meas tran tc_avg avg tc from=$&t63_low to=$&t63_top
meas tran vc_avg avg vc from=$&t63_low to=$&t63_top
meas tran tcvc_avg avg tcvc from=$&t63_low to=$&t63_top
meas tran tc2_avg avg tc2 from=$&t63_low to=$&t63_top
let fit_slope = (tcvc_avg - tc_avg*vc_avg)/(tc2_avg - tc_avg*tc_avg)
let fit_offset = vc_avg - fit_slope*tc_avg
let deviation = vc - fit_offset - fit_slope*tc
meas tran deviation_max max deviation from=$&t63_low to=$&t63_top
meas tran deviation_min min deviation from=$&t63_low to=$&t63_top
let nonlinearity_mv = 1000*max(abs(deviation_max), abs(deviation_min))

* start of the ramp at t0
meas tran ramp_t0 find v(vramp32) at=$&t0
meas tran reset_t0 find v(vreset) at=$&t0
let start_mv = 1000*(ramp_t0 - reset_t0)

* bias outputs and supply current over the frame
meas tran icomp avg i(Vicomp32) from=$&t_frame_start to=$&t_frame_stop
meas tran ibuf avg i(Vibuf32) from=$&t_frame_start to=$&t_frame_stop
meas tran isupply avg i(Vdda32) from=$&t_frame_start to=$&t_frame_stop
let ibias_comparator_ua = 1e6*icomp
let ibias_buffer_ua = 1e6*ibuf
let current_ua = -1e6*isupply

* earlier frame, to show the slope has settled
let t32_prev_low = 0
let t32_prev_high = 0
meas tran t32_prev_low when v(vramp32)=0.8 rise=1
meas tran t32_prev_high when v(vramp32)=1.15 rise=1
let slope_previous = 0.35/(1e6*(t32_prev_high - t32_prev_low))

echo "slope_previous_frame = $&slope_previous"
echo "slope_code0 = $&slope0"
echo "slope_code63 = $&slope63"
echo "slope_v_per_us = $&slope_v_per_us"
echo "start_mv = $&start_mv"
echo "nonlinearity_mv = $&nonlinearity_mv"
echo "ibias_comparator_ua = $&ibias_comparator_ua"
echo "ibias_buffer_ua = $&ibias_buffer_ua"
echo "current_ua = $&current_ua"
echo "trim_low_pct = $&trim_low_pct"
echo "trim_high_pct = $&trim_high_pct"
echo "lsb_pct = $&lsb_pct"
.endc
.end
