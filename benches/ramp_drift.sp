* Ramp slope drift

* supplies, rising over the first 200 ns
Vdda  vdda  0 pwl(0 0 200n {vdd})
Vssa  vssa  0 0
Vddd  vddd  0 pwl(0 0 200n {vdd})
Vssd  vssd  0 0
Vtrimv trim_supply 0 {trim_vdd}
Vtrimt trim_temperature 0 {trim_temp}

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
Xbclk clk_src vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2

* ramp_reset high from power-up to clock 77, then from clock 68 to clock 77 of every frame
Vreset_ctl reset_ctl_src 0 pulse({vdd} 0 925.4n 100p 100p 1774.9n 2u)
Xbreset reset_ctl_src vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2

* static trim levels, code 32
Xbhigh vddd vssd vssd vddd vddd trim_high sky130_fd_sc_hd__buf_2
Xblow  vssd vssd vssd vddd vddd trim_low  sky130_fd_sc_hd__buf_2

Xramp vdda vssa clk vref_top vref_bottom vreset ramp_reset
+ trim_high trim_low trim_low trim_low trim_low trim_low
+ vramp icomp ibuf ramp

* The ramp drives a real comparator with its phases, because the comparator's
* switch and C1 slow the ramp by about 1 % against a 50 fF estimate. Its input
* sits above the window, so that it does not trip and kick the ramp while the
* slope is read, as in a trim reading at 1.2 V.
Vph_ramp   ph_ramp_src   0 pulse({vdd} 0 700n 100p 100p 149.9n 2u)
Vph_sample ph_sample_src 0 pulse(0 {vdd} 725n 100p 100p 99.9n 2u)
Vph_zero   ph_zero_src   0 pulse(0 {vdd} 725n 100p 100p 74.9n 2u)
Xbph_ramp   ph_ramp_src   vssd vssd vddd vddd phi_ramp   sky130_fd_sc_hd__buf_2
Xbph_sample ph_sample_src vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2
Xbph_zero   ph_zero_src   vssd vssd vddd vddd phi_zero   sky130_fd_sc_hd__buf_2
Vin vin_src 0 1.3
Rin vin_src vin 5k
Xcomparator vdda vssa vin vramp phi_sample phi_zero phi_ramp icomp trip_n comparator
Xtrip_load trip_n vssd vssd vddd vddd trip_out sky130_fd_sc_hd__inv_1

* buffer bias load
Xdbuf  ibuf  ibuf  vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save v(vramp) v(vreset) v(trim_supply) v(trim_temperature)

.control
set num_threads=1

* Run at the corner, then at the trim conditions, which keeps the mismatch draw
let failed = 0
let k = 0
while k < 2
  if k = 1
    let trim_v = v(trim_supply)[0]
    let trim_t = v(trim_temperature)[0]
    alterparam vdd = $&trim_v
    reset
    option temp = $&trim_t
    echo "simulating at the trim conditions, $&trim_v V and $&trim_t C"
  else
    echo "simulating at the corner"
  end
* The frame at 5 us is read. In runs to 10.75 us of an earlier form of this
* deck (slope to 1.2 V, comparator input at 1.0 V; nominal devices at typical,
* slow_cold, slow_hot and fast_hot, outside CI) its slope and start agreed with
* the frames at 7 and 9 us within 0.08 % and 0.02 mV; the frame at 3 us was
* 0.31 % and 1.9 mV off at fast_hot's trim conditions.
  tran 0.5n 6.75u

* Slope from 0.8 to 1.15 V in the frame at 5 us. The ramp is reset at clock
* 68, 1.70 us after t0, and at code 32 a sample 5 % slow at slow_cold reaches
* 1.2 V only at that edge, so the read stops at 1.15 V.
  let slope = 0
  let t_low = 0
  let t_high = 0
  meas tran t_low when v(vramp)=0.8 rise=1 td=4.9u
  meas tran t_high when v(vramp)=1.15 rise=1 td=4.9u
  if t_low < 4.9u | t_high < t_low | t_high > 6.7u
    echo "no clean ramp in the frame at 5 us"
    let failed = failed + 1
  else
    let slope = 0.35/(1e6*(t_high - t_low))
  end

* ramp start at t0 against vreset
  let ramp_t0 = 0
  let reset_t0 = 0
  meas tran ramp_t0 find v(vramp) at=5u
  meas tran reset_t0 find v(vreset) at=5u
  if ramp_t0 = 0 | reset_t0 = 0
    echo "ramp start measure failed"
    let failed = failed + 1
  end
  let start = 1000*(ramp_t0 - reset_t0)

  if k = 0
    set slope_corner = "$&slope"
    set start_corner = "$&start"
  else
    set slope_trim = "$&slope"
    set start_trim = "$&start"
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
echo "slope_corner_v_per_us = $&slope_corner_v_per_us"
echo "slope_trim_v_per_us = $&slope_trim_v_per_us"
echo "start_corner_mv = $&start_corner_mv"
echo "start_trim_mv = $&start_trim_mv"
echo "start_drift_mv = $&start_drift_mv"
echo "slope_drift_pct = $&slope_drift_pct"
.endc
.end
