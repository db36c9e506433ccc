* Buffer loop gain

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Ibias vdda  ibias 10u

* input held at 1.0 V on the hold capacitor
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
.op
.ac dec 20 1 1g

.control
set num_threads=1
run
setplot op1
let offset_mv = 1000*(v(vout) - v(vin))
let current_ua = -1e6*i(Vdda)
setplot ac1
let loop = -v(vout)/v(vinn)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let loop_phase = loop_phase - loop_phase[0]
let gain_db = loop_db[0]
let unity_hz = 0
meas ac unity_hz when loop_db=0 fall=1
if unity_hz <= 0
  echo "loop gain never crosses unity"
  quit 1
end
meas ac phase_at_unity find loop_phase at=$&unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity_hz/1e6
echo "gain_db = $&gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "offset_mv = $&op1.offset_mv"
echo "current_ua = $&op1.current_ua"
.endc
.end
