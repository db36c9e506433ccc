* Stand-ins for the ramp benches, with known slopes, currents and settling

* corner and kit parameters that the decks read
.param vdd = 1.62
.param vref_trim = 0.77
.param vref_bottom = 0.8
.param vref_top = 1.2
.param trim_vdd = 1.8
.param trim_temp = 27
.param sw_cap_mim_ca = 2e-15
.param sw_cap_mim_dw = 1.5e-7

* ramp: slope in V/us at code 32 and 1.62 V, change a code, change a volt of supply,
* extra slope after a step down or up from the code at the start
.param stub_slope = 0.25
.param stub_per_code = 0.0025
.param stub_per_volt = 0.01
.param stub_per_kelvin = 0
.param stub_down = 0
.param stub_up = 0
.param stub_bow = 0
.param stub_gate_step = 0
.param stub_comparator_ua = 10
.param stub_buffer_ua = 11
.param stub_supply_ua = 20

* start-up: time constants after 99 % of the supply, for the 200 ns and the 100 us rise
.param stub_tau_fast = 0.5u
.param stub_tau_slow = 0.3u

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Bout X VGND v = v(VPWR, VGND)*(1 + tanh(40*(v(A, VGND) - v(VPWR, VGND)/2)))/2
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Bout Y VGND v = v(VPWR, VGND)*(1 - tanh(40*(v(A, VGND) - v(VPWR, VGND)/2)))/2
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
Rhigh HI VPWR 1
Rlow LO VGND 1
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rload d s 50k
.ends

.subckt core sum
Vgate mirror_gate 0 pwl(0 0.6 3.3u 0.6 3.4u {0.6 + stub_gate_step})
Rout amp_out 0 1Meg
Rsum sum 0 1Meg
.ends

.subckt core_startup sum
Rgate mirror_gate 0 1Meg
Rout amp_out 0 1Meg
Rsum sum 0 1Meg
.ends

* The ramp integrates a current into 1 pF and resets to vreset while ramp_reset is high, and
* drives vramp as a source, so that loads do not slow it.
* Its code is read from the six trim pins.
.subckt ramp vdda vssa clk vref_top vref_bottom vreset ramp_reset
+ trim5 trim4 trim3 trim2 trim1 trim0 vramp ibias_comparator ibias_buffer
xcore sum core
Bcode code 0 v = 32*(v(trim5) > 0.8) + 16*(v(trim4) > 0.8) + 8*(v(trim3) > 0.8)
+ + 4*(v(trim2) > 0.8) + 2*(v(trim1) > 0.8) + (v(trim0) > 0.8)
Bcharge 0 ramp_int i = 1e-6*{stub_slope}*(1 + {stub_per_code}*(v(code) - 32))*(1 + {stub_per_volt}*(v(vdda) - 1.62))
+ *(1 + {stub_per_kelvin}*(temper - 27))
+ *(1 + {stub_down}*(v(code) < v(code_start) - 0.5) + {stub_up}*(v(code) > v(code_start) + 0.5))
+ *(1 + {stub_bow}*(v(ramp_int) - 1))*(v(ramp_reset) < 0.8)
Cramp ramp_int 0 1p
Rstart code code_start 1G
Cstart code_start 0 1m
Breset ramp_int vreset_copy i = 1e-2*v(ramp_int, vreset_copy)*(v(ramp_reset) > 0.8)
Bcopy vreset_copy 0 v = v(vreset)
Bdrive vramp 0 v = v(ramp_int)
Bcomparator vdda ibias_comparator i = 1e-6*{stub_comparator_ua}
Bbuffer vdda ibias_buffer i = 1e-6*{stub_buffer_ua}
Bsupply vdda vssa i = 1e-6*{stub_supply_ua}
.ends

* Start-up stand-in: the ramp's dump into vreset and its bias outputs approach their final
* currents with one time constant once the supply is within 1 % of its final value.
.subckt ramp_startup vdda vssa clk vref_top vref_bottom vreset ramp_reset
+ trim5 trim4 trim3 trim2 trim1 trim0 vramp ibias_comparator ibias_buffer
xcore sum core_startup
Bon on 0 v = v(vdda) > 0.99*{vdd}
Rsettle on settled 1Meg
Csettle settled 0 {1e-6*(rise > 1e-5 ? stub_tau_slow : stub_tau_fast)}
Bdump vdda vreset i = 0.5e-6*v(settled)
Bcomparator vdda ibias_comparator i = 1e-6*{stub_comparator_ua}*v(settled)
Bbuffer vdda ibias_buffer i = 1e-6*{stub_buffer_ua}*v(settled)
Rramp vramp vreset 1k
.ends

* The tap string is one resistor of its total, 3.3 kohm
.subckt ladder_string vssa vref_bottom vref_top
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
Rstring vref_top vref_bottom 3.3k
.ends

.subckt ladder_offset vdda vssa vref_trim vref_bottom trim3 trim2 trim1 trim0 vreset
Blevel level 0 v = v(vref_trim) + 0.002*(8*(v(trim3) > 0.8) + 4*(v(trim2) > 0.8) + 2*(v(trim1) > 0.8) + (v(trim0) > 0.8))
Rlevel level vreset 1k
.ends

.subckt comparator vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias trip_n
Cin vramp 0 200f
Rbias ibias 0 50k
Rtrip trip_n vdda 10k
.ends
