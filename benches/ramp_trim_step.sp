* Ramp trim step
* Four ramp blocks run side by side. One steps its slope code from 32 to 23 and another from 23 to
* 41, both at clock 68 before frame 0, whose t0 is at 1 us; the other two hold codes 23 and 41 from
* the start. The stepped ramps in frame 0 are compared with the held ones in the same frame,
* because the blocks share one time grid. Frames of one block read after a settled start scatter
* by up to 0.05 % at typical at this time step, more than the step itself leaves.

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0

* references through 5 ohm with 100 pF
Vtop_src    top_src    0 {vref_top}
Vbottom_src bottom_src 0 {vref_bottom}
Vreset_src  reset_src  0 {vref_trim + 0.01}
Rtop    top_src    vref_top    5
Rbottom bottom_src vref_bottom 5
Rreset  reset_src  vreset      5
Ctop    vref_top    0 100p
Cbottom vref_bottom 0 100p

* the ladder's tap string on the reference pins, as in the unit: about 120 uA
* from vref_top to vref_bottom, which moves each pin by about 0.6 mV
Xstring vssa vref_bottom vref_top
+ string_tap1 string_tap2 string_tap3 string_tap4 string_tap5 string_tap6 string_tap7 string_tap8 string_tap9 string_tap10 string_tap11 string_tap12 string_tap13 string_tap14 string_tap15 string_tap16 string_tap17 string_tap18 string_tap19 string_tap20 string_tap21 string_tap22 string_tap23 string_tap24 string_tap25 string_tap26 string_tap27 string_tap28 string_tap29 string_tap30 ladder_string

Creset  vreset      0 100p

* clock, 40 MHz, rising edge n of frame k at 1 us + k x 2 us + n x 25 ns
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Xbclk_down clk_src vssd vssd vddd vddd clk_down sky130_fd_sc_hd__buf_2
Xbclk_up   clk_src vssd vssd vddd vddd clk_up   sky130_fd_sc_hd__buf_2
Xbclk_23   clk_src vssd vssd vddd vddd clk_23   sky130_fd_sc_hd__buf_2
Xbclk_41   clk_src vssd vssd vddd vddd clk_41   sky130_fd_sc_hd__buf_2

* ramp_reset high up to clock 77 of frame -1, then from clock 68 to clock 77 of every frame
Vreset_ctl reset_ctl_src 0 pulse({vdd} 0 925.4n 100p 100p 1774.9n 2u)
Xbreset reset_ctl_src vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2

* trim levels, static and stepped at clock 68 of frame -1
Xtie vssd vssd vddd vddd trim_high trim_low sky130_fd_sc_hd__conb_1
Vstep_rise step_rise_src 0 pwl(0 0 700.3n 0 700.4n {vdd})
Vstep_fall step_fall_src 0 pwl(0 {vdd} 700.3n {vdd} 700.4n 0)
Xbrise step_rise_src vssd vssd vddd vddd step_rise sky130_fd_sc_hd__buf_2
Xbfall step_fall_src vssd vssd vddd vddd step_fall sky130_fd_sc_hd__buf_2

* code 32 to 23 (100000 to 010111), 23 to 41 (010111 to 101001), 23 and 41 held
Xramp_down vdda vssa clk_down vref_top vref_bottom vreset ramp_reset
+ step_fall step_rise trim_low step_rise step_rise step_rise
+ vramp_down icomp_down ibuf_down ramp
Xramp_up vdda vssa clk_up vref_top vref_bottom vreset ramp_reset
+ step_rise step_fall step_rise step_fall step_fall trim_high
+ vramp_up icomp_up ibuf_up ramp
Xramp_23 vdda vssa clk_23 vref_top vref_bottom vreset ramp_reset
+ trim_low trim_high trim_low trim_high trim_high trim_high
+ vramp_23 icomp_23 ibuf_23 ramp
Xramp_41 vdda vssa clk_41 vref_top vref_bottom vreset ramp_reset
+ trim_high trim_low trim_high trim_low trim_low trim_high
+ vramp_41 icomp_41 ibuf_41 ramp

* comparator switch on each ramp
Cload_down vramp_down 0 50f
Cload_up   vramp_up   0 50f
Cload_23   vramp_23   0 50f
Cload_41   vramp_41   0 50f

* bias loads, the NMOS diodes of the comparator and the buffer
Xdcomp_down icomp_down icomp_down vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf_down  ibuf_down  ibuf_down  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcomp_up   icomp_up   icomp_up   vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf_up    ibuf_up    ibuf_up    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcomp_23   icomp_23   icomp_23   vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf_23    ibuf_23    ibuf_23    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdcomp_41   icomp_41   icomp_41   vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdbuf_41    ibuf_41    ibuf_41    vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start each reference loop from its operating point, with a resistor from the
* summing node to 2 vref_bottom - vref_top standing in for the switched-capacitor
* unit (five MIM units of 3.8 um). It is 1/(C f), which the unit's average
* current meets within 0.6 % at the four corners. The resistor is
* cut off at 10 ps, and the loop takes up the rest before the codes step.
.param standin_res = {1/(40e6*5*sw_cap_mim_ca*(3.8 + 1e6*sw_cap_mim_dw)**2)}
Vstandin_level standin_level 0 {2*vref_bottom - vref_top}
Vstandin_on standin_on 0 pwl(0 1 10p 0)
Bstandin_down xramp_down.sum standin_level i = v(xramp_down.sum, standin_level)*v(standin_on)/{standin_res}
Bstandin_up   xramp_up.sum   standin_level i = v(xramp_up.sum, standin_level)*v(standin_on)/{standin_res}
Bstandin_23   xramp_23.sum   standin_level i = v(xramp_23.sum, standin_level)*v(standin_on)/{standin_res}
Bstandin_41   xramp_41.sum   standin_level i = v(xramp_41.sum, standin_level)*v(standin_on)/{standin_res}

.save v(vramp_down) v(vramp_up) v(vramp_23) v(vramp_41)
.tran 0.5n 2.7u

.control
set num_threads=1
echo "simulating the code steps"
run
let failed = 0

* crossings of 0.8 and 1.15 V in frame 0
let slope = vector(4)
let index = 0
foreach name down up 23 41
  let t_low = 0
  let t_high = 0
  meas tran t_low when v(vramp_$name)=0.8 rise=1 td=0.9u
  meas tran t_high when v(vramp_$name)=1.15 rise=1 td=0.9u
  if t_low < 0.9u | t_high < t_low | t_high > 2.7u
    echo "ramp $name: no clean ramp in frame 0"
    let failed = failed + 1
  else
    let slope[index] = 0.35/(1e6*(t_high - t_low))
  end
  let index = index + 1
end
if failed > 0
  quit 1
end

* stepped ramps against the held ones
let slope_down = slope[0]
let slope_up = slope[1]
let slope_code23 = slope[2]
let slope_code41 = slope[3]
let settle_down_pct = 100*(slope_down/slope_code23 - 1)
let settle_up_pct = 100*(slope_up/slope_code41 - 1)
let step_settle_pct = max(abs(settle_down_pct), abs(settle_up_pct))

echo "slope_code23 = $&slope_code23"
echo "slope_code41 = $&slope_code41"
echo "settle_down_pct = $&settle_down_pct"
echo "settle_up_pct = $&settle_up_pct"
echo "step_settle_pct = $&step_settle_pct"
.endc
.end
