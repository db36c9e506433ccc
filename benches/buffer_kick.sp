* Track disturbance from late table steps

* buffer bias bounds, held by the ramp's bias output rows
.param ibias_low = 8u
.param ibias_high = 11.5u

* case under run, set by the control block: table before and after its step,
* and the step's lead on trip_n
.param tab_start = 0.8
.param tab_final = 1.2
.param lead = 10n
.param bias_select = 0
.param t_trip = 60n

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}
Vcm   cm_src 0 {vref_bottom}
Rcm   cm_src vcm 5
Ccm   vcm vssa 100p

* controls through kit buffers
Varm   arm_src   0 pwl(0 0 2n 0 2.1n {vdd})
Vtrack track_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
Vtrip  trip_src  0 pwl(0 {vdd} {t_trip} {vdd} {t_trip + 0.1n} 0)
Xbarm   arm_src   vssd vssd vddd vddd arm    sky130_fd_sc_hd__buf_2
Xbtrack track_src vssd vssd vddd vddd track  sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2

* table step through the ladder impedance, sampler and buffer into 2 pF
.subckt kick_case vdda vssa vcm trip_n track arm vtable vn vout start=0.8 final=1.2 t_step=50n ibias=10u
Vtab    tab_src 0 pwl(0 {start} {t_step} {start} {t_step + 1n} {final})
Rtab    tab_src vtable 1k
Xsampler vdda vssa vtable vn vout trip_n track arm hold sampler
Ibias   vdda ibias {ibias}
Xbuffer vdda vssa vcm vn vout ibias buffer
Cload   vout vssa 2p
.ends kick_case

Xcase vdda vssa vcm trip_n track arm vtable vn vout kick_case
+ start={tab_start} final={tab_final} t_step={t_trip - lead} ibias={bias_select ? ibias_high : ibias_low}

* Hold the time step to 50 ps from the earliest table step to just past the
* opening, where the buffer recovers, and tighten reltol for the held values.
Vfine fine 0 pulse(0 0 {t_trip - 25n} 50p 50p 50p 200p 140)
Rfine fine 0 1k
.option reltol=1e-5

.save v(half) v(trip_n) v(xcase.xsampler.gate_s2) v(vn) v(vout)
.tran 0.05n 270n 0 0.5n

.control
set num_threads=1
set bounds = ( low_bias high_bias )
set names = ( rise fall )
set starts = ( 0.8 1.2 )
set finals = ( 1.2 0.8 )
set leads = ( 10n 25n )
set lead_names = ( 10 25 )
let kick_mv = 0

let b = 0
while b < 2
  let b = b + 1
  set bound = $bounds[$&b]
  let select = b - 1
  alterparam bias_select = $&select
  let k = 0
  while k < 2
    let k = k + 1
    set name = $names[$&k]
    alterparam tab_final = $finals[$&k]

    * settled at the final table value, then the steps 10 and 25 ns before trip_n
    let pass = 0
    while pass < 3
      let pass = pass + 1
      if pass = 1
        alterparam tab_start = $finals[$&k]
        alterparam lead = 25n
      else
        let n = pass - 1
        alterparam tab_start = $starts[$&k]
        alterparam lead = $leads[$&n]
      end
      reset
      run
      let vh = v(half)[0]

      * sampling instant, where gate_s2 passes half supply
      let t_open = 0
      meas tran t_open when v(xcase.xsampler.gate_s2)=$&vh fall=1
      if t_open < 60n
        echo "switch did not open after trip_n, case $name, $bound"
        quit 1
      end
      if t_open > 70n
        echo "switch opened late, case $name, $bound"
        quit 1
      end

      * held value at vout once the flip has settled
      let t_held = t_open + 200n
      let held = 0
      meas tran held find v(vout) at=$&t_held
      if held = 0
        echo "a held value was not read, case $name, $bound"
        quit 1
      end

      * keep the reading beyond this run
      set result = $curplot
      setplot const
      if pass = 1
        let held_settled = {$result}.held
      else
        let kick = 1000*({$result}.held - held_settled)
        set lead_name = $lead_names[$&n]
        let kick_{$name}_{$lead_name}_{$bound}_mv = kick
        if abs(kick) > kick_mv
          let kick_mv = abs(kick)
        end
      end
      destroy all
    end
  end
end

* the larger disturbance of the two bounds, signed
foreach name rise fall
  foreach lead_name 10 25
    let kick = kick_{$name}_{$lead_name}_low_bias_mv
    let other = kick_{$name}_{$lead_name}_high_bias_mv
    if abs(other) > abs(kick)
      let kick = other
    end
    let kick_{$name}_{$lead_name}_mv = kick
  end
end
let kick_low_bias_mv = max(abs(kick_rise_10_low_bias_mv), abs(kick_rise_25_low_bias_mv))
let kick_low_bias_mv = max(kick_low_bias_mv, max(abs(kick_fall_10_low_bias_mv), abs(kick_fall_25_low_bias_mv)))
let kick_high_bias_mv = max(abs(kick_rise_10_high_bias_mv), abs(kick_rise_25_high_bias_mv))
let kick_high_bias_mv = max(kick_high_bias_mv, max(abs(kick_fall_10_high_bias_mv), abs(kick_fall_25_high_bias_mv)))
echo "kick_low_bias_mv = $&kick_low_bias_mv"
echo "kick_high_bias_mv = $&kick_high_bias_mv"
echo "kick_rise_10_mv = $&kick_rise_10_mv"
echo "kick_rise_25_mv = $&kick_rise_25_mv"
echo "kick_fall_10_mv = $&kick_fall_10_mv"
echo "kick_fall_25_mv = $&kick_fall_25_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
