* Held output against its tap, one conversion at each end

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers: clear, then trip_n falls 20 ns into track
Vtrack track_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Varm   arm_src   0 pwl(0 0 5n 0 5.1n {vdd})
Vtrip  trip_src  0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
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
Vguard guard 0 pwl(0 0 29.81n 0 29.82n 0 29.83n 0 29.84n 0 29.85n 0 29.86n 0 29.87n 0 29.88n 0 29.89n 0 29.90n 0 29.91n 0 29.92n 0 29.93n 0 29.94n 0 29.95n 0 29.96n 0 29.97n 0 29.98n 0 29.99n 0 30.00n 0 30.01n 0 30.02n 0 30.03n 0 30.04n 0 30.05n 0 30.06n 0 30.07n 0 30.08n 0 30.09n 0 30.10n 0 30.11n 0 30.12n 0 30.13n 0 30.14n 0 30.15n 0 30.16n 0 30.17n 0 30.18n 0 30.19n 0 30.20n 0 30.21n 0 30.22n 0 30.23n 0 30.24n 0 30.25n 0 30.26n 0 30.27n 0 30.28n 0 30.29n 0 30.30n 0 30.31n 0 30.32n 0 30.33n 0 30.34n 0 30.35n 0 30.36n 0 30.37n 0 30.38n 0 30.39n 0 30.40n 0 30.41n 0 30.42n 0 30.43n 0 30.44n 0 30.45n 0 30.46n 0 30.47n 0 30.48n 0 30.49n 0 30.50n 0 30.51n 0 30.52n 0 30.53n 0 30.54n 0 30.55n 0 30.56n 0 30.57n 0 30.58n 0 30.59n 0 30.60n 0 30.61n 0 30.62n 0 30.63n 0 30.64n 0 30.65n 0 30.66n 0 30.67n 0 30.68n 0 30.69n 0 30.70n 0 30.71n 0 30.72n 0 30.73n 0 30.74n 0 30.75n 0 30.76n 0 30.77n 0 30.78n 0 30.79n 0 30.80n 0 30.81n 0 30.82n 0 30.83n 0 30.84n 0 30.85n 0 30.86n 0 30.87n 0 30.88n 0 30.89n 0 30.90n 0 30.91n 0 30.92n 0 30.93n 0 30.94n 0 30.95n 0 30.96n 0 30.97n 0 30.98n 0 30.99n 0 31.00n 0 31.01n 0 31.02n 0 31.03n 0 31.04n 0 31.05n 0 31.06n 0 31.07n 0 31.08n 0 31.09n 0 31.10n 0 31.11n 0 31.12n 0 31.13n 0 31.14n 0 31.15n 0 31.16n 0 31.17n 0 31.18n 0 31.19n 0 31.20n 0 31.21n 0 31.22n 0 31.23n 0 31.24n 0 31.25n 0 31.26n 0 31.27n 0 31.28n 0 31.29n 0 31.30n 0 31.31n 0 31.32n 0 31.33n 0 31.34n 0 31.35n 0 31.36n 0 31.37n 0 31.38n 0 31.39n 0 31.40n 0 31.41n 0 31.42n 0 31.43n 0 31.44n 0 31.45n 0 31.46n 0 31.47n 0 31.48n 0 31.49n 0 31.50n 0 31.51n 0 31.52n 0 31.53n 0 31.54n 0 31.55n 0 31.56n 0 31.57n 0 31.58n 0 31.59n 0 31.60n 0 31.61n 0 31.62n 0 31.63n 0 31.64n 0 31.65n 0 31.66n 0 31.67n 0 31.68n 0 31.69n 0 31.70n 0 31.71n 0 31.72n 0 31.73n 0 31.74n 0 31.75n 0 31.76n 0 31.77n 0 31.78n 0 31.79n 0 31.80n 0 31.81n 0 31.82n 0 31.83n 0 31.84n 0 31.85n 0 31.86n 0 31.87n 0 31.88n 0 31.89n 0 31.90n 0 31.91n 0 31.92n 0 31.93n 0 31.94n 0 31.95n 0 31.96n 0 31.97n 0 31.98n 0 31.99n 0 32.00n 0 32.01n 0 32.02n 0 32.03n 0 32.04n 0 32.05n 0 32.06n 0 32.07n 0 32.08n 0 32.09n 0 32.10n 0 32.11n 0 32.12n 0 32.13n 0 32.14n 0 32.15n 0 32.16n 0 32.17n 0 32.18n 0 32.19n 0 32.20n 0 32.21n 0 32.22n 0 32.23n 0 32.24n 0 32.25n 0 32.26n 0 32.27n 0 32.28n 0 32.29n 0 32.30n 0)
Rguard guard 0 1k

.save v(half) v(xsampler_low.gate_s2) v(vout_low) v(vout_high) v(bottom_src_low) v(top_src_high)
.tran 0.05n 130n

.control
set num_threads=1
run
let vh = v(half)[0]

* opening of the low case
let t_open = 0
meas tran t_open when v(xsampler_low.gate_s2)=$&vh fall=1
if t_open < 30n or t_open > 35n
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
