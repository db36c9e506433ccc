* Sampler droop and injection
* Case low holds 0.8 V and then sees 1.2 V on vtable, case high the reverse.

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers, about 100 ps edges
Vtrack track_src 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
Varm   arm_src   0 pwl(0 0 50n 0 50.1n {vdd})
Vtrip  trip_src  0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2

* table code, stepped to the other end after the opening
Vcode_low  code_low_src  0 pwl(0 0 180n 0 180.1n {vdd})
Vcode_high code_high_src 0 pwl(0 {vdd} 180n {vdd} 180.1n 0)

* offset trim held at mid code
Vtrim_high trim_high 0 {vdd}
Vtrim_low  trim_low  0 0

* case low, real ladder on vtable so the switch charge splits as in the unit
Vtop_low     top_src_low     0 {vref_top}
Vbottom_low  bottom_src_low  0 {vref_bottom}
Vtrimref_low trimref_src_low 0 {vref_trim}
Rtop_low     top_src_low     top_low     5
Rbottom_low  bottom_src_low  bottom_low  5
Rtrimref_low trimref_src_low trimref_low 5
Ctop_low     top_low     vssa 100p
Cbottom_low  bottom_low  vssa 100p
Ctrimref_low trimref_low vssa 100p
Xdrv_low_4 code_low_src vssd vssd vddd vddd code4_low sky130_fd_sc_hd__buf_2
Cw_low_4 code4_low vssd 10f
Xdrv_low_3 code_low_src vssd vssd vddd vddd code3_low sky130_fd_sc_hd__buf_2
Cw_low_3 code3_low vssd 10f
Xdrv_low_2 code_low_src vssd vssd vddd vddd code2_low sky130_fd_sc_hd__buf_2
Cw_low_2 code2_low vssd 10f
Xdrv_low_1 code_low_src vssd vssd vddd vddd code1_low sky130_fd_sc_hd__buf_2
Cw_low_1 code1_low vssd 10f
Xdrv_low_0 code_low_src vssd vssd vddd vddd code0_low sky130_fd_sc_hd__buf_2
Cw_low_0 code0_low vssd 10f
Xladder_low vdda vssa trimref_low bottom_low top_low code4_low code3_low code2_low code1_low code0_low
+ trim_high trim_low trim_low trim_low vtable_low vreset_low ladder
Cw_vtable_low vtable_low vssa 10f
Xlow vdda vssa vtable_low trip_n track arm vhold_low hold_low sampler
Ibias_low vdda ibias_low 10u
Xbuf_low  vdda vssa vhold_low vout_low ibias_low buffer
Cout_low  vout_low vssa 2p

* case high, real ladder on vtable so the switch charge splits as in the unit
Vtop_high     top_src_high     0 {vref_top}
Vbottom_high  bottom_src_high  0 {vref_bottom}
Vtrimref_high trimref_src_high 0 {vref_trim}
Rtop_high     top_src_high     top_high     5
Rbottom_high  bottom_src_high  bottom_high  5
Rtrimref_high trimref_src_high trimref_high 5
Ctop_high     top_high     vssa 100p
Cbottom_high  bottom_high  vssa 100p
Ctrimref_high trimref_high vssa 100p
Xdrv_high_4 code_high_src vssd vssd vddd vddd code4_high sky130_fd_sc_hd__buf_2
Cw_high_4 code4_high vssd 10f
Xdrv_high_3 code_high_src vssd vssd vddd vddd code3_high sky130_fd_sc_hd__buf_2
Cw_high_3 code3_high vssd 10f
Xdrv_high_2 code_high_src vssd vssd vddd vddd code2_high sky130_fd_sc_hd__buf_2
Cw_high_2 code2_high vssd 10f
Xdrv_high_1 code_high_src vssd vssd vddd vddd code1_high sky130_fd_sc_hd__buf_2
Cw_high_1 code1_high vssd 10f
Xdrv_high_0 code_high_src vssd vssd vddd vddd code0_high sky130_fd_sc_hd__buf_2
Cw_high_0 code0_high vssd 10f
Xladder_high vdda vssa trimref_high bottom_high top_high code4_high code3_high code2_high code1_high code0_high
+ trim_high trim_low trim_low trim_low vtable_high vreset_high ladder
Cw_vtable_high vtable_high vssa 10f
Xhigh vdda vssa vtable_high trip_n track arm vhold_high hold_high sampler
Ibias_high vdda ibias_high 10u
Xbuf_high  vdda vssa vhold_high vout_high ibias_high buffer
Cout_high  vout_high vssa 2p

.save v(half) v(trip_n) v(vtable_low) v(vtable_high) v(vhold_low) v(vhold_high) v(xlow.gate_n) v(xhigh.gate_n)
.tran 0.05n 2.25u

.control
set num_threads=1
run
let vh = v(half)[0]
let failed = 0

* opening, trip_n and gate_n at half supply
let t_trip = 0
let t_open = 0
meas tran t_trip when v(trip_n)=$&vh fall=1
if t_trip < 100n
  let failed = failed + 1
end
meas tran t_open when v(xlow.gate_n)=$&vh fall=1
if t_open < t_trip
  let failed = failed + 1
end
let t_start = t_open + 45n
let t_stop = t_start + 2u
let t_before = t_trip - 1n
let t_settled = t_open + 15n

* injection before the table step at 180 ns, droop over 2 us after it
let tab_low_before = 0
let tab_high_before = 0
let low_after = 0
let high_after = 0
let low_start = 0
let low_stop = 0
let high_start = 0
let high_stop = 0
meas tran tab_low_before find v(vtable_low) at=$&t_before
meas tran tab_high_before find v(vtable_high) at=$&t_before
meas tran low_after find v(vhold_low) at=$&t_settled
meas tran high_after find v(vhold_high) at=$&t_settled
meas tran low_start find v(vhold_low) at=$&t_start
meas tran low_stop find v(vhold_low) at=$&t_stop
meas tran high_start find v(vhold_high) at=$&t_start
meas tran high_stop find v(vhold_high) at=$&t_stop

if tab_low_before = 0 or tab_high_before = 0 or low_after = 0 or high_after = 0
  let failed = failed + 1
end
if low_start = 0 or low_stop = 0 or high_start = 0 or high_stop = 0
  let failed = failed + 1
end
let injection_low = 1000*(low_after - tab_low_before)
let injection_high = 1000*(high_after - tab_high_before)
let droop_low = abs(1000*(low_stop - low_start))
let droop_high = abs(1000*(high_stop - high_start))
let droop_mv = max(droop_low, droop_high)
let injection_mv = injection_low
if abs(injection_high) > abs(injection_low)
  let injection_mv = injection_high
end
let opening_ns = 1e9*(t_open - t_trip)

if failed > 0
  echo "sampler did not open after trip_n, or a measure failed"
  quit 1
end
echo "injection_low_mv = $&injection_low"
echo "injection_high_mv = $&injection_high"
echo "droop_low_mv = $&droop_low"
echo "droop_high_mv = $&droop_high"
echo "opening_ns = $&opening_ns"
echo "injection_mv = $&injection_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
