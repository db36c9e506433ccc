* Held output against its tap, one conversion at each end

* buffer bias bounds, held by the ramp's bias output rows
.param ibias_low = 8u
.param ibias_high = 11.5u

* conversion under run, set by the control block
.param code = 0
.param bias_select = 0

.func level(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

.subckt hold_case vdda vssa vddd vssd track arm trip_n vout bottom_src top_src code=0 ibias=10u

* references through the pin impedance, offset trim at mid code
Vtop     top_src     0 {vref_top}
Vbottom  bottom_src  0 {vref_bottom}
Vtrimref trimref_src 0 {vref_trim}
Rtop     top_src     top     5
Rbottom  bottom_src  bottom  5
Rtrimref trimref_src trimref 5
Ctop     top     vssa 100p
Cbottom  bottom  vssa 100p
Ctrimref trimref vssa 100p
Vtrim_high trim_high 0 {vdd}
Vtrim_low  trim_low  0 0

* table code through kit buffers
Vcode4 code4_src 0 {level(code, 16)}
Vcode3 code3_src 0 {level(code, 8)}
Vcode2 code2_src 0 {level(code, 4)}
Vcode1 code1_src 0 {level(code, 2)}
Vcode0 code0_src 0 {level(code, 1)}
Xdrv4 code4_src vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_2
Xdrv3 code3_src vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_2
Xdrv2 code2_src vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_2
Xdrv1 code1_src vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_2
Xdrv0 code0_src vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_2
Cw4 code4 vssd 10f
Cw3 code3 vssd 10f
Cw2 code2 vssd 10f
Cw1 code1 vssd 10f
Cw0 code0 vssd 10f

* ladder, sampler and buffer into 2 pF
Xladder vdda vssa trimref bottom top code4 code3 code2 code1 code0
+ trim_high trim_low trim_low trim_low vtable vreset ladder
Cw_vtable vtable vssa 10f
Xsampler vdda vssa vtable vn vout trip_n track arm hold sampler
Ibias vdda ibias {ibias}
Xbuffer vdda vssa bottom vn vout ibias buffer
Cload vout vssa 2p
.ends hold_case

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
Xbtrack track_src vssd vssd vddd vddd track  sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm    sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Cw_trip trip_n vssa 5f

Xcase vdda vssa vddd vssd track arm trip_n vout bottom_src top_src hold_case
+ code={code} ibias={bias_select ? ibias_high : ibias_low}

* Hold the time step to 20 ps across the opening, because a coarser step
* misreads the charge that S2 leaves on the plate. At the default reltol the
* held value at 1.2 V carried about 0.1 mV of integration error, so it is
* tightened.
Vguard guard 0 pulse(0 0 29.81n 20p 20p 20p 60p 42)
Rguard guard 0 1k
.option reltol=1e-5

.save v(half) v(xcase.xsampler.gate_s2) v(vout) v(bottom_src) v(top_src)
.tran 0.05n 130n 0 0.5n

.control
set num_threads=1
set bounds = ( low_bias high_bias )
set ends = ( low high )
set codes = ( 0 31 )
let held_error_mv = 0

let b = 0
while b < 2
  let b = b + 1
  set bound = $bounds[$&b]
  let select = b - 1
  alterparam bias_select = $&select
  let e = 0
  while e < 2
    let e = e + 1
    set end = $ends[$&e]
    alterparam code = $codes[$&e]
    reset
    run
    let vh = v(half)[0]

    * opening within 5 ns of trip_n
    let t_open = 0
    meas tran t_open when v(xcase.xsampler.gate_s2)=$&vh fall=1
    if t_open < 30n or t_open > 35n
      echo "sampler did not open within 5 ns of trip_n, $end end, $bound"
      quit 1
    end

    * held output 90 ns after the opening against the reference pin
    let t_held = t_open + 90n
    let held = 0
    meas tran held find v(vout) at=$&t_held
    if held = 0
      echo "the held output was not read, $end end, $bound"
      quit 1
    end
    let pin = v(bottom_src)[0]
    if e = 2
      let pin = v(top_src)[0]
    end
    let error = 1000*(held - pin)

    * keep the reading beyond this run
    set result = $curplot
    setplot const
    let held_{$end}_{$bound}_mv = {$result}.error
    destroy all
  end

  * signed error of the end that is further from its tap
  let bound_error = held_low_{$bound}_mv
  let other = held_high_{$bound}_mv
  if abs(other) > abs(bound_error)
    let bound_error = other
  end
  let held_error_{$bound}_mv = bound_error
  if abs(bound_error) > abs(held_error_mv)
    let held_error_mv = bound_error
  end
end

* the larger error of the two bounds
let held_low_mv = held_low_low_bias_mv
if abs(held_low_high_bias_mv) > abs(held_low_mv)
  let held_low_mv = held_low_high_bias_mv
end
let held_high_mv = held_high_low_bias_mv
if abs(held_high_high_bias_mv) > abs(held_high_mv)
  let held_high_mv = held_high_high_bias_mv
end
echo "held_error_low_bias_mv = $&held_error_low_bias_mv"
echo "held_error_high_bias_mv = $&held_error_high_bias_mv"
echo "held_low_mv = $&held_low_mv"
echo "held_high_mv = $&held_high_mv"
echo "held_error_mv = $&held_error_mv"
.endc
.end
