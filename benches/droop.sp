* Held output droop and injection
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

* case low, real ladder on vtable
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
Xlow vdda vssa vtable_low vn_low vout_low trip_n track arm hold_low sampler
Ibias_low vdda ibias_low 10u
Xbuf_low  vdda vssa bottom_low vn_low vout_low ibias_low buffer
Cout_low  vout_low vssa 2p

* case high, real ladder on vtable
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
Xhigh vdda vssa vtable_high vn_high vout_high trip_n track arm hold_high sampler
Ibias_high vdda ibias_high 10u
Xbuf_high  vdda vssa bottom_high vn_high vout_high ibias_high buffer
Cout_high  vout_high vssa 2p

.save v(half) v(trip_n) v(vtable_low) v(vtable_high) v(vout_low) v(vout_high) v(xlow.gate_s2)

* Hold the time step to 10 ps across the opening, because a coarser step
* misreads the charge that S2 leaves on the plate by up to 0.7 mV.
Vguard guard 0 pwl(0 0 150.01n 0 150.02n 0 150.03n 0 150.04n 0 150.05n 0 150.06n 0 150.07n 0 150.08n 0 150.09n 0 150.10n 0 150.11n 0 150.12n 0 150.13n 0 150.14n 0 150.15n 0 150.16n 0 150.17n 0 150.18n 0 150.19n 0 150.20n 0 150.21n 0 150.22n 0 150.23n 0 150.24n 0 150.25n 0 150.26n 0 150.27n 0 150.28n 0 150.29n 0 150.30n 0 150.31n 0 150.32n 0 150.33n 0 150.34n 0 150.35n 0 150.36n 0 150.37n 0 150.38n 0 150.39n 0 150.40n 0 150.41n 0 150.42n 0 150.43n 0 150.44n 0 150.45n 0 150.46n 0 150.47n 0 150.48n 0 150.49n 0 150.50n 0 150.51n 0 150.52n 0 150.53n 0 150.54n 0 150.55n 0 150.56n 0 150.57n 0 150.58n 0 150.59n 0 150.60n 0 150.61n 0 150.62n 0 150.63n 0 150.64n 0 150.65n 0 150.66n 0 150.67n 0 150.68n 0 150.69n 0 150.70n 0 150.71n 0 150.72n 0 150.73n 0 150.74n 0 150.75n 0 150.76n 0 150.77n 0 150.78n 0 150.79n 0 150.80n 0 150.81n 0 150.82n 0 150.83n 0 150.84n 0 150.85n 0 150.86n 0 150.87n 0 150.88n 0 150.89n 0 150.90n 0 150.91n 0 150.92n 0 150.93n 0 150.94n 0 150.95n 0 150.96n 0 150.97n 0 150.98n 0 150.99n 0 151.00n 0 151.01n 0 151.02n 0 151.03n 0 151.04n 0 151.05n 0 151.06n 0 151.07n 0 151.08n 0 151.09n 0 151.10n 0 151.11n 0 151.12n 0 151.13n 0 151.14n 0 151.15n 0 151.16n 0 151.17n 0 151.18n 0 151.19n 0 151.20n 0 151.21n 0 151.22n 0 151.23n 0 151.24n 0 151.25n 0 151.26n 0 151.27n 0 151.28n 0 151.29n 0 151.30n 0 151.31n 0 151.32n 0 151.33n 0 151.34n 0 151.35n 0 151.36n 0 151.37n 0 151.38n 0 151.39n 0 151.40n 0 151.41n 0 151.42n 0 151.43n 0 151.44n 0 151.45n 0 151.46n 0 151.47n 0 151.48n 0 151.49n 0 151.50n 0 151.51n 0 151.52n 0 151.53n 0 151.54n 0 151.55n 0 151.56n 0 151.57n 0 151.58n 0 151.59n 0 151.60n 0 151.61n 0 151.62n 0 151.63n 0 151.64n 0 151.65n 0 151.66n 0 151.67n 0 151.68n 0 151.69n 0 151.70n 0 151.71n 0 151.72n 0 151.73n 0 151.74n 0 151.75n 0 151.76n 0 151.77n 0 151.78n 0 151.79n 0 151.80n 0 151.81n 0 151.82n 0 151.83n 0 151.84n 0 151.85n 0 151.86n 0 151.87n 0 151.88n 0 151.89n 0 151.90n 0 151.91n 0 151.92n 0 151.93n 0 151.94n 0 151.95n 0 151.96n 0 151.97n 0 151.98n 0 151.99n 0 152.00n 0 152.01n 0 152.02n 0 152.03n 0 152.04n 0 152.05n 0 152.06n 0 152.07n 0 152.08n 0 152.09n 0 152.10n 0 152.11n 0 152.12n 0 152.13n 0 152.14n 0 152.15n 0 152.16n 0 152.17n 0 152.18n 0 152.19n 0 152.20n 0 152.21n 0 152.22n 0 152.23n 0 152.24n 0 152.25n 0 152.26n 0 152.27n 0 152.28n 0 152.29n 0 152.30n 0 152.31n 0 152.32n 0 152.33n 0 152.34n 0 152.35n 0 152.36n 0 152.37n 0 152.38n 0 152.39n 0 152.40n 0 152.41n 0 152.42n 0 152.43n 0 152.44n 0 152.45n 0 152.46n 0 152.47n 0 152.48n 0 152.49n 0 152.50n 0)
Rguard guard 0 1k
.tran 0.05n 2.25u

.control
set num_threads=1
run
let vh = v(half)[0]
let failed = 0

* opening, trip_n and gate_s2 at half supply
let t_trip = 0
let t_open = 0
meas tran t_trip when v(trip_n)=$&vh fall=1
if t_trip < 100n
  let failed = failed + 1
end
meas tran t_open when v(xlow.gate_s2)=$&vh fall=1
if t_open < t_trip
  let failed = failed + 1
end
let t_start = t_open + 45n
let t_stop = t_start + 2u
let t_before = t_trip - 1n
let t_settled = t_open + 28n

* injection at vout after the flip and before the table step at 180 ns, droop over 2 us after it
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
meas tran low_after find v(vout_low) at=$&t_settled
meas tran high_after find v(vout_high) at=$&t_settled
meas tran low_start find v(vout_low) at=$&t_start
meas tran low_stop find v(vout_low) at=$&t_stop
meas tran high_start find v(vout_high) at=$&t_start
meas tran high_stop find v(vout_high) at=$&t_stop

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
