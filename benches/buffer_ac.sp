* Buffer loop gain

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Ibias vdda  ibias 10u

* input held on the hold capacitor
Vin   vin_src 0 1.0
Rin   vin_src vin 1k
Chold vin  vssa 0.4p

* loop closed for DC, open for AC
Xdut  vdda vssa vin vinn vout ibias buffer_amp
Lloop vout vinn 1e6
Cloop vinn inject 1
Vinject inject 0 dc 0 ac 1
Cload vout vssa 2p

.save v(vout) v(vinn) v(vin) i(Vdda)

.control
set num_threads=1
set worst_margin = 1000
set worst_gain = 1000

* sweep the held input over the table range
foreach level 0.8 1.2 1.0
  alter vin dc = $level
  echo "input $level V"
  op
  let offset_mv = 1000*(v(vout) - v(vin))
  let current_ua = -1e6*i(Vdda)
  set offset_level = "$&offset_mv"
  set current_level = "$&current_ua"
  ac dec 20 1 1g
  let loop = -v(vout)/v(vinn)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let loop_phase = loop_phase - loop_phase[0]
  let gain_db = loop_db[0]
  let unity_hz = 0
  meas ac unity_hz when loop_db=0 fall=last
  if unity_hz <= 0
    echo "loop gain never crosses unity at $level V"
    quit 1
  end
  let phase_at_unity = 1000
  meas ac phase_at_unity find loop_phase at=$&unity_hz
  if phase_at_unity > 360
    echo "phase at unity not found at $level V"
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
  let unity_mhz = unity_hz/1e6
  echo "  gain $&gain_db dB, unity $&unity_mhz MHz, margin $&margin deg"
  if margin < $worst_margin
    set worst_margin = "$&margin"
  end
  if gain_db < $worst_gain
    set worst_gain = "$&gain_db"
  end
end

* figures at 1.0 V, worst margin and gain over the range
let phase_margin_deg = $worst_margin
let gain_min_db = $worst_gain
let offset_mv = $offset_level
let current_ua = $current_level
echo "gain_db = $&gain_db"
echo "gain_min_db = $&gain_min_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "offset_mv = $&offset_mv"
echo "current_ua = $&current_ua"
.endc
.end
