* Tap settling into the hold capacitor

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
Xsampler_rise vdda vssa vtable_rise trip_n track arm vhold_rise hold_rise sampler
Ibias_rise vdda ibias_rise 10u
Xbuffer_rise vdda vssa vhold_rise vout_rise ibias_rise buffer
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
Xsampler_fall vdda vssa vtable_fall trip_n track arm vhold_fall hold_fall sampler
Ibias_fall vdda ibias_fall 10u
Xbuffer_fall vdda vssa vhold_fall vout_fall ibias_fall buffer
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
Xsampler_rise_ref vdda vssa vtable_rise_ref trip_n track arm vhold_rise_ref hold_rise_ref sampler
Ibias_rise_ref vdda ibias_rise_ref 10u
Xbuffer_rise_ref vdda vssa vhold_rise_ref vout_rise_ref ibias_rise_ref buffer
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
Xsampler_fall_ref vdda vssa vtable_fall_ref trip_n track arm vhold_fall_ref hold_fall_ref sampler
Ibias_fall_ref vdda ibias_fall_ref 10u
Xbuffer_fall_ref vdda vssa vhold_fall_ref vout_fall_ref ibias_fall_ref buffer
Cload_fall_ref vout_fall_ref vssa 2p

.save v(half) v(code0_rise) v(xsampler_rise.gate_n)
+ v(vtable_rise) v(vhold_rise) v(vtable_fall) v(vhold_fall) v(vtable_rise_ref) v(vhold_rise_ref) v(vtable_fall_ref) v(vhold_fall_ref)
.tran 0.02n 500n

.control
set num_threads=1
run
let vh = v(half)[0]

* code edge at the ladder pins and the opening
let t_code = 0
let t_open = 0
meas tran t_code when v(code0_rise)=$&vh rise=1
meas tran t_open when v(xsampler_rise.gate_n)=$&vh fall=1
if t_code < 350n
  echo "code edge not seen"
  quit 1
end
if t_open < t_code
  echo "switch did not open after the code edge"
  quit 1
end
let open_after_code_ns = 1e9*(t_open - t_code)

* tap just before the opening, held value once the buffer has settled, final tap at the end
let t_before = t_open - 0.5n
let t_held = t_open + 100n
let t_final = 495n
meas tran vtable_open_rise find v(vtable_rise) at=$&t_before
meas tran held_rise find v(vhold_rise) at=$&t_held
meas tran final_rise find v(vtable_rise) at=$&t_final
meas tran vtable_open_fall find v(vtable_fall) at=$&t_before
meas tran held_fall find v(vhold_fall) at=$&t_held
meas tran final_fall find v(vtable_fall) at=$&t_final
meas tran vtable_open_rise_ref find v(vtable_rise_ref) at=$&t_before
meas tran held_rise_ref find v(vhold_rise_ref) at=$&t_held
meas tran final_rise_ref find v(vtable_rise_ref) at=$&t_final
meas tran vtable_open_fall_ref find v(vtable_fall_ref) at=$&t_before
meas tran held_fall_ref find v(vhold_fall_ref) at=$&t_held
meas tran final_fall_ref find v(vtable_fall_ref) at=$&t_final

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
