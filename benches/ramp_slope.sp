* Ramp slope, trim and bias outputs
* One ramp block reads code 32 in frame 0, code 63 in frame 1 and code 0 in frame 2, with the code
* stepped at clock 68 while the ramp is held in reset. t0 of frame k is at 1.5 us + k x 2 us.
* Slopes are taken from 0.8 to 1.15 V, which code 0 reaches before clock 68; the line fit over
* 0.8 to 1.22 V uses code 63, the only code sure to reach 1.22 V at a slow corner.

* supplies, the ramp's own apart
Vdda_ramp vdda_ramp 0 {vdd}
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vdrain drain_level 0 {vdd/2}

* references through 5 ohm with 100 pF
Vtop_src    top_src    0 {vref_top}
Vbottom_src bottom_src 0 {vref_bottom}
Vtrim_src   trim_src   0 {vref_trim}
Rtop    top_src    vref_top    5
Rbottom bottom_src vref_bottom 5
Rtrim   trim_src   vref_trim   5
Ctop    vref_top    0 100p
Cbottom vref_bottom 0 100p
Ctrim   vref_trim   0 100p

* the ladder's tap string on the reference pins, as in the unit: about 120 uA
* from vref_top to vref_bottom, which moves each pin by about 0.6 mV
Xstring vssa vref_bottom vref_top
+ string_tap1 string_tap2 string_tap3 string_tap4 string_tap5 string_tap6 string_tap7 string_tap8 string_tap9 string_tap10 string_tap11 string_tap12 string_tap13 string_tap14 string_tap15 string_tap16 string_tap17 string_tap18 string_tap19 string_tap20 string_tap21 string_tap22 string_tap23 string_tap24 string_tap25 string_tap26 string_tap27 string_tap28 string_tap29 string_tap30 ladder_string
* route from the ramp to the comparator, the unit's wire load estimate
Cw_vramp vramp vssa 10f

* clock, 40 MHz, rising edge n of frame k at 1.5 us + k x 2 us + n x 25 ns
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Xbclk clk_src vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2

* ramp_reset high from clock 68 to clock 77 of every frame, from frame -1 on
Vreset_ctl reset_ctl_src 0 pulse(0 {vdd} 1200.4n 100p 100p 224.9n 2u)
Xbreset reset_ctl_src vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2

* slope code 32, then 63 from clock 68 of frame 0, then 0 from clock 68 of frame 1
Xtie vssd vssd vddd vddd tie_high tie_low sky130_fd_sc_hd__conb_1
Vmsb msb_src 0 pwl(0 {vdd} 5200.3n {vdd} 5200.4n 0)
Vlsb lsb_src 0 pwl(0 0 3200.3n 0 3200.4n {vdd} 5200.3n {vdd} 5200.4n 0)
Xbmsb msb_src vssd vssd vddd vddd code_msb sky130_fd_sc_hd__buf_2
Xblsb lsb_src vssd vssd vddd vddd code_lsb sky130_fd_sc_hd__buf_2
Xramp vdda_ramp vssa clk vref_top vref_bottom vreset ramp_reset
+ code_msb code_lsb code_lsb code_lsb code_lsb code_lsb
+ vramp icomp ibuf ramp

* reset level from the offset tree at code 8
Xoffset vdda vssa vref_trim vref_bottom tie_high tie_low tie_low tie_low vreset ladder_offset

* comparator on vramp, its input above the window
Vph_ramp   ph_ramp_src   0 pulse({vdd} 0 1200n 100p 100p 149.9n 2u)
Vph_sample ph_sample_src 0 pulse(0 {vdd} 1225n 100p 100p 99.9n 2u)
Vph_zero   ph_zero_src   0 pulse(0 {vdd} 1225n 100p 100p 74.9n 2u)
Xbph_ramp   ph_ramp_src   vssd vssd vddd vddd phi_ramp   sky130_fd_sc_hd__buf_2
Xbph_sample ph_sample_src vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2
Xbph_zero   ph_zero_src   vssd vssd vddd vddd phi_zero   sky130_fd_sc_hd__buf_2
Vin vin_src 0 1.3
Rin vin_src vin 5k
Vicomp icomp icomp_load 0
Xcomparator vdda vssa vin vramp phi_sample phi_zero phi_ramp icomp_load trip_n comparator
Xtrip_load trip_n vssd vssd vddd vddd trip_out sky130_fd_sc_hd__inv_1

* buffer bias input, diode, tail and sink
Vibuf ibuf ibuf_load 0
Xbuf_diode ibuf_load   ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuf_tail  drain_level ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xbuf_sink  drain_level ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* Start from the reference loop's operating point, with a resistor from the
* summing node to 2 vref_bottom - vref_top standing in for the switched-capacitor
* unit (five MIM units of 3.8 um). It is 1/(C f), which the unit's average
* current meets within 0.6 % at the four corners. The resistor is
* cut off at 10 ps, and the loop takes up the rest before the ramp is released at
* 1.425 us. Released at 0.925 us, three mismatch samples at slow_cold read up to 0.03 % low.
.param standin_res = {1/(40e6*5*sw_cap_mim_ca*(3.8 + 1e6*sw_cap_mim_dw)**2)}
Vstandin_level standin_level 0 {2*vref_bottom - vref_top}
Vstandin_on standin_on 0 pwl(0 1 10p 0)
Bstandin xramp.sum standin_level i = v(xramp.sum, standin_level)*v(standin_on)/{standin_res}

* The ramp starts in its rise at 0.93 V, so that its reset before frame 0 discharges
* it into the offset tree as in every later frame. From rest, the start in frame 0
* read 0.12 mV low at slow_cold.
.ic v(vramp)={vref_trim + 0.16}

.save v(vramp) v(vreset) v(xramp.xcore.mirror_gate) i(Vdda_ramp) i(Vicomp) i(Vibuf)

.control
set num_threads=1
echo "simulating codes 32, 63 and 0 in three frames"
tran 0.5n 7.2u
let failed = 0

* Check that the loop has settled: the mirror gate over frame 1 against frame
* 0. It catches an operating point far from the loop's, such as its zero-current
* state with the gate near vdda. Settled frames differ by up to 0.22 mV at these
* time steps (fast_hot at its trim conditions), so the bound is 1 mV.
let gate_first = 0
let gate_second = 0
meas tran gate_first avg v(xramp.xcore.mirror_gate) from=1.5u to=3.2u
meas tran gate_second avg v(xramp.xcore.mirror_gate) from=3.5u to=5.2u
let gate_step_uv = 1e6*(gate_second - gate_first)
echo "mirror gate moved by $&gate_step_uv uV from frame 0 to frame 1"
if gate_first = 0 | gate_second = 0 | abs(gate_step_uv) > 1000
  echo "the reference loop has not settled"
  quit 1
end

* crossings of 0.8 and 1.15 V in each frame
let slope = vector(3)
let t_low = vector(3)
let frame = 0
while frame < 3
  let td = 1.4u + 2u*frame
  let tend = td + 1.8u
  let t_start = 0
  let t_stop = 0
  meas tran t_start when v(vramp)=0.8 rise=1 td=$&td
  meas tran t_stop when v(vramp)=1.15 rise=1 td=$&td
  if t_start < td | t_stop < t_start | t_stop > tend
    echo "no clean ramp from 0.8 to 1.15 V in frame $&frame"
    let failed = failed + 1
  else
    let slope[frame] = 0.35/(1e6*(t_stop - t_start))
    let t_low[frame] = t_start
  end
  let frame = frame + 1
end
if failed > 0
  quit 1
end

* slopes and trim range
let slope_v_per_us = slope[0]
let slope63 = slope[1]
let slope0 = slope[2]
let trim_low_pct = 100*(slope0/slope_v_per_us - 1)
let trim_high_pct = 100*(slope63/slope_v_per_us - 1)
let lsb_pct = (trim_high_pct - trim_low_pct)/63

* least-squares line over 0.8 to 1.22 V at code 63, worst deviation from it
let t63_low = t_low[1]
let t63_top = 0
meas tran t63_top when v(vramp)=1.22 rise=1 td=3.4u
if t63_top < t63_low | t63_top > 5.2u
  echo "code 63 did not reach 1.22 V"
  quit 1
end
* Centre time and voltage before averaging the products. Uncentred products cancel to about one
* part in seventy, which magnifies the endpoint error of meas avg into most of a millivolt.
let tm = (t63_low + t63_top)/2
let tc = time - tm
let vc = v(vramp) - 1.01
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

* start of the ramp at t0 of frame 0
let ramp_t0 = 0
let reset_t0 = 0
meas tran ramp_t0 find v(vramp) at=1.5u
meas tran reset_t0 find v(vreset) at=1.5u
if ramp_t0 = 0 | reset_t0 = 0
  echo "ramp start measure failed"
  quit 1
end
let start_mv = 1000*(ramp_t0 - reset_t0)

* bias outputs and supply current over frame 0
let icomp = 0
let ibuf = 0
let isupply = 0
meas tran icomp avg i(Vicomp) from=1.2u to=3.2u
meas tran ibuf avg i(Vibuf) from=1.2u to=3.2u
meas tran isupply avg i(Vdda_ramp) from=1.2u to=3.2u
if icomp <= 0 | ibuf <= 0 | isupply >= 0
  echo "bias or supply current measure failed"
  quit 1
end
let ibias_comparator_ua = 1e6*icomp
let ibias_buffer_ua = 1e6*ibuf
let current_ua = -1e6*isupply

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
