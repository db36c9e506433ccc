* Track disturbance from late table steps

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
Vtrack track_src 0 pwl(0 {vdd} 75n {vdd} 75.1n 0)
Varm   arm_src   0 pwl(0 0 50n 0 50.1n {vdd})
Vtrip  trip_src  0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2

* table steps 10, 25 and 200 ns before trip_n, through the ladder impedance
Vrise10  rise10_src  0 pwl(0 0.8 490n 0.8 491n 1.2)
Vrise25  rise25_src  0 pwl(0 0.8 475n 0.8 476n 1.2)
Vrise200 rise200_src 0 pwl(0 0.8 300n 0.8 301n 1.2)
Vfall10  fall10_src  0 pwl(0 1.2 490n 1.2 491n 0.8)
Vfall25  fall25_src  0 pwl(0 1.2 475n 1.2 476n 0.8)
Vfall200 fall200_src 0 pwl(0 1.2 300n 1.2 301n 0.8)
Rrise10  rise10_src  vtable_rise10  1k
Rrise25  rise25_src  vtable_rise25  1k
Rrise200 rise200_src vtable_rise200 1k
Rfall10  fall10_src  vtable_fall10  1k
Rfall25  fall25_src  vtable_fall25  1k
Rfall200 fall200_src vtable_fall200 1k

* samplers
Xsrise10  vdda vssa vtable_rise10 vn_rise10 vout_rise10 trip_n track arm hold_rise10 sampler
Xsrise25  vdda vssa vtable_rise25 vn_rise25 vout_rise25 trip_n track arm hold_rise25 sampler
Xsrise200 vdda vssa vtable_rise200 vn_rise200 vout_rise200 trip_n track arm hold_rise200 sampler
Xsfall10  vdda vssa vtable_fall10 vn_fall10 vout_fall10 trip_n track arm hold_fall10 sampler
Xsfall25  vdda vssa vtable_fall25 vn_fall25 vout_fall25 trip_n track arm hold_fall25 sampler
Xsfall200 vdda vssa vtable_fall200 vn_fall200 vout_fall200 trip_n track arm hold_fall200 sampler

* buffers with their bias and 2 pF each, vcm on the 0.8 V reference
Ibrise10  vdda ibias_rise10  10u
Ibrise25  vdda ibias_rise25  10u
Ibrise200 vdda ibias_rise200 10u
Ibfall10  vdda ibias_fall10  10u
Ibfall25  vdda ibias_fall25  10u
Ibfall200 vdda ibias_fall200 10u
Xbrise10  vdda vssa vcm vn_rise10 vout_rise10  ibias_rise10  buffer
Xbrise25  vdda vssa vcm vn_rise25 vout_rise25  ibias_rise25  buffer
Xbrise200 vdda vssa vcm vn_rise200 vout_rise200 ibias_rise200 buffer
Xbfall10  vdda vssa vcm vn_fall10 vout_fall10  ibias_fall10  buffer
Xbfall25  vdda vssa vcm vn_fall25 vout_fall25  ibias_fall25  buffer
Xbfall200 vdda vssa vcm vn_fall200 vout_fall200 ibias_fall200 buffer
Clrise10  vout_rise10  vssa 2p
Clrise25  vout_rise25  vssa 2p
Clrise200 vout_rise200 vssa 2p
Clfall10  vout_fall10  vssa 2p
Clfall25  vout_fall25  vssa 2p
Clfall200 vout_fall200 vssa 2p

.save v(half) v(trip_n) v(xsrise10.gate_s2) v(vn_rise10) v(vn_fall10)
+ v(vout_rise10) v(vout_rise25) v(vout_rise200) v(vout_fall10) v(vout_fall25) v(vout_fall200)
.tran 0.05n 750n

.control
set num_threads=1
run
let vh = v(half)[0]

* sampling instant, where gate_s2 passes half supply
let t_open = 0
meas tran t_open when v(xsrise10.gate_s2)=$&vh fall=1
if t_open < 500n
  echo "switch did not open after trip_n"
  quit 1
end
if t_open > 510n
  echo "switch opened late"
  quit 1
end

* held values at vout once the flip has settled
let t_held = t_open + 200n
let rise10 = 0
let rise25 = 0
let rise200 = 0
let fall10 = 0
let fall25 = 0
let fall200 = 0
meas tran rise10 find v(vout_rise10) at=$&t_held
meas tran rise25 find v(vout_rise25) at=$&t_held
meas tran rise200 find v(vout_rise200) at=$&t_held
meas tran fall10 find v(vout_fall10) at=$&t_held
meas tran fall25 find v(vout_fall25) at=$&t_held
meas tran fall200 find v(vout_fall200) at=$&t_held
if rise10 = 0 or rise25 = 0 or rise200 = 0 or fall10 = 0 or fall25 = 0 or fall200 = 0
  echo "a held value was not read"
  quit 1
end

let kick_rise_10_mv = 1000*(rise10 - rise200)
let kick_rise_25_mv = 1000*(rise25 - rise200)
let kick_fall_10_mv = 1000*(fall10 - fall200)
let kick_fall_25_mv = 1000*(fall25 - fall200)
let kick_mv = max(abs(kick_rise_10_mv), abs(kick_rise_25_mv))
let kick_mv = max(kick_mv, abs(kick_fall_10_mv))
let kick_mv = max(kick_mv, abs(kick_fall_25_mv))
echo "kick_rise_10_mv = $&kick_rise_10_mv"
echo "kick_rise_25_mv = $&kick_rise_25_mv"
echo "kick_fall_10_mv = $&kick_fall_10_mv"
echo "kick_fall_25_mv = $&kick_fall_25_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
