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
Vtrip  trip_src  0 pwl(0 {vdd} 217.6n {vdd} 217.7n 0)
Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Cw_trip trip_n vssa 5f

* code edges, the ref copies 100 ns ahead so they hold injection alone
* The ref copies are within 3 uV of their final state 50 ns after their edge.
Vcode_rise     code_rise_src     0 pwl(0 0 209n 0 209.1n {vdd})
Vcode_fall     code_fall_src     0 pwl(0 {vdd} 209n {vdd} 209.1n 0)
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
+ v(xsampler_rise.vtop) v(xsampler_rise.vplate) v(xsampler_fall.vtop) v(xsampler_fall.vplate)
+ v(xsampler_rise_ref.vtop) v(xsampler_rise_ref.vplate) v(xsampler_fall_ref.vtop) v(xsampler_fall_ref.vplate)

* Hold the time step to 10 ps across the opening, because a coarser step
* misreads the charge that S2 leaves on vn by up to 0.7 mV.
Vguard guard 0 pwl(0 0 217.51n 0 217.52n 0 217.53n 0 217.54n 0 217.55n 0 217.56n 0 217.57n 0 217.58n 0 217.59n 0 217.60n 0 217.61n 0 217.62n 0 217.63n 0 217.64n 0 217.65n 0 217.66n 0 217.67n 0 217.68n 0 217.69n 0 217.70n 0 217.71n 0 217.72n 0 217.73n 0 217.74n 0 217.75n 0 217.76n 0 217.77n 0 217.78n 0 217.79n 0 217.80n 0 217.81n 0 217.82n 0 217.83n 0 217.84n 0 217.85n 0 217.86n 0 217.87n 0 217.88n 0 217.89n 0 217.90n 0 217.91n 0 217.92n 0 217.93n 0 217.94n 0 217.95n 0 217.96n 0 217.97n 0 217.98n 0 217.99n 0 218.00n 0 218.01n 0 218.02n 0 218.03n 0 218.04n 0 218.05n 0 218.06n 0 218.07n 0 218.08n 0 218.09n 0 218.10n 0 218.11n 0 218.12n 0 218.13n 0 218.14n 0 218.15n 0 218.16n 0 218.17n 0 218.18n 0 218.19n 0 218.20n 0 218.21n 0 218.22n 0 218.23n 0 218.24n 0 218.25n 0 218.26n 0 218.27n 0 218.28n 0 218.29n 0 218.30n 0 218.31n 0 218.32n 0 218.33n 0 218.34n 0 218.35n 0 218.36n 0 218.37n 0 218.38n 0 218.39n 0 218.40n 0 218.41n 0 218.42n 0 218.43n 0 218.44n 0 218.45n 0 218.46n 0 218.47n 0 218.48n 0 218.49n 0 218.50n 0 218.51n 0 218.52n 0 218.53n 0 218.54n 0 218.55n 0 218.56n 0 218.57n 0 218.58n 0 218.59n 0 218.60n 0 218.61n 0 218.62n 0 218.63n 0 218.64n 0 218.65n 0 218.66n 0 218.67n 0 218.68n 0 218.69n 0 218.70n 0 218.71n 0 218.72n 0 218.73n 0 218.74n 0 218.75n 0 218.76n 0 218.77n 0 218.78n 0 218.79n 0 218.80n 0 218.81n 0 218.82n 0 218.83n 0 218.84n 0 218.85n 0 218.86n 0 218.87n 0 218.88n 0 218.89n 0 218.90n 0 218.91n 0 218.92n 0 218.93n 0 218.94n 0 218.95n 0 218.96n 0 218.97n 0 218.98n 0 218.99n 0 219.00n 0 219.01n 0 219.02n 0 219.03n 0 219.04n 0 219.05n 0 219.06n 0 219.07n 0 219.08n 0 219.09n 0 219.10n 0 219.11n 0 219.12n 0 219.13n 0 219.14n 0 219.15n 0 219.16n 0 219.17n 0 219.18n 0 219.19n 0 219.20n 0 219.21n 0 219.22n 0 219.23n 0 219.24n 0 219.25n 0 219.26n 0 219.27n 0 219.28n 0 219.29n 0 219.30n 0 219.31n 0 219.32n 0 219.33n 0 219.34n 0 219.35n 0 219.36n 0 219.37n 0 219.38n 0 219.39n 0 219.40n 0 219.41n 0 219.42n 0 219.43n 0 219.44n 0 219.45n 0 219.46n 0 219.47n 0 219.48n 0 219.49n 0 219.50n 0 219.51n 0 219.52n 0 219.53n 0 219.54n 0 219.55n 0 219.56n 0 219.57n 0 219.58n 0 219.59n 0 219.60n 0 219.61n 0 219.62n 0 219.63n 0 219.64n 0 219.65n 0 219.66n 0 219.67n 0 219.68n 0 219.69n 0 219.70n 0 219.71n 0 219.72n 0 219.73n 0 219.74n 0 219.75n 0 219.76n 0 219.77n 0 219.78n 0 219.79n 0 219.80n 0 219.81n 0 219.82n 0 219.83n 0 219.84n 0 219.85n 0 219.86n 0 219.87n 0 219.88n 0 219.89n 0 219.90n 0 219.91n 0 219.92n 0 219.93n 0 219.94n 0 219.95n 0 219.96n 0 219.97n 0 219.98n 0 219.99n 0 220.00n 0 220.01n 0 220.02n 0 220.03n 0 220.04n 0 220.05n 0 220.06n 0 220.07n 0 220.08n 0 220.09n 0 220.10n 0 220.11n 0 220.12n 0 220.13n 0 220.14n 0 220.15n 0 220.16n 0 220.17n 0 220.18n 0 220.19n 0 220.20n 0 220.21n 0 220.22n 0 220.23n 0 220.24n 0 220.25n 0 220.26n 0 220.27n 0 220.28n 0 220.29n 0 220.30n 0 220.31n 0 220.32n 0 220.33n 0 220.34n 0 220.35n 0 220.36n 0 220.37n 0 220.38n 0 220.39n 0 220.40n 0 220.41n 0 220.42n 0 220.43n 0 220.44n 0 220.45n 0 220.46n 0 220.47n 0 220.48n 0 220.49n 0 220.50n 0)
Rguard guard 0 1k
.tran 0.05n 359n

.control
set num_threads=1
run
let vh = v(half)[0]

* code edge at the ladder pins and the opening
let t_code = 0
let t_open = 0
meas tran t_code when v(code0_rise)=$&vh rise=1
meas tran t_open when v(xsampler_rise.gate_s2)=$&vh fall=1
if t_code < 209n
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
let t_final = 354n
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

* voltage across C_h at the opening, bottom plate less top plate
let top_rise = 0
let top_fall = 0
let top_rise_ref = 0
let top_fall_ref = 0
let plate_rise = 0
let plate_fall = 0
let plate_rise_ref = 0
let plate_fall_ref = 0
meas tran top_rise find v(xsampler_rise.vtop) at=$&t_open
meas tran plate_rise find v(xsampler_rise.vplate) at=$&t_open
meas tran top_fall find v(xsampler_fall.vtop) at=$&t_open
meas tran plate_fall find v(xsampler_fall.vplate) at=$&t_open
meas tran top_rise_ref find v(xsampler_rise_ref.vtop) at=$&t_open
meas tran plate_rise_ref find v(xsampler_rise_ref.vplate) at=$&t_open
meas tran top_fall_ref find v(xsampler_fall_ref.vtop) at=$&t_open
meas tran plate_fall_ref find v(xsampler_fall_ref.vplate) at=$&t_open
if top_rise = 0 or top_fall = 0 or top_rise_ref = 0 or top_fall_ref = 0 or plate_rise = 0 or plate_fall = 0 or plate_rise_ref = 0 or plate_fall_ref = 0
  echo "a plate of C_h was not read at the opening"
  quit 1
end

let residual_rise_mv = 1000*(held_rise - final_rise)
let residual_fall_mv = 1000*(held_fall - final_fall)
let settling_rise_mv = 1000*(held_rise - held_rise_ref)
let settling_fall_mv = 1000*(held_fall - held_fall_ref)
let cap_rise_mv = 1000*((top_rise - plate_rise) - (top_rise_ref - plate_rise_ref))
let cap_fall_mv = 1000*((top_fall - plate_fall) - (top_fall_ref - plate_fall_ref))
let tap_rise_mv = 1000*(vtable_open_rise - final_rise)
let tap_fall_mv = 1000*(vtable_open_fall - final_fall)
let residual_mv = max(abs(residual_rise_mv), abs(residual_fall_mv))
echo "open_after_code_ns = $&open_after_code_ns"
echo "tap_rise_mv = $&tap_rise_mv"
echo "tap_fall_mv = $&tap_fall_mv"
echo "cap_rise_mv = $&cap_rise_mv"
echo "cap_fall_mv = $&cap_fall_mv"
echo "settling_rise_mv = $&settling_rise_mv"
echo "settling_fall_mv = $&settling_fall_mv"
echo "residual_rise_mv = $&residual_rise_mv"
echo "residual_fall_mv = $&residual_fall_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
