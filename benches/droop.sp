* Held output droop and injection
* Case low holds 0.8 V and then sees 1.2 V on vtable, case high the reverse.

* buffer bias bounds, held by the ramp's bias output rows
.param ibias_low = 8u
.param ibias_high = 11.5u

* case under run, set by the control block
.param code_held = 0
.param code_after = 31
.param bias_select = 0

* opening at trip_n, table step 110 ns later, droop over 2 us from 200 ns after the opening
.param t_trip = 30n
.param t_step = {t_trip + 110n}

.func level(value, weight) {vdd*(floor(value/weight) - 2*floor(value/(2*weight)))}

.subckt droop_case vdda vssa vddd vssd track arm trip_n vtable vout held=0 after=31 ibias=10u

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

* table code through kit buffers, stepped to the other end after the opening
Vcode4 code4_src 0 pwl(0 {level(held, 16)} {t_step} {level(held, 16)} {t_step + 0.1n} {level(after, 16)})
Vcode3 code3_src 0 pwl(0 {level(held, 8)} {t_step} {level(held, 8)} {t_step + 0.1n} {level(after, 8)})
Vcode2 code2_src 0 pwl(0 {level(held, 4)} {t_step} {level(held, 4)} {t_step + 0.1n} {level(after, 4)})
Vcode1 code1_src 0 pwl(0 {level(held, 2)} {t_step} {level(held, 2)} {t_step + 0.1n} {level(after, 2)})
Vcode0 code0_src 0 pwl(0 {level(held, 1)} {t_step} {level(held, 1)} {t_step + 0.1n} {level(after, 1)})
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
.ends droop_case

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers, about 100 ps edges
Varm   arm_src   0 pwl(0 0 5n 0 5.1n {vdd})
Vtrack track_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vtrip  trip_src  0 pwl(0 {vdd} {t_trip} {vdd} {t_trip + 0.1n} 0)
Xbarm   arm_src   vssd vssd vddd vddd arm    sky130_fd_sc_hd__buf_2
Xbtrack track_src vssd vssd vddd vddd track  sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Cw_trip trip_n vssa 5f

Xcase vdda vssa vddd vssd track arm trip_n vtable vout droop_case
+ held={code_held} after={code_after} ibias={bias_select ? ibias_high : ibias_low}

* Hold the time step to 20 ps across the opening, because a coarser step
* misreads the charge that S2 leaves on the plate. At the default reltol the
* held value at 1.2 V carried a few hundredths of a millivolt of integration
* error, so it is tightened. The hold runs at 2 ns.
Vguard guard 0 pulse(0 0 {t_trip} 20p 20p 20p 60p 42)
Rguard guard 0 1k
.option reltol=1e-5

.save v(half) v(trip_n) v(vtable) v(vout) v(xcase.xsampler.gate_s2)
.tran 0.5n 2.25u 0 2n

.control
set num_threads=1
set bounds = ( low_bias high_bias )
set cases = ( low high )
set held_codes = ( 0 31 )
set after_codes = ( 31 0 )
let injection_mv = 0
let droop_mv = 0
let opening_ns = 0

let b = 0
while b < 2
  let b = b + 1
  set bound = $bounds[$&b]
  let select = b - 1
  alterparam bias_select = $&select
  let k = 0
  while k < 2
    let k = k + 1
    set name = $cases[$&k]
    alterparam code_held = $held_codes[$&k]
    alterparam code_after = $after_codes[$&k]
    reset
    run
    let vh = v(half)[0]

    * opening, trip_n and gate_s2 at half supply
    let t_trip = 0
    let t_open = 0
    meas tran t_trip when v(trip_n)=$&vh fall=1
    meas tran t_open when v(xcase.xsampler.gate_s2)=$&vh fall=1
    if t_trip < 20n or t_open < t_trip
      echo "sampler did not open after trip_n, case $name, $bound"
      quit 1
    end
    let t_start = t_open + 200n
    let t_stop = t_start + 2u
    let t_before = t_trip - 1n
    let t_settled = t_open + 100n

    * injection at vout after the flip and before the table step, droop over 2 us after it
    let tab_before = 0
    let after = 0
    let start = 0
    let stop = 0
    meas tran tab_before find v(vtable) at=$&t_before
    meas tran after find v(vout) at=$&t_settled
    meas tran start find v(vout) at=$&t_start
    meas tran stop find v(vout) at=$&t_stop
    if tab_before = 0 or after = 0 or start = 0 or stop = 0
      echo "a measure failed, case $name, $bound"
      quit 1
    end
    let injection = 1000*(after - tab_before)
    let droop = abs(1000*(stop - start))
    let opening = 1e9*(t_open - t_trip)

    * keep the readings beyond this run
    set result = $curplot
    setplot const
    let injection_{$name}_{$bound}_mv = {$result}.injection
    let droop_{$name}_{$bound}_mv = {$result}.droop
    let injection = {$result}.injection
    if abs(injection) > abs(injection_mv)
      let injection_mv = injection
    end
    let droop_mv = max(droop_mv, {$result}.droop)
    let opening_ns = max(opening_ns, {$result}.opening)
    destroy all
  end
end

* the worse of the two bounds: larger injection, droop and opening delay
let injection_low_mv = injection_low_low_bias_mv
if abs(injection_low_high_bias_mv) > abs(injection_low_mv)
  let injection_low_mv = injection_low_high_bias_mv
end
let injection_high_mv = injection_high_low_bias_mv
if abs(injection_high_high_bias_mv) > abs(injection_high_mv)
  let injection_high_mv = injection_high_high_bias_mv
end
let droop_low_mv = max(droop_low_low_bias_mv, droop_low_high_bias_mv)
let droop_high_mv = max(droop_high_low_bias_mv, droop_high_high_bias_mv)
let droop_low_bias_mv = max(droop_low_low_bias_mv, droop_high_low_bias_mv)
let droop_high_bias_mv = max(droop_low_high_bias_mv, droop_high_high_bias_mv)
echo "injection_low_mv = $&injection_low_mv"
echo "injection_high_mv = $&injection_high_mv"
echo "droop_low_mv = $&droop_low_mv"
echo "droop_high_mv = $&droop_high_mv"
echo "droop_low_bias_mv = $&droop_low_bias_mv"
echo "droop_high_bias_mv = $&droop_high_bias_mv"
echo "opening_ns = $&opening_ns"
echo "injection_mv = $&injection_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
