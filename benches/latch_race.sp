* Hold latch set and clear race
* Time zero is clock 66, so clock n is at (n - 66) x 25 ns and t0 is at 350 ns.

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

* case 1: track skew -200 ps, arm skew -200 ps
Vtrack1 track_src1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 224.8n 0 224.9n {vdd} 299.8n {vdd} 299.9n 0)
Varm1   arm_src1   0 pwl(0 {vdd} 49.8n {vdd} 49.9n 0 274.8n 0 274.9n {vdd})
Xbtrack1 track_src1 vssd vssd vddd vddd track1 sky130_fd_sc_hd__buf_2
Xbarm1   arm_src1   vssd vssd vddd vddd arm1   sky130_fd_sc_hd__buf_2
Xbtrip1  trip_src     vssd vssd vddd vddd trip_n1 sky130_fd_sc_hd__buf_2
Rtab1    tab_src vtable1 1k
Xcase1   vdda vssa vtable1 vn1 vout1 trip_n1 track1 arm1 hold1 sampler
Ibias1   vdda ibias1 10u
Xbuf1    vdda vssa vcm vn1 vout1 ibias1 buffer
Cout1    vout1 vssa 2p

* case 2: track skew -200 ps, arm skew 0 ps
Vtrack2 track_src2 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 224.8n 0 224.9n {vdd} 299.8n {vdd} 299.9n 0)
Varm2   arm_src2   0 pwl(0 {vdd} 50n {vdd} 50.1n 0 275n 0 275.1n {vdd})
Xbtrack2 track_src2 vssd vssd vddd vddd track2 sky130_fd_sc_hd__buf_2
Xbarm2   arm_src2   vssd vssd vddd vddd arm2   sky130_fd_sc_hd__buf_2
Xbtrip2  trip_src     vssd vssd vddd vddd trip_n2 sky130_fd_sc_hd__buf_2
Rtab2    tab_src vtable2 1k
Xcase2   vdda vssa vtable2 vn2 vout2 trip_n2 track2 arm2 hold2 sampler
Ibias2   vdda ibias2 10u
Xbuf2    vdda vssa vcm vn2 vout2 ibias2 buffer
Cout2    vout2 vssa 2p

* case 3: track skew -200 ps, arm skew 200 ps
Vtrack3 track_src3 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 224.8n 0 224.9n {vdd} 299.8n {vdd} 299.9n 0)
Varm3   arm_src3   0 pwl(0 {vdd} 50.2n {vdd} 50.3n 0 275.2n 0 275.3n {vdd})
Xbtrack3 track_src3 vssd vssd vddd vddd track3 sky130_fd_sc_hd__buf_2
Xbarm3   arm_src3   vssd vssd vddd vddd arm3   sky130_fd_sc_hd__buf_2
Xbtrip3  trip_src     vssd vssd vddd vddd trip_n3 sky130_fd_sc_hd__buf_2
Rtab3    tab_src vtable3 1k
Xcase3   vdda vssa vtable3 vn3 vout3 trip_n3 track3 arm3 hold3 sampler
Ibias3   vdda ibias3 10u
Xbuf3    vdda vssa vcm vn3 vout3 ibias3 buffer
Cout3    vout3 vssa 2p

* case 4: track skew 0 ps, arm skew -200 ps
Vtrack4 track_src4 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 225n 0 225.1n {vdd} 300n {vdd} 300.1n 0)
Varm4   arm_src4   0 pwl(0 {vdd} 49.8n {vdd} 49.9n 0 274.8n 0 274.9n {vdd})
Xbtrack4 track_src4 vssd vssd vddd vddd track4 sky130_fd_sc_hd__buf_2
Xbarm4   arm_src4   vssd vssd vddd vddd arm4   sky130_fd_sc_hd__buf_2
Xbtrip4  trip_src     vssd vssd vddd vddd trip_n4 sky130_fd_sc_hd__buf_2
Rtab4    tab_src vtable4 1k
Xcase4   vdda vssa vtable4 vn4 vout4 trip_n4 track4 arm4 hold4 sampler
Ibias4   vdda ibias4 10u
Xbuf4    vdda vssa vcm vn4 vout4 ibias4 buffer
Cout4    vout4 vssa 2p

* case 5: track skew 0 ps, arm skew 0 ps
Vtrack5 track_src5 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 225n 0 225.1n {vdd} 300n {vdd} 300.1n 0)
Varm5   arm_src5   0 pwl(0 {vdd} 50n {vdd} 50.1n 0 275n 0 275.1n {vdd})
Xbtrack5 track_src5 vssd vssd vddd vddd track5 sky130_fd_sc_hd__buf_2
Xbarm5   arm_src5   vssd vssd vddd vddd arm5   sky130_fd_sc_hd__buf_2
Xbtrip5  trip_src     vssd vssd vddd vddd trip_n5 sky130_fd_sc_hd__buf_2
Rtab5    tab_src vtable5 1k
Xcase5   vdda vssa vtable5 vn5 vout5 trip_n5 track5 arm5 hold5 sampler
Ibias5   vdda ibias5 10u
Xbuf5    vdda vssa vcm vn5 vout5 ibias5 buffer
Cout5    vout5 vssa 2p

* case 6: track skew 0 ps, arm skew 200 ps
Vtrack6 track_src6 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 225n 0 225.1n {vdd} 300n {vdd} 300.1n 0)
Varm6   arm_src6   0 pwl(0 {vdd} 50.2n {vdd} 50.3n 0 275.2n 0 275.3n {vdd})
Xbtrack6 track_src6 vssd vssd vddd vddd track6 sky130_fd_sc_hd__buf_2
Xbarm6   arm_src6   vssd vssd vddd vddd arm6   sky130_fd_sc_hd__buf_2
Xbtrip6  trip_src     vssd vssd vddd vddd trip_n6 sky130_fd_sc_hd__buf_2
Rtab6    tab_src vtable6 1k
Xcase6   vdda vssa vtable6 vn6 vout6 trip_n6 track6 arm6 hold6 sampler
Ibias6   vdda ibias6 10u
Xbuf6    vdda vssa vcm vn6 vout6 ibias6 buffer
Cout6    vout6 vssa 2p

* case 7: track skew 200 ps, arm skew -200 ps
Vtrack7 track_src7 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 225.2n 0 225.3n {vdd} 300.2n {vdd} 300.3n 0)
Varm7   arm_src7   0 pwl(0 {vdd} 49.8n {vdd} 49.9n 0 274.8n 0 274.9n {vdd})
Xbtrack7 track_src7 vssd vssd vddd vddd track7 sky130_fd_sc_hd__buf_2
Xbarm7   arm_src7   vssd vssd vddd vddd arm7   sky130_fd_sc_hd__buf_2
Xbtrip7  trip_src     vssd vssd vddd vddd trip_n7 sky130_fd_sc_hd__buf_2
Rtab7    tab_src vtable7 1k
Xcase7   vdda vssa vtable7 vn7 vout7 trip_n7 track7 arm7 hold7 sampler
Ibias7   vdda ibias7 10u
Xbuf7    vdda vssa vcm vn7 vout7 ibias7 buffer
Cout7    vout7 vssa 2p

* case 8: track skew 200 ps, arm skew 0 ps
Vtrack8 track_src8 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 225.2n 0 225.3n {vdd} 300.2n {vdd} 300.3n 0)
Varm8   arm_src8   0 pwl(0 {vdd} 50n {vdd} 50.1n 0 275n 0 275.1n {vdd})
Xbtrack8 track_src8 vssd vssd vddd vddd track8 sky130_fd_sc_hd__buf_2
Xbarm8   arm_src8   vssd vssd vddd vddd arm8   sky130_fd_sc_hd__buf_2
Xbtrip8  trip_src     vssd vssd vddd vddd trip_n8 sky130_fd_sc_hd__buf_2
Rtab8    tab_src vtable8 1k
Xcase8   vdda vssa vtable8 vn8 vout8 trip_n8 track8 arm8 hold8 sampler
Ibias8   vdda ibias8 10u
Xbuf8    vdda vssa vcm vn8 vout8 ibias8 buffer
Cout8    vout8 vssa 2p

* case 9: track skew 200 ps, arm skew 200 ps
Vtrack9 track_src9 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 225.2n 0 225.3n {vdd} 300.2n {vdd} 300.3n 0)
Varm9   arm_src9   0 pwl(0 {vdd} 50.2n {vdd} 50.3n 0 275.2n 0 275.3n {vdd})
Xbtrack9 track_src9 vssd vssd vddd vddd track9 sky130_fd_sc_hd__buf_2
Xbarm9   arm_src9   vssd vssd vddd vddd arm9   sky130_fd_sc_hd__buf_2
Xbtrip9  trip_src     vssd vssd vddd vddd trip_n9 sky130_fd_sc_hd__buf_2
Rtab9    tab_src vtable9 1k
Xcase9   vdda vssa vtable9 vn9 vout9 trip_n9 track9 arm9 hold9 sampler
Ibias9   vdda ibias9 10u
Xbuf9    vdda vssa vcm vn9 vout9 ibias9 buffer
Cout9    vout9 vssa 2p

.save v(half) v(trip_n1) v(xcase1.gate_s2) v(trip_n2) v(xcase2.gate_s2) v(trip_n3) v(xcase3.gate_s2) v(trip_n4) v(xcase4.gate_s2) v(trip_n5) v(xcase5.gate_s2) v(trip_n6) v(xcase6.gate_s2) v(trip_n7) v(xcase7.gate_s2) v(trip_n8) v(xcase8.gate_s2) v(trip_n9) v(xcase9.gate_s2)
.tran 0.05n 1.2u

.control
set num_threads=1
run
let vh = v(half)[0]
let cases = 0
let early_set_count = 0
let failed = 0

* check each case
let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n1)=$&vh fall=last
meas tran t_open when v(xcase1.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase1.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 1: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 1: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 1: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n2)=$&vh fall=last
meas tran t_open when v(xcase2.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase2.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 2: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 2: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 2: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n3)=$&vh fall=last
meas tran t_open when v(xcase3.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase3.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 3: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 3: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 3: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n4)=$&vh fall=last
meas tran t_open when v(xcase4.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase4.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 4: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 4: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 4: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n5)=$&vh fall=last
meas tran t_open when v(xcase5.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase5.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 5: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 5: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 5: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n6)=$&vh fall=last
meas tran t_open when v(xcase6.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase6.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 6: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 6: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 6: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n7)=$&vh fall=last
meas tran t_open when v(xcase7.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase7.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 7: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 7: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 7: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n8)=$&vh fall=last
meas tran t_open when v(xcase8.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase8.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 8: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 8: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 8: opening $&opening_ns ns after trip_n"

let t_trip = 0
let t_open = 0
let gate_at_clear = 0
meas tran t_trip when v(trip_n9)=$&vh fall=last
meas tran t_open when v(xcase9.gate_s2)=$&vh fall=1 td=292n
meas tran gate_at_clear find v(xcase9.gate_s2) at=290n
let cases = cases + 1
if t_trip < 1u or gate_at_clear < vh
  echo "case 9: trip_n or the clear failed"
  let failed = failed + 1
end
if t_open = 0
  echo "case 9: switch never opened"
  let failed = failed + 1
end
if t_open > 0 and t_open < t_trip
  let early_set_count = early_set_count + 1
end
let opening_ns = 1e9*(t_open - t_trip)
echo "case 9: opening $&opening_ns ns after trip_n"

if failed > 0
  quit 1
end
echo "cases = $&cases"
echo "early_set_count = $&early_set_count"
.endc
.end
