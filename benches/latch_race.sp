* Hold latch set and clear race
* Time zero is clock 66, so clock n is at (n - 66) x 25 ns and t0 is at 350 ns.

* skews of track and arm in ps, set by the control block
.param track_skew = 0
.param arm_skew = 0

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhalf half  0 {vdd/2}

* mid-range tap through the ladder impedance, buffer common mode on the 0.8 V reference
Vtab  tab_src 0 1.0
Vcm   cm_src 0 {vref_bottom}
Rcm   cm_src vcm 5
Ccm   vcm vssa 100p

* comparator output, low over clocks 73 to 74 from the sampling kick, then the crossing of a 1.0 V input
Vtrip trip_src 0 pwl(0 {vdd} 180n {vdd} 180.1n 0 205n 0 205.1n {vdd} 1150n {vdd} 1150.1n 0)

* track over clocks 75 to 78, arm falls at clock 68 and rises at clock 77, each through a kit buffer
.subckt race_case vdda vssa vddd vssd tab_src vcm trip_src trip_n track_skew=0 arm_skew=0
Vtrack track_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 {225n + track_skew} 0 {225.1n + track_skew} {vdd}
+ {300n + track_skew} {vdd} {300.1n + track_skew} 0)
Varm   arm_src   0 pwl(0 {vdd} {50n + arm_skew} {vdd} {50.1n + arm_skew} 0 {275n + arm_skew} 0 {275.1n + arm_skew} {vdd})
Xbtrack track_src vssd vssd vddd vddd track  sky130_fd_sc_hd__buf_2
Xbarm   arm_src   vssd vssd vddd vddd arm    sky130_fd_sc_hd__buf_2
Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2
Rtab    tab_src vtable 1k
Xsampler vdda vssa vtable vn vout trip_n track arm hold sampler
Ibias   vdda ibias 10u
Xbuffer vdda vssa vcm vn vout ibias buffer
Cout    vout vssa 2p
.ends race_case

Xcase vdda vssa vddd vssd tab_src vcm trip_src trip_n race_case
+ track_skew={track_skew*1e-12} arm_skew={arm_skew*1e-12}

* Hold the time step to 200 ps around the crossing, so that the opening is
* timed as closely as with 0.05 ns steps throughout.
Vfine fine 0 pulse(0 0 1149.5n 200p 200p 200p 800p 4)
Rfine fine 0 1k

.save v(half) v(trip_n) v(xcase.xsampler.gate_s2)
.tran 0.05n 1.2u 0 0.5n

.control
set num_threads=1
set skews = ( -200 0 200 )
let cases = 0
let early_set_count = 0
let failed = 0

* run each case, track and arm skewed by -200, 0 and +200 ps
let i = 0
while i < 3
  let i = i + 1
  let j = 0
  while j < 3
    let j = j + 1
    let number = 3*(i - 1) + j
    alterparam track_skew = $skews[$&i]
    alterparam arm_skew = $skews[$&j]
    reset
    run
    let vh = v(half)[0]
    let t_trip = 0
    let t_open = 0
    let gate_at_clear = 0
    meas tran t_trip when v(trip_n)=$&vh fall=last
    meas tran t_open when v(xcase.xsampler.gate_s2)=$&vh fall=1 td=292n
    meas tran gate_at_clear find v(xcase.xsampler.gate_s2) at=290n

    * keep the counts beyond this run
    set result = $curplot
    setplot const
    let cases = cases + 1
    let t_trip = {$result}.t_trip
    let t_open = {$result}.t_open
    let gate_at_clear = {$result}.gate_at_clear
    let vh = {$result}.vh
    if t_trip < 1u or gate_at_clear < vh
      echo "case $&number: trip_n or the clear failed"
      let failed = failed + 1
    end
    if t_open = 0
      echo "case $&number: switch never opened"
      let failed = failed + 1
    end
    if t_open > 0 and t_open < t_trip
      let early_set_count = early_set_count + 1
    end
    let opening_ns = 1e9*(t_open - t_trip)
    echo "case $&number: track skew $skews[$&i] ps, arm skew $skews[$&j] ps, opening $&opening_ns ns after trip_n"
    destroy all
  end
end

if failed > 0
  quit 1
end
echo "cases = $&cases"
echo "early_set_count = $&early_set_count"
.endc
.end
