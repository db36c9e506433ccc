* Sampler opening delay

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* controls through kit buffers: clear, arm, track low, then the trip_n fall
Vtrack track_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
Varm   arm_src   0 pwl(0 0 20n 0 20.1n {vdd})
Vtrip  trip_src  0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm   sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Cw_trip trip_n vssa 5f

* 1.2 V tap through the ladder and tree resistance
Vtab  tab_src 0 {vref_top}
Rtab  tab_src vtable 2k
Cw_tab vtable vssa 20f

* buffer in place of its own: output resistance and load on vout, input gate on vn
Vcm   cm_src 0 {vref_bottom}
Rout  cm_src vout 600
Cout  vout vssa 2p
Cin   vn vssa 50f

* hold read by a kit gate
Xdut  vdda vssa vtable vn vout trip_n track arm hold sampler
Xhold hold vssd vssd vddd vddd hold_read sky130_fd_sc_hd__buf_2

.save v(half) v(trip_n) v(hold) v(xdut.gate_s2)
.tran 0.02n 80n

.control
set num_threads=1
run
let vh = v(half)[0]
let failed = 0

* S2 closed in track, open after the trip
let gate_before = 0
let gate_after = 0
meas tran gate_before find v(xdut.gate_s2) at=55n
meas tran gate_after find v(xdut.gate_s2) at=79n
if gate_before < vh or gate_after > vh
  echo "S2 did not track before trip_n or did not open after it"
  let failed = failed + 1
end

* opening, trip_n and the S2 gate at half supply
let t_trip = 0
let t_open = 0
meas tran t_trip when v(trip_n)=$&vh fall=1 td=50n
meas tran t_open when v(xdut.gate_s2)=$&vh fall=1 td=50n
if t_trip < 50n or t_open < t_trip
  echo "trip_n or the S2 gate has no fall after 50 ns"
  let failed = failed + 1
end

if failed > 0
  quit 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "opening_ns = $&opening_ns"
.endc
.end
