* Comparator and hold capacitor noise
* ngspice has no periodic noise analysis, so each sampled figure is the
* .noise total of a node pair in the phase that precedes the sample. The
* totals start at 100 kHz, because slower noise is common to the sample and
* to the crossing or the hold up to 2 us later, and cancels.

* supplies
Vdda  vdda  0 {vdd}
Vssa  vssa  0 0
Vddd  vddd  0 {vdd}
Vssd  vssd  0 0
Vhigh high  0 {vdd}
Vlow  low   0 0

* references through 5 ohm and 100 pF
Vtop_src    top_src    0 dc {vref_top} ac 1
Vbottom_src bottom_src 0 {vref_bottom}
Vtrim_src   trim_src   0 {vref_trim}
Rtop        top_src    vref_top    5
Rbottom     bottom_src vref_bottom 5
Rtrim       trim_src   vref_trim   5
Ctop        vref_top    vssa 100p
Cbottom     vref_bottom vssa 100p
Ctrim       vref_trim   vssa 100p

* comparator in auto-zero: SW1 and SW2 on, SW3 off
* The phases are DC levels, because the kit buffers add nothing at a
* constant state.
Vin    vin_src 0 dc 1.0 ac 1
Rin    vin_src vin 5k
Vramp  vramp   0 0.78
Ibias  vdda ibias 10u
Xcomp  vdda vssa vin vramp high high low ibias trip_n comparator

* track and hold in track at the 0.8 V and 1.2 V taps
Xladder_00 vdda vssa vref_trim vref_bottom vref_top low low low low low
+ high low low low vtable_00 vreset_00 ladder
Xsampler_00 vdda vssa vtable_00 vn_00 vout_00 high high high hold_00 sampler
Ibias_00 vdda ibias_00 10u
Xbuffer_00 vdda vssa vref_bottom vn_00 vout_00 ibias_00 buffer
Cload_00 vout_00 vssa 2p

Xladder_31 vdda vssa vref_trim vref_bottom vref_top high high high high high
+ high low low low vtable_31 vreset_31 ladder
Xsampler_31 vdda vssa vtable_31 vn_31 vout_31 high high high hold_31 sampler
Ibias_31 vdda ibias_31 10u
Xbuffer_31 vdda vssa vref_bottom vn_31 vout_31 ibias_31 buffer
Cload_31 vout_31 vssa 2p

* kT/C of the drawn capacitor sizes through plain resistors
Vktc   ktc_src 0 dc 0 ac 1
Rktc_h ktc_src ktc_h 1k
Xktc_h ktc_h vssa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Rktc_1 ktc_src ktc_1 1k
Xktc_1 ktc_1 vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1

* operating point
op
let n2_v = v(xcomp.n2)
let tap00_v = v(vtable_00)
let tap31_v = v(vtable_31)
echo "op: N2 at $&n2_v V, taps at $&tap00_v and $&tap31_v V"

* Each figure is kept in a variable, because vectors stay in the plot of
* their run. Every figure starts at -1 and every vector has its own name,
* so a failed run leaves -1 instead of the figure of the run before.
set u1_density = -1
set u1_bandwidth = -1
set c1_sampled = -1
set hold00_sampled = -1
set hold31_sampled = -1
set vout_track = -1
set ch_ktc = -1
set c1_ktc = -1

* U1 noise floor and bandwidth, U1 in unity feedback
noise v(xcomp.n2) vin dec 20 100k 100g
setplot noise1
* Flicker noise still dominates at 1 MHz, so the floor is read at 10 MHz.
let plateau = onoise_spectrum[40]
let u1_floor_nv = 1e9*plateau
set u1_density = $&u1_floor_nv
let index = 40
while index < length(onoise_spectrum) - 1 and onoise_spectrum[index] > plateau/sqrt(2)
  let index = index + 1
end
if index < length(onoise_spectrum) - 1
  let u1_corner_mhz = 1e-6*frequency[index]
  set u1_bandwidth = $&u1_corner_mhz
end

* charge on C1 when phi_zero falls
noise v(xcomp.n2, xcomp.n1) vin dec 20 100k 100g 1
let c1_sampled_total = 1e6*noise4.onoise_total
set c1_sampled = $&c1_sampled_total
setplot noise4
print all > contributions_comparator.txt

* charge on C_h when S2 opens, at both ends of the ladder
noise v(xsampler_00.vtop, xsampler_00.vplate) vtop_src dec 20 100k 100g 1
let hold00_sampled_total = 1e6*noise6.onoise_total
set hold00_sampled = $&hold00_sampled_total
setplot noise6
print all > contributions_hold_00.txt
noise v(xsampler_31.vtop, xsampler_31.vplate) vtop_src dec 20 100k 100g 1
let hold31_sampled_total = 1e6*noise8.onoise_total
set hold31_sampled = $&hold31_sampled_total
setplot noise8
print all > contributions_hold_31.txt

* buffer noise at vout in track, unity gain through Sa
noise v(vout_31) vtop_src dec 20 100k 100g
let vout_track_total = 1e6*noise10.onoise_total
set vout_track = $&vout_track_total

* kT/C of C_h and C1, integrated well past the RC pole
noise v(ktc_h) vktc dec 20 1 100g
let ch_ktc_total = 1e6*noise12.onoise_total
set ch_ktc = $&ch_ktc_total
noise v(ktc_1) vktc dec 20 1 100g
let c1_ktc_total = 1e6*noise14.onoise_total
set c1_ktc = $&c1_ktc_total

* figures
let u1_density_nv = $u1_density
let u1_bandwidth_mhz = $u1_bandwidth
let c1_sampled_uv = $c1_sampled
let c1_ktc_uv = $c1_ktc
let hold00_sampled_uv = $hold00_sampled
let hold31_sampled_uv = $hold31_sampled
let ch_ktc_uv = $ch_ktc
let vout_track_uv = $vout_track
echo "u1_density_nv = $&u1_density_nv"
echo "u1_bandwidth_mhz = $&u1_bandwidth_mhz"
echo "c1_sampled_uv = $&c1_sampled_uv"
echo "c1_ktc_uv = $&c1_ktc_uv"
echo "hold00_sampled_uv = $&hold00_sampled_uv"
echo "hold31_sampled_uv = $&hold31_sampled_uv"
echo "ch_ktc_uv = $&ch_ktc_uv"
echo "vout_track_uv = $&vout_track_uv"
if u1_density_nv <= 0 or u1_bandwidth_mhz <= 0 or c1_sampled_uv <= 0
  echo "a comparator noise run or its bandwidth search failed"
  quit 1
end
if hold00_sampled_uv <= 0 or hold31_sampled_uv <= 0 or vout_track_uv <= 0 or ch_ktc_uv <= 0 or c1_ktc_uv <= 0
  echo "a hold noise run failed"
  quit 1
end
.endc
.end
