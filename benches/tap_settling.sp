* Tap settling through the sampler and buffer

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers, trip_n 9 ns after the code edge at the ladder
Vtrack track_src 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
Varm   arm_src   0 pwl(0 0 50n 0 50.1n {vdd})
Vtrip  trip_src  0 pwl(0 {vdd} 358.6n {vdd} 358.7n 0)
Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Cw_trip trip_n vssa 5f

* code edges, the ref copies 250 ns ahead so they hold injection alone
Vcode_rise     code_rise_src     0 pwl(0 0 350n 0 350.1n {vdd})
Vcode_fall     code_fall_src     0 pwl(0 {vdd} 350n {vdd} 350.1n 0)
Vcode_rise_ref code_rise_ref_src 0 pwl(0 0 109n 0 109.1n {vdd})
Vcode_fall_ref code_fall_ref_src 0 pwl(0 {vdd} 109n {vdd} 109.1n 0)

* offset trim held at mid code
Vtrim_high trim_high 0 {vdd}
Vtrim_low  trim_low  0 0

* case rise
Vtop_rise    top_src_rise    0 {vref_top}
Vbottom_rise bottom_src_rise 0 {vref_bottom}
Vtrimref_rise trimref_src_rise 0 {vref_trim}
Rtop_rise    top_src_rise    top_rise    5
Rbottom_rise bottom_src_rise bottom_rise 5
Rtrimref_rise trimref_src_rise trimref_rise 5
Ctop_rise    top_rise    vssa 100p
Cbottom_rise bottom_rise vssa 100p
Ctrimref_rise trimref_rise vssa 100p
Xdrv_rise_4 code_rise_src vssd vssd vddd vddd code4_rise sky130_fd_sc_hd__buf_2
Cw_rise_4 code4_rise vssd 10f
Xdrv_rise_3 code_rise_src vssd vssd vddd vddd code3_rise sky130_fd_sc_hd__buf_2
Cw_rise_3 code3_rise vssd 10f
Xdrv_rise_2 code_rise_src vssd vssd vddd vddd code2_rise sky130_fd_sc_hd__buf_2
Cw_rise_2 code2_rise vssd 10f
Xdrv_rise_1 code_rise_src vssd vssd vddd vddd code1_rise sky130_fd_sc_hd__buf_2
Cw_rise_1 code1_rise vssd 10f
Xdrv_rise_0 code_rise_src vssd vssd vddd vddd code0_rise sky130_fd_sc_hd__buf_2
Cw_rise_0 code0_rise vssd 10f
Xladder_rise vdda vssa trimref_rise bottom_rise top_rise code4_rise code3_rise code2_rise code1_rise code0_rise
+ trim_high trim_low trim_low trim_low vtable_rise vreset_rise ladder
Cw_vtable_rise vtable_rise vssa 10f
Xsampler_rise vdda vssa vtable_rise vn_rise vout_rise trip_n track arm hold_rise sampler
Ibias_rise vdda ibias_rise 10u
Xbuffer_rise vdda vssa bottom_rise vn_rise vout_rise ibias_rise buffer
Cload_rise vout_rise vssa 2p

* case fall
Vtop_fall    top_src_fall    0 {vref_top}
Vbottom_fall bottom_src_fall 0 {vref_bottom}
Vtrimref_fall trimref_src_fall 0 {vref_trim}
Rtop_fall    top_src_fall    top_fall    5
Rbottom_fall bottom_src_fall bottom_fall 5
Rtrimref_fall trimref_src_fall trimref_fall 5
Ctop_fall    top_fall    vssa 100p
Cbottom_fall bottom_fall vssa 100p
Ctrimref_fall trimref_fall vssa 100p
Xdrv_fall_4 code_fall_src vssd vssd vddd vddd code4_fall sky130_fd_sc_hd__buf_2
Cw_fall_4 code4_fall vssd 10f
Xdrv_fall_3 code_fall_src vssd vssd vddd vddd code3_fall sky130_fd_sc_hd__buf_2
Cw_fall_3 code3_fall vssd 10f
Xdrv_fall_2 code_fall_src vssd vssd vddd vddd code2_fall sky130_fd_sc_hd__buf_2
Cw_fall_2 code2_fall vssd 10f
Xdrv_fall_1 code_fall_src vssd vssd vddd vddd code1_fall sky130_fd_sc_hd__buf_2
Cw_fall_1 code1_fall vssd 10f
Xdrv_fall_0 code_fall_src vssd vssd vddd vddd code0_fall sky130_fd_sc_hd__buf_2
Cw_fall_0 code0_fall vssd 10f
Xladder_fall vdda vssa trimref_fall bottom_fall top_fall code4_fall code3_fall code2_fall code1_fall code0_fall
+ trim_high trim_low trim_low trim_low vtable_fall vreset_fall ladder
Cw_vtable_fall vtable_fall vssa 10f
Xsampler_fall vdda vssa vtable_fall vn_fall vout_fall trip_n track arm hold_fall sampler
Ibias_fall vdda ibias_fall 10u
Xbuffer_fall vdda vssa bottom_fall vn_fall vout_fall ibias_fall buffer
Cload_fall vout_fall vssa 2p

* case rise_ref
Vtop_rise_ref    top_src_rise_ref    0 {vref_top}
Vbottom_rise_ref bottom_src_rise_ref 0 {vref_bottom}
Vtrimref_rise_ref trimref_src_rise_ref 0 {vref_trim}
Rtop_rise_ref    top_src_rise_ref    top_rise_ref    5
Rbottom_rise_ref bottom_src_rise_ref bottom_rise_ref 5
Rtrimref_rise_ref trimref_src_rise_ref trimref_rise_ref 5
Ctop_rise_ref    top_rise_ref    vssa 100p
Cbottom_rise_ref bottom_rise_ref vssa 100p
Ctrimref_rise_ref trimref_rise_ref vssa 100p
Xdrv_rise_ref_4 code_rise_ref_src vssd vssd vddd vddd code4_rise_ref sky130_fd_sc_hd__buf_2
Cw_rise_ref_4 code4_rise_ref vssd 10f
Xdrv_rise_ref_3 code_rise_ref_src vssd vssd vddd vddd code3_rise_ref sky130_fd_sc_hd__buf_2
Cw_rise_ref_3 code3_rise_ref vssd 10f
Xdrv_rise_ref_2 code_rise_ref_src vssd vssd vddd vddd code2_rise_ref sky130_fd_sc_hd__buf_2
Cw_rise_ref_2 code2_rise_ref vssd 10f
Xdrv_rise_ref_1 code_rise_ref_src vssd vssd vddd vddd code1_rise_ref sky130_fd_sc_hd__buf_2
Cw_rise_ref_1 code1_rise_ref vssd 10f
Xdrv_rise_ref_0 code_rise_ref_src vssd vssd vddd vddd code0_rise_ref sky130_fd_sc_hd__buf_2
Cw_rise_ref_0 code0_rise_ref vssd 10f
Xladder_rise_ref vdda vssa trimref_rise_ref bottom_rise_ref top_rise_ref code4_rise_ref code3_rise_ref code2_rise_ref code1_rise_ref code0_rise_ref
+ trim_high trim_low trim_low trim_low vtable_rise_ref vreset_rise_ref ladder
Cw_vtable_rise_ref vtable_rise_ref vssa 10f
Xsampler_rise_ref vdda vssa vtable_rise_ref vn_rise_ref vout_rise_ref trip_n track arm hold_rise_ref sampler
Ibias_rise_ref vdda ibias_rise_ref 10u
Xbuffer_rise_ref vdda vssa bottom_rise_ref vn_rise_ref vout_rise_ref ibias_rise_ref buffer
Cload_rise_ref vout_rise_ref vssa 2p

* case fall_ref
Vtop_fall_ref    top_src_fall_ref    0 {vref_top}
Vbottom_fall_ref bottom_src_fall_ref 0 {vref_bottom}
Vtrimref_fall_ref trimref_src_fall_ref 0 {vref_trim}
Rtop_fall_ref    top_src_fall_ref    top_fall_ref    5
Rbottom_fall_ref bottom_src_fall_ref bottom_fall_ref 5
Rtrimref_fall_ref trimref_src_fall_ref trimref_fall_ref 5
Ctop_fall_ref    top_fall_ref    vssa 100p
Cbottom_fall_ref bottom_fall_ref vssa 100p
Ctrimref_fall_ref trimref_fall_ref vssa 100p
Xdrv_fall_ref_4 code_fall_ref_src vssd vssd vddd vddd code4_fall_ref sky130_fd_sc_hd__buf_2
Cw_fall_ref_4 code4_fall_ref vssd 10f
Xdrv_fall_ref_3 code_fall_ref_src vssd vssd vddd vddd code3_fall_ref sky130_fd_sc_hd__buf_2
Cw_fall_ref_3 code3_fall_ref vssd 10f
Xdrv_fall_ref_2 code_fall_ref_src vssd vssd vddd vddd code2_fall_ref sky130_fd_sc_hd__buf_2
Cw_fall_ref_2 code2_fall_ref vssd 10f
Xdrv_fall_ref_1 code_fall_ref_src vssd vssd vddd vddd code1_fall_ref sky130_fd_sc_hd__buf_2
Cw_fall_ref_1 code1_fall_ref vssd 10f
Xdrv_fall_ref_0 code_fall_ref_src vssd vssd vddd vddd code0_fall_ref sky130_fd_sc_hd__buf_2
Cw_fall_ref_0 code0_fall_ref vssd 10f
Xladder_fall_ref vdda vssa trimref_fall_ref bottom_fall_ref top_fall_ref code4_fall_ref code3_fall_ref code2_fall_ref code1_fall_ref code0_fall_ref
+ trim_high trim_low trim_low trim_low vtable_fall_ref vreset_fall_ref ladder
Cw_vtable_fall_ref vtable_fall_ref vssa 10f
Xsampler_fall_ref vdda vssa vtable_fall_ref vn_fall_ref vout_fall_ref trip_n track arm hold_fall_ref sampler
Ibias_fall_ref vdda ibias_fall_ref 10u
Xbuffer_fall_ref vdda vssa bottom_fall_ref vn_fall_ref vout_fall_ref ibias_fall_ref buffer
Cload_fall_ref vout_fall_ref vssa 2p

.save v(half) v(code0_rise) v(xsampler_rise.gate_s2)
+ v(vtable_rise) v(vout_rise) v(vtable_fall) v(vout_fall) v(vtable_rise_ref) v(vout_rise_ref) v(vtable_fall_ref) v(vout_fall_ref)

* Hold the time step to 10 ps across the opening, because a coarser step
* misreads the charge that S2 leaves on vn by up to 0.7 mV.
Vguard guard 0 pwl(0 0 358.51n 0 358.52n 0 358.53n 0 358.54n 0 358.55n 0 358.56n 0 358.57n 0 358.58n 0 358.59n 0 358.60n 0 358.61n 0 358.62n 0 358.63n 0 358.64n 0 358.65n 0 358.66n 0 358.67n 0 358.68n 0 358.69n 0 358.70n 0 358.71n 0 358.72n 0 358.73n 0 358.74n 0 358.75n 0 358.76n 0 358.77n 0 358.78n 0 358.79n 0 358.80n 0 358.81n 0 358.82n 0 358.83n 0 358.84n 0 358.85n 0 358.86n 0 358.87n 0 358.88n 0 358.89n 0 358.90n 0 358.91n 0 358.92n 0 358.93n 0 358.94n 0 358.95n 0 358.96n 0 358.97n 0 358.98n 0 358.99n 0 359.00n 0 359.01n 0 359.02n 0 359.03n 0 359.04n 0 359.05n 0 359.06n 0 359.07n 0 359.08n 0 359.09n 0 359.10n 0 359.11n 0 359.12n 0 359.13n 0 359.14n 0 359.15n 0 359.16n 0 359.17n 0 359.18n 0 359.19n 0 359.20n 0 359.21n 0 359.22n 0 359.23n 0 359.24n 0 359.25n 0 359.26n 0 359.27n 0 359.28n 0 359.29n 0 359.30n 0 359.31n 0 359.32n 0 359.33n 0 359.34n 0 359.35n 0 359.36n 0 359.37n 0 359.38n 0 359.39n 0 359.40n 0 359.41n 0 359.42n 0 359.43n 0 359.44n 0 359.45n 0 359.46n 0 359.47n 0 359.48n 0 359.49n 0 359.50n 0 359.51n 0 359.52n 0 359.53n 0 359.54n 0 359.55n 0 359.56n 0 359.57n 0 359.58n 0 359.59n 0 359.60n 0 359.61n 0 359.62n 0 359.63n 0 359.64n 0 359.65n 0 359.66n 0 359.67n 0 359.68n 0 359.69n 0 359.70n 0 359.71n 0 359.72n 0 359.73n 0 359.74n 0 359.75n 0 359.76n 0 359.77n 0 359.78n 0 359.79n 0 359.80n 0 359.81n 0 359.82n 0 359.83n 0 359.84n 0 359.85n 0 359.86n 0 359.87n 0 359.88n 0 359.89n 0 359.90n 0 359.91n 0 359.92n 0 359.93n 0 359.94n 0 359.95n 0 359.96n 0 359.97n 0 359.98n 0 359.99n 0 360.00n 0 360.01n 0 360.02n 0 360.03n 0 360.04n 0 360.05n 0 360.06n 0 360.07n 0 360.08n 0 360.09n 0 360.10n 0 360.11n 0 360.12n 0 360.13n 0 360.14n 0 360.15n 0 360.16n 0 360.17n 0 360.18n 0 360.19n 0 360.20n 0 360.21n 0 360.22n 0 360.23n 0 360.24n 0 360.25n 0 360.26n 0 360.27n 0 360.28n 0 360.29n 0 360.30n 0 360.31n 0 360.32n 0 360.33n 0 360.34n 0 360.35n 0 360.36n 0 360.37n 0 360.38n 0 360.39n 0 360.40n 0 360.41n 0 360.42n 0 360.43n 0 360.44n 0 360.45n 0 360.46n 0 360.47n 0 360.48n 0 360.49n 0 360.50n 0 360.51n 0 360.52n 0 360.53n 0 360.54n 0 360.55n 0 360.56n 0 360.57n 0 360.58n 0 360.59n 0 360.60n 0 360.61n 0 360.62n 0 360.63n 0 360.64n 0 360.65n 0 360.66n 0 360.67n 0 360.68n 0 360.69n 0 360.70n 0 360.71n 0 360.72n 0 360.73n 0 360.74n 0 360.75n 0 360.76n 0 360.77n 0 360.78n 0 360.79n 0 360.80n 0 360.81n 0 360.82n 0 360.83n 0 360.84n 0 360.85n 0 360.86n 0 360.87n 0 360.88n 0 360.89n 0 360.90n 0 360.91n 0 360.92n 0 360.93n 0 360.94n 0 360.95n 0 360.96n 0 360.97n 0 360.98n 0 360.99n 0 361.00n 0 361.01n 0 361.02n 0 361.03n 0 361.04n 0 361.05n 0 361.06n 0 361.07n 0 361.08n 0 361.09n 0 361.10n 0 361.11n 0 361.12n 0 361.13n 0 361.14n 0 361.15n 0 361.16n 0 361.17n 0 361.18n 0 361.19n 0 361.20n 0 361.21n 0 361.22n 0 361.23n 0 361.24n 0 361.25n 0 361.26n 0 361.27n 0 361.28n 0 361.29n 0 361.30n 0 361.31n 0 361.32n 0 361.33n 0 361.34n 0 361.35n 0 361.36n 0 361.37n 0 361.38n 0 361.39n 0 361.40n 0 361.41n 0 361.42n 0 361.43n 0 361.44n 0 361.45n 0 361.46n 0 361.47n 0 361.48n 0 361.49n 0 361.50n 0)
Rguard guard 0 1k
.tran 0.05n 500n

.control
set num_threads=1
run
let vh = v(half)[0]

* code edge at the ladder pins and the opening
let t_code = 0
let t_open = 0
meas tran t_code when v(code0_rise)=$&vh rise=1
meas tran t_open when v(xsampler_rise.gate_s2)=$&vh fall=1
if t_code < 350n
  echo "code edge not seen"
  quit 1
end
if t_open < t_code
  echo "switch did not open after the code edge"
  quit 1
end
let open_after_code_ns = 1e9*(t_open - t_code)

* tap just before the opening, held value at vout after the flip, final tap at the end
let t_before = t_open - 0.5n
let t_held = t_open + 100n
let t_final = 495n
let held_rise = 0
let held_fall = 0
let held_rise_ref = 0
let held_fall_ref = 0
let final_rise = 0
let final_fall = 0
meas tran vtable_open_rise find v(vtable_rise) at=$&t_before
meas tran held_rise find v(vout_rise) at=$&t_held
meas tran final_rise find v(vtable_rise) at=$&t_final
meas tran vtable_open_fall find v(vtable_fall) at=$&t_before
meas tran held_fall find v(vout_fall) at=$&t_held
meas tran final_fall find v(vtable_fall) at=$&t_final
meas tran vtable_open_rise_ref find v(vtable_rise_ref) at=$&t_before
meas tran held_rise_ref find v(vout_rise_ref) at=$&t_held
meas tran final_rise_ref find v(vtable_rise_ref) at=$&t_final
meas tran vtable_open_fall_ref find v(vtable_fall_ref) at=$&t_before
meas tran held_fall_ref find v(vout_fall_ref) at=$&t_held
meas tran final_fall_ref find v(vtable_fall_ref) at=$&t_final
if held_rise = 0 or held_fall = 0 or held_rise_ref = 0 or held_fall_ref = 0 or final_rise = 0 or final_fall = 0
  echo "a held value or a final tap was not read"
  quit 1
end

let residual_rise_mv = 1000*(held_rise - final_rise)
let residual_fall_mv = 1000*(held_fall - final_fall)
let settling_rise_mv = 1000*(held_rise - held_rise_ref)
let settling_fall_mv = 1000*(held_fall - held_fall_ref)
let tap_rise_mv = 1000*(vtable_open_rise - final_rise)
let tap_fall_mv = 1000*(vtable_open_fall - final_fall)
let residual_mv = max(abs(residual_rise_mv), abs(residual_fall_mv))
echo "open_after_code_ns = $&open_after_code_ns"
echo "tap_rise_mv = $&tap_rise_mv"
echo "tap_fall_mv = $&tap_fall_mv"
echo "settling_rise_mv = $&settling_rise_mv"
echo "settling_fall_mv = $&settling_fall_mv"
echo "residual_rise_mv = $&residual_rise_mv"
echo "residual_fall_mv = $&residual_fall_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
