* Tap settling through the sampler and buffer

* buffer bias bounds, held by the ramp's bias output rows
.param ibias_low = 8u
.param ibias_high = 11.5u

* case under run, set by the control block
.param code_start = 0
.param code_final = 31
.param bias_select = 0

* code edge at the driver input, trip_n 8.6 ns later
.param t_code = 25n
.param t_trip = {t_code + 8.6n}

* logic level of one code bit
.func level(code, weight) {vdd*(floor(code/weight) - 2*floor(code/(2*weight)))}

.subckt tap_case vdda vssa vddd vssd track arm trip_n vtable vout
+ start=0 final=31 ibias=10u

* references through the pin impedance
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

* code bits through kit buffers
Vcode4 code4_src 0 pwl(0 {level(start, 16)} {t_code} {level(start, 16)} {t_code + 0.1n} {level(final, 16)})
Vcode3 code3_src 0 pwl(0 {level(start, 8)} {t_code} {level(start, 8)} {t_code + 0.1n} {level(final, 8)})
Vcode2 code2_src 0 pwl(0 {level(start, 4)} {t_code} {level(start, 4)} {t_code + 0.1n} {level(final, 4)})
Vcode1 code1_src 0 pwl(0 {level(start, 2)} {t_code} {level(start, 2)} {t_code + 0.1n} {level(final, 2)})
Vcode0 code0_src 0 pwl(0 {level(start, 1)} {t_code} {level(start, 1)} {t_code + 0.1n} {level(final, 1)})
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
.ends tap_case

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers: clear, arm, then trip_n 8.6 ns after the code edge;
* a spare driver times the code edge as the ladder sees it
Varm   arm_src   0 pwl(0 0 2n 0 2.1n {vdd})
Vtrack track_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vtrip  trip_src  0 pwl(0 {vdd} {t_trip} {vdd} {t_trip + 0.1n} 0)
Vedge  edge_src  0 pwl(0 0 {t_code} 0 {t_code + 0.1n} {vdd})
Xbarm   arm_src   vssd vssd vddd vddd arm    sky130_fd_sc_hd__buf_2
Xbtrack track_src vssd vssd vddd vddd track  sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Xbedge  edge_src  vssd vssd vddd vddd edge   sky130_fd_sc_hd__buf_2
Cw_trip trip_n vssa 5f
Cw_edge edge vssd 10f

* the case under run
Xcase vdda vssa vddd vssd track arm trip_n vtable vout tap_case
+ start={code_start} final={code_final} ibias={bias_select ? ibias_high : ibias_low}

* Hold the time step to 40 ps across the opening and to 200 ps from the code
* edge to it, because coarser steps misread the charge that S2 leaves on the
* hold node and the tap's approach. At the default reltol the held value at
* 1.2 V carried about 0.1 mV of integration error, so it is tightened.
Vguard guard 0 pulse(0 0 {t_trip - 0.09n} 40p 40p 40p 120p 25)
Rguard guard 0 1k
Vfine  fine  0 pulse(0 0 {t_code} 200p 200p 200p 800p 11)
Rfine  fine  0 1k
.option reltol=1e-5

.save v(half) v(edge) v(xcase.xsampler.gate_s2) v(vtable) v(vout) v(xcase.xsampler.vtop) v(xcase.xsampler.vplate)
.tran 0.05n 137n 0 0.5n

.control
set num_threads=1
set starts = ( 0 31 0 31 )
set finals = ( 31 0 16 8 )
set names = ( rise fall rise_inner fall_inner )
set bounds = ( low_bias high_bias )
let bound_count = 2
let case_count = 4
let cases = 0
let open_after_code_ns = 1000
foreach bound low_bias high_bias
  let settling_{$bound}_mv = 0
  let switch_residue_{$bound}_mv = 0
  let residual_{$bound}_mv = 0
end
foreach name rise fall rise_inner fall_inner
  let settling_{$name}_mv = 0
  let residual_{$name}_mv = 0
end

let b = 0
while b < bound_count
  let b = b + 1
  set bound = $bounds[$&b]
  let bias = b - 1
  alterparam bias_select = $&bias
  let k = 0
  while k < case_count
    let k = k + 1
    set start = $starts[$&k]
    set final = $finals[$&k]
    set name = $names[$&k]
    alterparam code_final = $final

    * settled copy at the final code, then the step into it
    let pass = 0
    while pass < 2
      let pass = pass + 1
      if pass = 1
        alterparam code_start = $final
      else
        alterparam code_start = $start
      end
      reset
      run
      let vh = v(half)[0]
      let t_code = 0
      let t_open = 0
      meas tran t_code when v(edge)=$&vh rise=1
      meas tran t_open when v(xcase.xsampler.gate_s2)=$&vh fall=1
      if t_code < 25n or t_open < t_code
        echo "case $name, $bound: code edge or opening not seen"
        quit 1
      end
      let t_before = t_open - 0.5n
      let t_held = t_open + 100n
      let tap_open = 0
      let held = 0
      let top = 0
      let plate = 0
      meas tran tap_open find v(vtable) at=$&t_before
      meas tran held find v(vout) at=$&t_held
      meas tran top find v(xcase.xsampler.vtop) at=$&t_open
      meas tran plate find v(xcase.xsampler.vplate) at=$&t_open
      if tap_open = 0 or held = 0 or top = 0 or plate = 0
        echo "case $name, $bound: a value was not read"
        quit 1
      end

      * keep the readings beyond this run
      set result = $curplot
      setplot const
      if pass = 1
        let final_tap = {$result}.tap_open
        let held_ref = {$result}.held
        let across_ref = {$result}.top - {$result}.plate
      else
        let settling = 1000*({$result}.held - held_ref)
        let residue = 1000*(held_ref - final_tap)
        let residual = 1000*({$result}.held - final_tap)
        let tap = 1000*({$result}.tap_open - final_tap)
        let cap = 1000*(({$result}.top - {$result}.plate) - across_ref)
        let opening = 1e9*({$result}.t_open - {$result}.t_code)
      end
      destroy all
    end

    * parts of the held error against the settled copy, worst of each bound and of each case
    let cases = cases + 1
    echo "case $name, $bound: opening $&opening ns after the code edge, tap $&tap mV, across C_h $&cap mV, settling $&settling mV, switch residue $&residue mV, residual $&residual mV"
    let open_after_code_ns = min(open_after_code_ns, opening)
    let settling_{$bound}_mv = max(settling_{$bound}_mv, abs(settling))
    let switch_residue_{$bound}_mv = max(switch_residue_{$bound}_mv, abs(residue))
    let residual_{$bound}_mv = max(residual_{$bound}_mv, abs(residual))
    let previous = settling_{$name}_mv
    if abs(settling) > abs(previous)
      let settling_{$name}_mv = settling
    end
    let previous = residual_{$name}_mv
    if abs(residual) > abs(previous)
      let residual_{$name}_mv = residual
    end
  end
end

* Each figure is the worse of the two bias bounds, the larger magnitude.
let settling_mv = max(settling_low_bias_mv, settling_high_bias_mv)
let switch_residue_mv = max(switch_residue_low_bias_mv, switch_residue_high_bias_mv)
let residual_mv = max(residual_low_bias_mv, residual_high_bias_mv)
echo "cases = $&cases"
echo "open_after_code_ns = $&open_after_code_ns"
foreach name rise fall rise_inner fall_inner
  let value = settling_{$name}_mv
  echo "settling_{$name}_mv = $&value"
  let value = residual_{$name}_mv
  echo "residual_{$name}_mv = $&value"
end
foreach bound low_bias high_bias
  let value = settling_{$bound}_mv
  echo "settling_{$bound}_mv = $&value"
  let value = switch_residue_{$bound}_mv
  echo "switch_residue_{$bound}_mv = $&value"
  let value = residual_{$bound}_mv
  echo "residual_{$bound}_mv = $&value"
end
echo "switch_residue_mv = $&switch_residue_mv"
echo "residual_mv = $&residual_mv"
echo "settling_mv = $&settling_mv"
.endc
.end
