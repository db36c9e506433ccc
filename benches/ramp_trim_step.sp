* Ramp trim step
* Two ramp blocks run side by side, each with its own supply source. One steps its slope code
* from 32 to 23 and the other from 23 to 41, both at clock 68 of the frame whose t0 is at 7 us.
* Supplies rise over the first 200 ns and t0 of frame k is at 1 us + k x 2 us. Start-up takes
* about 6 us at slow_cold, so the step waits for it. The ramps after the step start at 8.925,
* 10.925 and 12.925 us, and the first is compared with the third.

* supplies
Vdda_down vdda_down 0 pwl(0 0 200n {vdd})
Vdda_up   vdda_up   0 pwl(0 0 200n {vdd})
Vssa      vssa      0 0
Vddd      vddd      0 pwl(0 0 200n {vdd})
Vssd      vssd      0 0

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
Xbclk_down clk_src vssd vssd vddd vddd clk_down sky130_fd_sc_hd__buf_2
Xbclk_up   clk_src vssd vssd vddd vddd clk_up   sky130_fd_sc_hd__buf_2

* ramp_reset high from power-up to clock 77, then from clock 68 to clock 77 of every frame
Vreset_ctl reset_ctl_src 0 pwl(0 {vdd} 925.3n {vdd} 925.4n 0
+ 2700.3n 0 2700.4n {vdd} 2925.3n {vdd} 2925.4n 0
+ 4700.3n 0 4700.4n {vdd} 4925.3n {vdd} 4925.4n 0
+ 6700.3n 0 6700.4n {vdd} 6925.3n {vdd} 6925.4n 0
+ 8700.3n 0 8700.4n {vdd} 8925.3n {vdd} 8925.4n 0
+ 10700.3n 0 10700.4n {vdd} 10925.3n {vdd} 10925.4n 0
+ 12700.3n 0 12700.4n {vdd} 12925.3n {vdd} 12925.4n 0
+ 14700.3n 0 14700.4n {vdd})
Xbreset reset_ctl_src vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2

* trim levels, static and stepped at clock 68 of the frame at 7 us
Vstep_rise step_rise_src 0 pwl(0 0 8700.3n 0 8700.4n {vdd})
Vstep_fall step_fall_src 0 pwl(0 {vdd} 8700.3n {vdd} 8700.4n 0)
Xbrise step_rise_src vssd vssd vddd vddd step_rise sky130_fd_sc_hd__buf_2
Xbfall step_fall_src vssd vssd vddd vddd step_fall sky130_fd_sc_hd__buf_2
Xbhigh vddd vssd vssd vddd vddd trim_high sky130_fd_sc_hd__buf_2
Xblow  vssd vssd vssd vddd vddd trim_low  sky130_fd_sc_hd__buf_2

* code 32 to 23 (100000 to 010111) and 23 to 41 (010111 to 101001)
Xramp_down vdda_down vssa clk_down vref_top vref_bottom vreset ramp_reset
+ step_fall step_rise trim_low step_rise step_rise step_rise
+ vramp_down icomp_down ibuf_down ramp
Xramp_up vdda_up vssa clk_up vref_top vref_bottom vreset ramp_reset
+ step_rise step_fall step_rise step_fall step_fall trim_high
+ vramp_up icomp_up ibuf_up ramp

* comparator switch on each ramp
Cload_down vramp_down 0 50f
Cload_up   vramp_up   0 50f

* bias loads, the NMOS diodes of the comparator and the buffer
Xdcomp_down icomp_down icomp_down vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf_down  ibuf_down  ibuf_down  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcomp_up   icomp_up   icomp_up   vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf_up    ibuf_up    ibuf_up    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(vramp_down) v(vramp_up)
.tran 0.5n 14.75u

.control
set num_threads=1
echo "simulating the code steps"
run
let failed = 0

* crossings of 0.8 and 1.15 V in the frame before the step and the three after it
let frame_start = vector(4)
let frame_start[0] = 6.9u
let frame_start[1] = 8.9u
let frame_start[2] = 10.9u
let frame_start[3] = 12.9u
let slope_down = vector(4)
let slope_up = vector(4)
let k = 0
while k < 4
  let td = frame_start[k]
  let tend = td + 1.8u
  let t_low = 0
  let t_high = 0
  meas tran t_low when v(vramp_down)=0.8 rise=1 td=$&td
  meas tran t_high when v(vramp_down)=1.15 rise=1 td=$&td
  if t_low < td | t_high < t_low | t_high > tend
    echo "code 32 to 23: no clean ramp in the frame from $&td s"
    let failed = failed + 1
  else
    let slope_down[k] = 0.35/(1e6*(t_high - t_low))
  end
  let t_low = 0
  let t_high = 0
  meas tran t_low when v(vramp_up)=0.8 rise=1 td=$&td
  meas tran t_high when v(vramp_up)=1.15 rise=1 td=$&td
  if t_low < td | t_high < t_low | t_high > tend
    echo "code 23 to 41: no clean ramp in the frame from $&td s"
    let failed = failed + 1
  else
    let slope_up[k] = 0.35/(1e6*(t_high - t_low))
  end
  let k = k + 1
end
if failed > 0
  quit 1
end

* first frame after the step against the third
let settle_down_pct = 100*(slope_down[1]/slope_down[3] - 1)
let settle_up_pct = 100*(slope_up[1]/slope_up[3] - 1)
let step_settle_pct = max(abs(settle_down_pct), abs(settle_up_pct))
let second_down_pct = 100*(slope_down[2]/slope_down[3] - 1)
let second_up_pct = 100*(slope_up[2]/slope_up[3] - 1)

let before_down = slope_down[0]
let after_down = slope_down[3]
let before_up = slope_up[0]
let after_up = slope_up[3]
echo "slope_code32 = $&before_down"
echo "slope_code23 = $&after_down"
echo "slope_code23_before = $&before_up"
echo "slope_code41 = $&after_up"
echo "settle_down_pct = $&settle_down_pct"
echo "settle_up_pct = $&settle_up_pct"
echo "second_frame_down_pct = $&second_down_pct"
echo "second_frame_up_pct = $&second_up_pct"
echo "step_settle_pct = $&step_settle_pct"
.endc
.end
