* Comparator offset and delay
* Time zero is clock 66 of the previous frame, so t0 (clock 0) is at 350 ns.

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}
Vtrimv trim_supply 0 {trim_vdd}
Vtrimt trim_temperature 0 {trim_temp}

* phases through kit buffers
Vramp_ph  ramp_src   0 pwl(0 {vdd} 50n {vdd} 50.1n 0 200n 0 200.1n {vdd})
Vsample   sample_src 0 pwl(0 0 75n 0 75.1n {vdd} 175n {vdd} 175.1n 0)
Vzero     zero_src   0 pwl(0 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0)
Xbramp    ramp_src   vssd vssd vddd vddd phi_ramp   sky130_fd_sc_hd__buf_2
Xbsample  sample_src vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2
Xbzero    zero_src   vssd vssd vddd vddd phi_zero   sky130_fd_sc_hd__buf_2

* ramp held at 0.78 V, released at clock 77, 0.25 V/us
Vramp  ramp_ideal 0 pwl(0 0.78 275n 0.78 1475n 1.08)
Rramp  ramp_ideal vramp 1k

* input and bias
Vin   vin_src 0 1.0
Rin   vin_src vin 5k
Ibias vdda ibias 10u

* comparator and its load
Xdut  vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias trip_n comparator
Xload trip_n vssd vssd vddd vddd load_out sky130_fd_sc_hd__inv_1

.save v(half) v(trim_supply) v(trim_temperature) v(trip_n) v(ramp_ideal) i(Vdda)
.tran 0.1n 1.25u

.control
set num_threads=1
let slope = 0.25e6
let t_release = 275n
let vin_value = 1.0
let t_ideal = t_release + (vin_value - 0.78)/slope

* corner run
run
let vh = v(half)[0]
let trim_v = v(trim_supply)[0]
let trim_t = v(trim_temperature)[0]
let t_fall = 0
meas tran t_fall when v(trip_n)=$&vh fall=last
if t_fall < t_release
  echo "trip_n did not fall on the ramp"
  quit 1
end
let ramp_at_fall = 0
let supply_current = 0
meas tran ramp_at_fall find v(ramp_ideal) at=$&t_fall
meas tran supply_current avg i(Vdda) from=50n to=1200n
if ramp_at_fall = 0 or supply_current = 0
  echo "ramp or supply measure failed"
  quit 1
end
let offset_mv = 1000*(ramp_at_fall - vin_value)
let delay_ns = 1e9*(t_fall - t_ideal)
let current_ua = -1e6*supply_current
set delay_corner = $&delay_ns
set offset_corner = $&offset_mv
set current_corner = $&current_ua

* trim-point run, same process and mismatch
alterparam vdd = $&trim_v
reset
option temp = $&trim_t
run
let vh_trim = v(half)[0]
let t_fall_trim = 0
meas tran t_fall_trim when v(trip_n)=$&vh_trim fall=last
if t_fall_trim < t_release
  echo "trip_n did not fall on the ramp at the trim point"
  quit 1
end
let t_ideal = 275n + (1.0 - 0.78)/0.25e6
let delay_trim_ns = 1e9*(t_fall_trim - t_ideal)
let delay_ns = $delay_corner
let offset_mv = $offset_corner
let current_ua = $current_corner
let delay_drift_ns = delay_ns - delay_trim_ns

echo "current_ua = $&current_ua"
echo "delay_trim_ns = $&delay_trim_ns"
echo "delay_drift_ns = $&delay_drift_ns"
echo "delay_ns = $&delay_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
