* Comparator offset and delay
* Time zero is clock 66 of the previous frame, so t0 (clock 0) is at 350 ns.

* comparator bias bounds, held by the ramp's bias output rows
.param ibias_low = 8u
.param ibias_high = 11.5u
.param bias_select = 0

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
Ibias vdda ibias {bias_select ? ibias_high : ibias_low}

* comparator and its load
Xdut  vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias trip_n comparator
Xload trip_n vssd vssd vddd vddd load_out sky130_fd_sc_hd__inv_1

* Hold the time step to 20 ps across the switch edges of the auto-zero and
* sampling phases and to 100 ps around the crossing, because the charge that
* SW2 leaves on N2 is the offset and coarser steps misread it.
Vzero_window  zero_window  0 pulse(0 0 149.5n 20p 20p 20p 60p 42)
Rzero_window  zero_window  0 1k
Vsample_window sample_window 0 pulse(0 0 174.5n 20p 20p 20p 60p 42)
Rsample_window sample_window 0 1k
Vramp_window  ramp_window  0 pulse(0 0 199.5n 20p 20p 20p 60p 42)
Rramp_window  ramp_window  0 1k
Vtrip_window  trip_window  0 pulse(0 0 1145n 100p 100p 100p 300p 167)
Rtrip_window  trip_window  0 1k

.save v(half) v(trim_supply) v(trim_temperature) v(trip_n) v(ramp_ideal) i(Vdda)
.tran 0.1n 1.25u 0 2n

.control
set num_threads=1
let slope = 0.25e6
let t_release = 275n
let vin_value = 1.0
let t_ideal = t_release + (vin_value - 0.78)/slope

* Corner runs at both bounds, then the trim point with the same process and
* mismatch. Each drift pairs runs at one bound, because the ramp's bias moves
* far less between the trim conditions and a corner than between the bounds.
set conditions = ( corner trim )
set bounds = ( low high )
let c = 0
while c < 2
  let c = c + 1
  set condition = $conditions[$&c]
  let b = 0
  while b < 2
    let b = b + 1
    set bound = $bounds[$&b]
    let select = b - 1
    alterparam bias_select = $&select
    if c = 2
      alterparam vdd = $&trim_v
    end
    reset
    if c = 2
      option temp = $&trim_t
    end
    run
    let vh = v(half)[0]
    let t_fall = 0
    meas tran t_fall when v(trip_n)=$&vh fall=last
    if t_fall < t_release
      echo "trip_n did not fall on the ramp, $condition conditions, $bound bias bound"
      quit 1
    end
    let ramp_at_fall = 0
    let supply_current = 0
    meas tran ramp_at_fall find v(ramp_ideal) at=$&t_fall
    meas tran supply_current avg i(Vdda) from=50n to=1200n
    if ramp_at_fall = 0 or supply_current = 0
      echo "ramp or supply measure failed, $condition conditions, $bound bias bound"
      quit 1
    end

    let trim_supply_value = v(trim_supply)[0]
    let trim_temperature_value = v(trim_temperature)[0]

    * keep the readings beyond this run
    set result = $curplot
    setplot const
    let delay_{$condition}_{$bound} = 1e9*({$result}.t_fall - t_ideal)
    let offset_{$condition}_{$bound} = 1000*({$result}.ramp_at_fall - vin_value)
    let current_{$condition}_{$bound} = -1e6*{$result}.supply_current
    if c = 1 and b = 1
      let trim_v = {$result}.trim_supply_value
      let trim_t = {$result}.trim_temperature_value
    end
    destroy all
  end
end

* per bound, then the worse of the two: the larger offset, delay, drift and current
let offset_low_bias_mv = offset_corner_low
let offset_high_bias_mv = offset_corner_high
let delay_low_bias_ns = delay_corner_low
let delay_high_bias_ns = delay_corner_high
let delay_drift_low_bias_ns = delay_corner_low - delay_trim_low
let delay_drift_high_bias_ns = delay_corner_high - delay_trim_high
let current_low_bias_ua = current_corner_low
let current_high_bias_ua = current_corner_high
let offset_mv = offset_low_bias_mv
if abs(offset_high_bias_mv) > abs(offset_low_bias_mv)
  let offset_mv = offset_high_bias_mv
end
let delay_drift_ns = delay_drift_low_bias_ns
let delay_trim_ns = delay_trim_low
if abs(delay_drift_high_bias_ns) > abs(delay_drift_low_bias_ns)
  let delay_drift_ns = delay_drift_high_bias_ns
  let delay_trim_ns = delay_trim_high
end
let delay_ns = max(delay_low_bias_ns, delay_high_bias_ns)
let current_ua = max(current_low_bias_ua, current_high_bias_ua)

echo "offset_low_bias_mv = $&offset_low_bias_mv"
echo "offset_high_bias_mv = $&offset_high_bias_mv"
echo "delay_low_bias_ns = $&delay_low_bias_ns"
echo "delay_high_bias_ns = $&delay_high_bias_ns"
echo "delay_drift_low_bias_ns = $&delay_drift_low_bias_ns"
echo "delay_drift_high_bias_ns = $&delay_drift_high_bias_ns"
echo "current_low_bias_ua = $&current_low_bias_ua"
echo "current_high_bias_ua = $&current_high_bias_ua"
echo "current_ua = $&current_ua"
echo "delay_trim_ns = $&delay_trim_ns"
echo "delay_drift_ns = $&delay_drift_ns"
echo "delay_ns = $&delay_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
