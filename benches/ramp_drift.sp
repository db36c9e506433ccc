* Ramp slope drift

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vdrain drain_level 0 {vdd/2}
Vtrimv trim_supply 0 {trim_vdd}
Vtrimt trim_temperature 0 {trim_temp}

* A third run at cold_temp and the corner's supply when cold_run is 1: on a die
* of the hot corner it gives the drift at the cold end from the same mismatch draw
.param cold_run = 0
.param cold_temp = 0
Vcoldr cold_run_flag 0 {cold_run}
Vcoldt cold_temperature 0 {cold_temp}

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

* slope code 32 in frame 0, 40 from clock 68 of frame 0
Xtie vssd vssd vddd vddd trim_high trim_low sky130_fd_sc_hd__conb_1
Vcode_step code_step_src 0 pwl(0 0 3200.3n 0 3200.4n {vdd})
Xbcode code_step_src vssd vssd vddd vddd code_step sky130_fd_sc_hd__buf_2
Xramp vdda vssa clk vref_top vref_bottom vreset ramp_reset
+ trim_high trim_low code_step trim_low trim_low trim_low
+ vramp icomp ibuf ramp

* reset level from the offset tree at code 8
Xoffset vdda vssa vref_trim vref_bottom trim_high trim_low trim_low trim_low vreset ladder_offset

* The ramp drives a real comparator with its phases, because the comparator's
* switch and C1 slow the ramp by about 1 % against a 50 fF estimate. Its input
* sits above the window, so that it does not trip and kick the ramp while the
* slope is read, as in a trim reading at 1.2 V.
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
* cut off over 100 ps, and the loop takes up the rest before the ramp is released at
* 1.425 us. Released at 0.925 us, three mismatch samples at slow_cold read up to 0.03 % low.
* Cut off in 10 ps, one slow_hot sample's run at the trim conditions stopped at
* 0.1 ns with too small a time step.
.param standin_res = {1/(40e6*5*sw_cap_mim_ca*(3.8 + 1e6*sw_cap_mim_dw)**2)}
Vstandin_level standin_level 0 {2*vref_bottom - vref_top}
Vstandin_on standin_on 0 pwl(0 1 100p 0)
Bstandin xramp.sum standin_level i = v(xramp.sum, standin_level)*v(standin_on)/{standin_res}

* The ramp starts in its rise at 0.93 V, so that its reset before frame 0 discharges
* it into the offset tree as in every later frame. From rest, the start in frame 0
* read 0.12 mV low at slow_cold.
.ic v(vramp)={vref_trim + 0.16}

.save v(vramp) v(vreset) v(xramp.xcore.mirror_gate) i(Vicomp) i(Vibuf) v(trim_supply) v(trim_temperature)
+ v(vdda) v(cold_run_flag) v(cold_temperature)

.control
set num_threads=1

* Run at the corner, then at the trim conditions, which keeps the mismatch draw,
* then at the cold temperature and the corner's supply if asked
let failed = 0
let k = 0
let runs = 2
while k < runs
  if k = 1
    let cold_wanted = v(cold_run_flag)[0]
    if cold_wanted > 0.5
      let runs = 3
    end
    let corner_v = v(vdda)[0]
    set corner_supply = "$&corner_v"
    let trim_v = v(trim_supply)[0]
    let trim_t = v(trim_temperature)[0]
    alterparam vdd = $&trim_v
    reset
    option temp = $&trim_t
    echo "simulating at the trim conditions, $&trim_v V and $&trim_t C"
  end
  if k = 2
    let cold_t = v(cold_temperature)[0]
    alterparam vdd = $corner_supply
    reset
    option temp = $&cold_t
    echo "simulating at the cold temperature, $corner_supply V and $&cold_t C"
  end
  if k = 0
    echo "simulating at the corner"
  end
  tran 0.5n 5.2u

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
    let failed = failed + 1
  end

* Slopes from 0.8 to 1.15 V at code 32 in frame 0 and at code 40 in frame 1.
* The ramp is reset at clock 68, 1.70 us after t0, and at code 32 a sample 5 %
* slow at slow_cold reaches 1.2 V only at that edge, so the read stops at 1.15 V.
  let slope = vector(2)
  let frame = 0
  while frame < 2
    let td = 1.4u + 2u*frame
    let tend = td + 1.8u
    let t_low = 0
    let t_high = 0
    meas tran t_low when v(vramp)=0.8 rise=1 td=$&td
    meas tran t_high when v(vramp)=1.15 rise=1 td=$&td
    if t_low < td | t_high < t_low | t_high > tend
      echo "no clean ramp in frame $&frame"
      let failed = failed + 1
    else
      let slope[frame] = 0.35/(1e6*(t_high - t_low))
    end
    let frame = frame + 1
  end

* ramp start at t0 of frame 0 against vreset
  let ramp_t0 = 0
  let reset_t0 = 0
  meas tran ramp_t0 find v(vramp) at=1.5u
  meas tran reset_t0 find v(vreset) at=1.5u
  if ramp_t0 = 0 | reset_t0 = 0
    echo "ramp start measure failed"
    let failed = failed + 1
  end
  let start = 1000*(ramp_t0 - reset_t0)

* bias outputs over frame 0
  let icomp_avg = 0
  let ibuf_avg = 0
  meas tran icomp_avg avg i(Vicomp) from=1.2u to=3.2u
  meas tran ibuf_avg avg i(Vibuf) from=1.2u to=3.2u
  if icomp_avg <= 0 | ibuf_avg <= 0
    echo "bias output measure failed"
    let failed = failed + 1
  end

  let slope32 = slope[0]
  let slope40 = slope[1]
  let icomp_ua = 1e6*icomp_avg
  let ibuf_ua = 1e6*ibuf_avg
  if k = 0
    set slope_corner = "$&slope32"
    set slope_corner40 = "$&slope40"
    set start_corner = "$&start"
    set icomp_corner = "$&icomp_ua"
    set ibuf_corner = "$&ibuf_ua"
  end
  if k = 2
    set slope_cold = "$&slope32"
  end
  if k = 1
    set slope_trim = "$&slope32"
    set slope_trim40 = "$&slope40"
    set start_trim = "$&start"
    set icomp_trim = "$&icomp_ua"
    set ibuf_trim = "$&ibuf_ua"
  end
  let k = k + 1
end
if failed > 0
  quit 1
end

let slope_corner_v_per_us = $slope_corner
let slope_trim_v_per_us = $slope_trim
let slope_drift_pct = 100*(slope_corner_v_per_us/slope_trim_v_per_us - 1)
let start_corner_mv = $start_corner
let start_trim_mv = $start_trim
let start_drift_mv = start_corner_mv - start_trim_mv
let slope_corner_code40_v_per_us = $slope_corner40
let slope_trim_code40_v_per_us = $slope_trim40
let ibias_comparator_corner_ua = $icomp_corner
let ibias_buffer_corner_ua = $ibuf_corner
let ibias_comparator_trim_ua = $icomp_trim
let ibias_buffer_trim_ua = $ibuf_trim
echo "slope_corner_v_per_us = $&slope_corner_v_per_us"
echo "slope_trim_v_per_us = $&slope_trim_v_per_us"
echo "start_corner_mv = $&start_corner_mv"
echo "start_trim_mv = $&start_trim_mv"
echo "start_drift_mv = $&start_drift_mv"
echo "slope_drift_pct = $&slope_drift_pct"
echo "slope_corner_code40_v_per_us = $&slope_corner_code40_v_per_us"
echo "slope_trim_code40_v_per_us = $&slope_trim_code40_v_per_us"
echo "ibias_comparator_corner_ua = $&ibias_comparator_corner_ua"
echo "ibias_buffer_corner_ua = $&ibias_buffer_corner_ua"
echo "ibias_comparator_trim_ua = $&ibias_comparator_trim_ua"
echo "ibias_buffer_trim_ua = $&ibias_buffer_trim_ua"
if runs = 3
  let slope_cold_v_per_us = $slope_cold
  let slope_drift_cold_pct = 100*(slope_cold_v_per_us/slope_trim_v_per_us - 1)
  echo "slope_cold_v_per_us = $&slope_cold_v_per_us"
  echo "slope_drift_cold_pct = $&slope_drift_cold_pct"
end
.endc
.end
