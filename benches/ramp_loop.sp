* Ramp reference loop gain
* The clock is held low, so phi1 keeps the SC unit off the summing node. Its average load, a
* conductance C f to 2 vref_bottom - vref_top, is put back as 1/(C f) with C the five MIM units of
* the corner, so that it follows the capacitor corner as the unit does (189 kohm at fast_hot).
* The loop is broken at the amplifier input gate, which loads the summing node by under 5 % of its capacitance.

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0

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
Cw_vramp_closed vramp_closed vssa 10f

Vdrain drain_level 0 {vdd/2}

* static controls, clock low, ramp in reset with its current dumped, code 32
Xbclk   vssd vssd vssd vddd vddd clk        sky130_fd_sc_hd__buf_2
Xbreset vddd vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2
Xbhigh  vddd vssd vssd vddd vddd trim_high  sky130_fd_sc_hd__buf_2
Xblow   vssd vssd vssd vddd vddd trim_low   sky130_fd_sc_hd__buf_2

* reset levels from the offset tree at code 8, one for each ramp
Xoffset        vdda vssa vref_trim vref_bottom trim_high trim_low trim_low trim_low vreset        ladder_offset
Xoffset_closed vdda vssa vref_trim vref_bottom trim_high trim_low trim_low trim_low vreset_closed ladder_offset

* averaged SC unit
.param sc_average_res = {1/(40e6*5*sw_cap_mim_ca*(3.8 + 1e6*sw_cap_mim_dw)**2)}
Vsc_level sc_level 0 {2*vref_bottom - vref_top}
Rsc_average sum sc_level {sc_average_res}

* ramp with its loop broken, the inductor closes it at DC and the capacitor injects
Xramp vdda vssa clk vref_top vref_bottom vreset ramp_reset trim_high trim_low trim_low trim_low trim_low trim_low vramp icomp ibuf sum sense ramp_core
Lbreak sum sense 1G $ 1 H would still short the 190 kohm summing node at 100 Hz
Cinject sense inject 1
Vinject inject 0 dc 0 ac 1

* closed-loop copy, to check that the break keeps the operating point
Xclosed vdda vssa clk vref_top vref_bottom vreset_closed ramp_reset trim_high trim_low trim_low trim_low trim_low trim_low vramp_closed icomp_closed ibuf_closed ramp
Rsc_average_closed xclosed.sum sc_level {sc_average_res}

* comparators on vramp in their ramp phase, input above the window
Vin vin_src 0 1.3
Rin vin_src vin 5k
Xcomparator        vdda vssa vin vramp        vssd vssd vddd icomp        trip_n        comparator
Xcomparator_closed vdda vssa vin vramp_closed vssd vssd vddd icomp_closed trip_n_closed comparator
Xtrip_load        trip_n        vssd vssd vddd vddd trip_out        sky130_fd_sc_hd__inv_1
Xtrip_load_closed trip_n_closed vssd vssd vddd vddd trip_out_closed sky130_fd_sc_hd__inv_1

* buffer bias inputs, diode, tail and sink
Xbuf_diode ibuf        ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuf_tail  drain_level ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xbuf_sink  drain_level ibuf vssa vssa sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
Xbuf_diode_closed ibuf_closed ibuf_closed vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuf_tail_closed  drain_level ibuf_closed vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xbuf_sink_closed  drain_level ibuf_closed vssa vssa sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

.save v(sum) v(sense) v(xclosed.sum) v(xramp.mirror_gate) v(xclosed.xcore.mirror_gate)

.control
set num_threads=1

* operating point against the closed copy
op
let operating_point_mv = 1000*(v(sum) - v(xclosed.sum))
let mirror_gate_mv = 1000*(v(xramp.mirror_gate) - v(xclosed.xcore.mirror_gate))
echo "operating_point_mv = $&operating_point_mv"
echo "mirror_gate_offset_mv = $&mirror_gate_mv"

* loop gain
ac dec 40 100 100Meg
let loop = -v(sum)/v(sense)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let unity = 0
meas ac unity when loop_db=0 fall=last
if unity <= 0
  echo "loop gain never fell through 0 dB"
  quit 1
end
meas ac phase_at_unity find loop_phase at=$&unity
meas ac gain_dc find loop_db at=100

* Wrap the phase into one turn of lag, so a lead past zero reads as lag
let lag = phase_at_unity
while lag > 0
  let lag = lag - 360
end
while lag <= -360
  let lag = lag + 360
end
let phase_margin_deg = 180 + lag
let unity_khz = unity/1000
echo "dc_gain_db = $&gain_dc"
echo "unity_khz = $&unity_khz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
