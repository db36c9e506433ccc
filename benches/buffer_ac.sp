* Buffer loop gain in track and hold

* buffer bias bounds, held by the ramp's bias output rows
.param ibias_low = 8u
.param ibias_high = 11.5u
.param bias_select = 0
.param ibias = {bias_select ? ibias_high : ibias_low}

* supplies and common mode
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vcm   cm_src 0 {vref_bottom}
Rcm   cm_src vcm 5
Ccm   vcm vssa 100p

* sampler states, held by static controls
Vhigh high 0 {vdd}
Vlow  low  0 0

* Each loop is broken at the sampler's vout port by a series source, so the
* 2 pF and the buffer's own output stay on one side and the port's small
* load on the other.

* track, tap at 0.8 V
Vtab_t08   tab_t08 0 0.8
Rtab_t08   tab_t08 vtable_t08 2k
Cw_t08     vtable_t08 vssa 10f
Xs_t08     vdda vssa vtable_t08 vn_t08 port_t08 high high high hold_t08 sampler
Vbreak_t08 port_t08 vout_t08 dc 0 ac 1
Vmeter     vdda vdda_t08 0
Ib_t08     vdda_t08 ibias_t08 {ibias}
Xb_t08     vdda_t08 vssa vcm vn_t08 vout_t08 ibias_t08 buffer
Cl_t08     vout_t08 vssa 2p

* track, tap at 1.2 V
Vtab_t12   tab_t12 0 1.2
Rtab_t12   tab_t12 vtable_t12 2k
Cw_t12     vtable_t12 vssa 10f
Xs_t12     vdda vssa vtable_t12 vn_t12 port_t12 high high high hold_t12 sampler
Vbreak_t12 port_t12 vout_t12 dc 0 ac 1
Ib_t12     vdda ibias_t12 {ibias}
Xb_t12     vdda vssa vcm vn_t12 vout_t12 ibias_t12 buffer
Cl_t12     vout_t12 vssa 2p

* In hold C_h is the only path from vout to vn, so vn takes its operating
* point through a large inductor from the port, in series with the held
* value less vcm.

* hold at 0.8 V
Vtab_h08   tab_h08 0 0.8
Rtab_h08   tab_h08 vtable_h08 2k
Cw_h08     vtable_h08 vssa 10f
Xs_h08     vdda vssa vtable_h08 vn_h08 port_h08 high low low hold_h08 sampler
Vbreak_h08 port_h08 vout_h08 dc 0 ac 1
Lbias_h08  port_h08 shift_h08 1e6
Vshift_h08 shift_h08 vn_h08 {0.8 - vref_bottom}
Ib_h08     vdda ibias_h08 {ibias}
Xb_h08     vdda vssa vcm vn_h08 vout_h08 ibias_h08 buffer
Cl_h08     vout_h08 vssa 2p

* hold at 1.2 V
Vtab_h12   tab_h12 0 1.2
Rtab_h12   tab_h12 vtable_h12 2k
Cw_h12     vtable_h12 vssa 10f
Xs_h12     vdda vssa vtable_h12 vn_h12 port_h12 high low low hold_h12 sampler
Vbreak_h12 port_h12 vout_h12 dc 0 ac 1
Lbias_h12  port_h12 shift_h12 1e6
Vshift_h12 shift_h12 vn_h12 {1.2 - vref_bottom}
Ib_h12     vdda ibias_h12 {ibias}
Xb_h12     vdda vssa vcm vn_h12 vout_h12 ibias_h12 buffer
Cl_h12     vout_h12 vssa 2p

.save v(vout_t08) v(port_t08) v(vout_t12) v(port_t12) v(vout_h08) v(port_h08) v(vout_h12) v(port_h12)
+ v(vdda) v(hold_t08) v(hold_h08) v(vn_t08) v(vn_h12) i(Vmeter)

.control
set num_threads=1

* op, then ac, at each bias bound
set bounds = ( low high )
let b = 0
while b < 2
  let b = b + 1
  set bound = $bounds[$&b]
  let select = b - 1
  alterparam bias_select = $&select
  reset

  * operating point and the sampler states
  op
  let current_ua = 1e6*i(Vmeter)
  set current_{$bound} = "$&current_ua"
  let out_track = v(vout_t08)
  let out_low = v(vout_h08)
  let out_high = v(vout_h12)
  let vdd_now = v(vdda)
  if v(hold_t08) > vdd_now/2 or v(hold_h08) < vdd_now/2
    echo "sampler not in the intended state at the $bound bias bound"
    quit 1
  end
  if abs(out_low - 0.8) > 0.02 or abs(out_high - 1.2) > 0.02
    echo "hold cases not at their held values at the $bound bias bound"
    quit 1
  end
  echo "  $bound bias bound: vout track $&out_track V, hold $&out_low and $&out_high V"

  ac dec 40 1 10g
  set worst_margin = 1000
  set worst_gain = 1000
  set track_margin = 1000
  set hold_margin = 1000
  set track_unity = 0
  let index = 0

  * cases 1 and 2 are in track
  foreach case t08 t12 h08 h12
    let index = index + 1
    let loop = -v(vout_$case)/v(port_$case)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let loop_phase = loop_phase - loop_phase[0]
    let gain_case = loop_db[0]
    let unity_hz = 0
    meas ac unity_hz when loop_db=0 fall=last
    if unity_hz <= 0
      echo "loop gain never crosses unity in case $case at the $bound bias bound"
      quit 1
    end
    let phase_at_unity = 1000
    meas ac phase_at_unity find loop_phase at=$&unity_hz
    if phase_at_unity > 360
      echo "phase at unity not found in case $case at the $bound bias bound"
      quit 1
    end
    * Wrap the phase into one turn of lag, so a lead past zero reads as lag
    let lag = phase_at_unity
    while lag > 0
      let lag = lag - 360
    end
    while lag <= -360
      let lag = lag + 360
    end
    let margin = 180 + lag
    let unity_case = unity_hz/1e6
    echo "  case $case, $bound bias bound: gain $&gain_case dB, unity $&unity_case MHz, margin $&margin deg"
    if margin < $worst_margin
      set worst_margin = "$&margin"
    end
    if gain_case < $worst_gain
      set worst_gain = "$&gain_case"
    end
    if index = 1
      set track_unity = "$&unity_case"
    end
    if index <= 2
      if margin < $track_margin
        set track_margin = "$&margin"
      end
    else
      if margin < $hold_margin
        set hold_margin = "$&margin"
      end
    end
  end
  set margin_{$bound} = $worst_margin
  set track_margin_{$bound} = $track_margin
  set hold_margin_{$bound} = $hold_margin
  set gain_{$bound} = $worst_gain
  set unity_{$bound} = $track_unity
  setplot const
  destroy all
end

* per bound, then the worse of the two: least margin, gain and unity-gain
* frequency, most current
let phase_margin_low_bias_deg = $margin_low
let phase_margin_high_bias_deg = $margin_high
let gain_low_bias_db = $gain_low
let gain_high_bias_db = $gain_high
let unity_low_bias_mhz = $unity_low
let unity_high_bias_mhz = $unity_high
let current_low_bias_ua = $current_low
let current_high_bias_ua = $current_high
let phase_margin_track_deg = min($track_margin_low, $track_margin_high)
let phase_margin_hold_deg = min($hold_margin_low, $hold_margin_high)
let phase_margin_deg = min(phase_margin_low_bias_deg, phase_margin_high_bias_deg)
let gain_db = min(gain_low_bias_db, gain_high_bias_db)
let unity_mhz = min(unity_low_bias_mhz, unity_high_bias_mhz)
let current_ua = max(current_low_bias_ua, current_high_bias_ua)
echo "phase_margin_low_bias_deg = $&phase_margin_low_bias_deg"
echo "phase_margin_high_bias_deg = $&phase_margin_high_bias_deg"
echo "gain_low_bias_db = $&gain_low_bias_db"
echo "gain_high_bias_db = $&gain_high_bias_db"
echo "unity_low_bias_mhz = $&unity_low_bias_mhz"
echo "unity_high_bias_mhz = $&unity_high_bias_mhz"
echo "current_low_bias_ua = $&current_low_bias_ua"
echo "current_high_bias_ua = $&current_high_bias_ua"
echo "phase_margin_track_deg = $&phase_margin_track_deg"
echo "phase_margin_hold_deg = $&phase_margin_hold_deg"
echo "gain_db = $&gain_db"
echo "unity_mhz = $&unity_mhz"
echo "current_ua = $&current_ua"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
