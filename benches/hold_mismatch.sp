* Held output against its tap, one conversion at each end

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers: clear, then trip_n falls 50 ns into track
Vtrack track_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Varm   arm_src   0 pwl(0 0 5n 0 5.1n {vdd})
Vtrip  trip_src  0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Cw_trip trip_n vssa 5f

* table codes 0 and 31, offset trim at mid code
Vcode_low  code_low  0 0
Vcode_high code_high 0 {vdd}
Vtrim_high trim_high 0 {vdd}
Vtrim_low  trim_low  0 0

* case low, held at the 0.8 V end of the table
Vtop_low     top_src_low     0 {vref_top}
Vbottom_low  bottom_src_low  0 {vref_bottom}
Vtrimref_low trimref_src_low 0 {vref_trim}
Rtop_low     top_src_low     top_low     5
Rbottom_low  bottom_src_low  bottom_low  5
Rtrimref_low trimref_src_low trimref_low 5
Ctop_low     top_low     vssa 100p
Cbottom_low  bottom_low  vssa 100p
Ctrimref_low trimref_low vssa 100p
Xdrv_low_4 code_low vssd vssd vddd vddd code4_low sky130_fd_sc_hd__buf_2
Cw_low_4 code4_low vssd 10f
Xdrv_low_3 code_low vssd vssd vddd vddd code3_low sky130_fd_sc_hd__buf_2
Cw_low_3 code3_low vssd 10f
Xdrv_low_2 code_low vssd vssd vddd vddd code2_low sky130_fd_sc_hd__buf_2
Cw_low_2 code2_low vssd 10f
Xdrv_low_1 code_low vssd vssd vddd vddd code1_low sky130_fd_sc_hd__buf_2
Cw_low_1 code1_low vssd 10f
Xdrv_low_0 code_low vssd vssd vddd vddd code0_low sky130_fd_sc_hd__buf_2
Cw_low_0 code0_low vssd 10f
Xladder_low vdda vssa trimref_low bottom_low top_low code4_low code3_low code2_low code1_low code0_low
+ trim_high trim_low trim_low trim_low vtable_low vreset_low ladder
Cw_vtable_low vtable_low vssa 10f
Xsampler_low vdda vssa vtable_low vn_low vout_low trip_n track arm hold_low sampler
Ibias_low vdda ibias_low 10u
Xbuffer_low vdda vssa bottom_low vn_low vout_low ibias_low buffer
Cload_low vout_low vssa 2p

* case high, held at the 1.2 V end of the table
Vtop_high     top_src_high     0 {vref_top}
Vbottom_high  bottom_src_high  0 {vref_bottom}
Vtrimref_high trimref_src_high 0 {vref_trim}
Rtop_high     top_src_high     top_high     5
Rbottom_high  bottom_src_high  bottom_high  5
Rtrimref_high trimref_src_high trimref_high 5
Ctop_high     top_high     vssa 100p
Cbottom_high  bottom_high  vssa 100p
Ctrimref_high trimref_high vssa 100p
Xdrv_high_4 code_high vssd vssd vddd vddd code4_high sky130_fd_sc_hd__buf_2
Cw_high_4 code4_high vssd 10f
Xdrv_high_3 code_high vssd vssd vddd vddd code3_high sky130_fd_sc_hd__buf_2
Cw_high_3 code3_high vssd 10f
Xdrv_high_2 code_high vssd vssd vddd vddd code2_high sky130_fd_sc_hd__buf_2
Cw_high_2 code2_high vssd 10f
Xdrv_high_1 code_high vssd vssd vddd vddd code1_high sky130_fd_sc_hd__buf_2
Cw_high_1 code1_high vssd 10f
Xdrv_high_0 code_high vssd vssd vddd vddd code0_high sky130_fd_sc_hd__buf_2
Cw_high_0 code0_high vssd 10f
Xladder_high vdda vssa trimref_high bottom_high top_high code4_high code3_high code2_high code1_high code0_high
+ trim_high trim_low trim_low trim_low vtable_high vreset_high ladder
Cw_vtable_high vtable_high vssa 10f
Xsampler_high vdda vssa vtable_high vn_high vout_high trip_n track arm hold_high sampler
Ibias_high vdda ibias_high 10u
Xbuffer_high vdda vssa bottom_high vn_high vout_high ibias_high buffer
Cload_high vout_high vssa 2p

* Hold the time step to 10 ps across the opening, because a coarser step
* misreads the charge that S2 leaves on the plate by up to 0.7 mV.
Vguard guard 0 pwl(0 0 59.81n 0 59.82n 0 59.83n 0 59.84n 0 59.85n 0 59.86n 0 59.87n 0 59.88n 0 59.89n 0 59.90n 0 59.91n 0 59.92n 0 59.93n 0 59.94n 0 59.95n 0 59.96n 0 59.97n 0 59.98n 0 59.99n 0 60.00n 0 60.01n 0 60.02n 0 60.03n 0 60.04n 0 60.05n 0 60.06n 0 60.07n 0 60.08n 0 60.09n 0 60.10n 0 60.11n 0 60.12n 0 60.13n 0 60.14n 0 60.15n 0 60.16n 0 60.17n 0 60.18n 0 60.19n 0 60.20n 0 60.21n 0 60.22n 0 60.23n 0 60.24n 0 60.25n 0 60.26n 0 60.27n 0 60.28n 0 60.29n 0 60.30n 0 60.31n 0 60.32n 0 60.33n 0 60.34n 0 60.35n 0 60.36n 0 60.37n 0 60.38n 0 60.39n 0 60.40n 0 60.41n 0 60.42n 0 60.43n 0 60.44n 0 60.45n 0 60.46n 0 60.47n 0 60.48n 0 60.49n 0 60.50n 0 60.51n 0 60.52n 0 60.53n 0 60.54n 0 60.55n 0 60.56n 0 60.57n 0 60.58n 0 60.59n 0 60.60n 0 60.61n 0 60.62n 0 60.63n 0 60.64n 0 60.65n 0 60.66n 0 60.67n 0 60.68n 0 60.69n 0 60.70n 0 60.71n 0 60.72n 0 60.73n 0 60.74n 0 60.75n 0 60.76n 0 60.77n 0 60.78n 0 60.79n 0 60.80n 0 60.81n 0 60.82n 0 60.83n 0 60.84n 0 60.85n 0 60.86n 0 60.87n 0 60.88n 0 60.89n 0 60.90n 0 60.91n 0 60.92n 0 60.93n 0 60.94n 0 60.95n 0 60.96n 0 60.97n 0 60.98n 0 60.99n 0 61.00n 0 61.01n 0 61.02n 0 61.03n 0 61.04n 0 61.05n 0 61.06n 0 61.07n 0 61.08n 0 61.09n 0 61.10n 0 61.11n 0 61.12n 0 61.13n 0 61.14n 0 61.15n 0 61.16n 0 61.17n 0 61.18n 0 61.19n 0 61.20n 0 61.21n 0 61.22n 0 61.23n 0 61.24n 0 61.25n 0 61.26n 0 61.27n 0 61.28n 0 61.29n 0 61.30n 0 61.31n 0 61.32n 0 61.33n 0 61.34n 0 61.35n 0 61.36n 0 61.37n 0 61.38n 0 61.39n 0 61.40n 0 61.41n 0 61.42n 0 61.43n 0 61.44n 0 61.45n 0 61.46n 0 61.47n 0 61.48n 0 61.49n 0 61.50n 0 61.51n 0 61.52n 0 61.53n 0 61.54n 0 61.55n 0 61.56n 0 61.57n 0 61.58n 0 61.59n 0 61.60n 0 61.61n 0 61.62n 0 61.63n 0 61.64n 0 61.65n 0 61.66n 0 61.67n 0 61.68n 0 61.69n 0 61.70n 0 61.71n 0 61.72n 0 61.73n 0 61.74n 0 61.75n 0 61.76n 0 61.77n 0 61.78n 0 61.79n 0 61.80n 0 61.81n 0 61.82n 0 61.83n 0 61.84n 0 61.85n 0 61.86n 0 61.87n 0 61.88n 0 61.89n 0 61.90n 0 61.91n 0 61.92n 0 61.93n 0 61.94n 0 61.95n 0 61.96n 0 61.97n 0 61.98n 0 61.99n 0 62.00n 0 62.01n 0 62.02n 0 62.03n 0 62.04n 0 62.05n 0 62.06n 0 62.07n 0 62.08n 0 62.09n 0 62.10n 0 62.11n 0 62.12n 0 62.13n 0 62.14n 0 62.15n 0 62.16n 0 62.17n 0 62.18n 0 62.19n 0 62.20n 0 62.21n 0 62.22n 0 62.23n 0 62.24n 0 62.25n 0 62.26n 0 62.27n 0 62.28n 0 62.29n 0 62.30n 0)
Rguard guard 0 1k

.save v(half) v(xsampler_low.gate_s2) v(vout_low) v(vout_high) v(bottom_src_low) v(top_src_high)
.tran 0.05n 160n

.control
set num_threads=1
run
let vh = v(half)[0]

* opening of the low case
let t_open = 0
meas tran t_open when v(xsampler_low.gate_s2)=$&vh fall=1
if t_open < 60n or t_open > 65n
  echo "sampler did not open within 5 ns of trip_n"
  quit 1
end

* held outputs 90 ns after the opening against the reference pins
let t_held = t_open + 90n
let held_low = 0
let held_high = 0
meas tran held_low find v(vout_low) at=$&t_held
meas tran held_high find v(vout_high) at=$&t_held
if held_low = 0 or held_high = 0
  echo "a held output was not read"
  quit 1
end
let tap_low = v(bottom_src_low)[0]
let tap_high = v(top_src_high)[0]
let held_low_mv = 1000*(held_low - tap_low)
let held_high_mv = 1000*(held_high - tap_high)

* signed error of the end that is further from its tap
let held_error_mv = held_low_mv
if abs(held_high_mv) > abs(held_low_mv)
  let held_error_mv = held_high_mv
end
echo "held_low_mv = $&held_low_mv"
echo "held_high_mv = $&held_high_mv"
echo "held_error_mv = $&held_error_mv"
.endc
.end
