* Ramp start-up

* supply rise, 200 ns here and 100 us in the second run
.param rise = 200n
.param t_supply = {rise + 20n}

* supplies
Vdda  vdda  0 pwl(0 0 20n 0 {t_supply} {vdd})
Vssa  vssa  0 0
Vddd  vddd  0 pwl(0 0 20n 0 {t_supply} {vdd})
Vssd  vssd  0 0
Vdrain drain_level 0 {vdd/2}

* references through 5 ohm with 100 pF
Vtop_src    top_src    0 {vref_top}
Vbottom_src bottom_src 0 {vref_bottom}
Vtrim_src   trim_src   0 {vref_trim}
Rtop    top_src    vref_top    5
Rbottom bottom_src vref_bottom 5
Rtrim   trim_src   vref_trim   5
Ctop    vref_top    0 100p
Cbottom vref_bottom 0 100p
Ctrim   vref_trim   0 100p

* the ladder's tap string on the reference pins, as in the unit: about 120 uA
* from vref_top to vref_bottom, which moves each pin by about 0.6 mV
Xstring vssa vref_bottom vref_top
+ string_tap1 string_tap2 string_tap3 string_tap4 string_tap5 string_tap6 string_tap7 string_tap8 string_tap9 string_tap10 string_tap11 string_tap12 string_tap13 string_tap14 string_tap15 string_tap16 string_tap17 string_tap18 string_tap19 string_tap20 string_tap21 string_tap22 string_tap23 string_tap24 string_tap25 string_tap26 string_tap27 string_tap28 string_tap29 string_tap30 ladder_string
* route from the ramp to the comparator, the unit's wire load estimate
Cw_vramp vramp vssa 10f

* clock through a kit buffer, code 32
* Hold the ramp in reset, so its whole source current flows through the vreset ammeter.
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Xbclk clk_src vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2
Xtie  vssd vssd vddd vddd tie_high tie_low sky130_fd_sc_hd__conb_1

* ramp with ammeters on its current paths
Xramp vdda vssa clk vref_top vref_bottom ramp_vreset tie_high
+ tie_high tie_low tie_low tie_low tie_low tie_low
+ vramp icomp ibuf ramp
Vramp_meter ramp_vreset vreset 0
Vcomp_meter icomp icomp_load 0
Vbuf_meter  ibuf  ibuf_load  0

* reset level from the offset tree at code 8
Xoffset vdda vssa vref_trim vref_bottom tie_high tie_low tie_low tie_low vreset ladder_offset

* comparator on vramp and on the comparator bias output, in its ramp phase
Vin vin_src 0 1.3
Rin vin_src vin 5k
Xcomparator vdda vssa vin vramp tie_low tie_low tie_high icomp_load trip_n comparator
Xtrip_load trip_n vssd vssd vddd vddd trip_out sky130_fd_sc_hd__inv_1

* buffer bias input, diode, tail and sink
Xbuf_diode ibuf_load   ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xbuf_tail  drain_level ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xbuf_sink  drain_level ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

* Average each current over the clock with two 20 ns poles, so the 40 MHz ripple stays well
* inside the band while the filter itself settles in about 0.15 us. 1 V stands for 1 uA.
Framp  0 ramp_raw  Vramp_meter 1
Fcomp  0 comp_raw  Vcomp_meter 1
Fbuf   0 buf_raw   Vbuf_meter  1
Rramp_raw ramp_raw 0 1Meg
Rcomp_raw comp_raw 0 1Meg
Rbuf_raw  buf_raw  0 1Meg
Cramp_raw ramp_raw 0 20f
Ccomp_raw comp_raw 0 20f
Cbuf_raw  buf_raw  0 20f
Eramp ramp_mid 0 ramp_raw 0 1
Ecomp comp_mid 0 comp_raw 0 1
Ebuf  buf_mid  0 buf_raw  0 1
Rramp_avg ramp_mid ramp_avg 1Meg
Rcomp_avg comp_mid comp_avg 1Meg
Rbuf_avg  buf_mid  buf_avg  1Meg
Cramp_avg ramp_avg 0 20f
Ccomp_avg comp_avg 0 20f
Cbuf_avg  buf_avg  0 20f

* Start each run from the zero-current state, with the supply at 0 V and the mirror gate and amplifier
* output held at vdda, because a failed operating point would otherwise start from an arbitrary state.
.ic v(xramp.xcore.mirror_gate)=0 v(xramp.xcore.amp_out)=0

.save v(ramp_avg) v(comp_avg) v(buf_avg) v(vdda)

.control
set num_threads=1
let band = 0.005
let failed = 0
let k = 0
while k < 2
  if k = 1
    alterparam rise = 100u
    reset
  end
  let rise_us = 0.2 + 99.8*k
  let t_final = 1e-6*rise_us + 20n
  let t_early = t_final + 6u
  let t_stop = t_final + 15u
  echo "simulating a supply rise of $&rise_us us"
  stop when time > $&t_early
  tran 1n $&t_stop

* End the run 6 us after the supply if each current's average over the last
* microsecond is within 0.01 % of the one before, a fiftieth of the band, and
* run on to 15 us otherwise. A tail slow enough to pass that test would also
* pass the band test in the last microsecond of the longer run.
  let t_flat = t_early - 2u
  let t_mid = t_early - 1u
  let change = 0
  foreach current ramp_avg comp_avg buf_avg
    let before = 0
    let after = 0
    meas tran before avg v($current) from=$&t_flat to=$&t_mid
    meas tran after avg v($current) from=$&t_mid to=$&t_early
    if before > 0 & after > 0
      let change_here = abs(after/before - 1)
    else
      let change_here = 1
    end
    if change_here > change
      let change = change_here
    end
  end
  echo "currents moved by $&change between the last two microseconds"
  delete all
  if change < 1e-4
    let t_stop = t_early
  else
    resume
  end
  let t_last = t_stop - 1u

* read the supply where it should be final
  let vdda_final = 0
  meas tran vdda_final find v(vdda) at=$&t_final

* take final currents from the last microsecond
  let ramp_final = 0
  let comp_final = 0
  let buf_final = 0
  meas tran ramp_final avg v(ramp_avg) from=$&t_last to=$&t_stop
  meas tran comp_final avg v(comp_avg) from=$&t_last to=$&t_stop
  meas tran buf_final avg v(buf_avg) from=$&t_last to=$&t_stop
  echo "supply $&vdda_final V, final currents $&ramp_final, $&comp_final and $&buf_final uA"
  if ramp_final < 0.25 | comp_final < 5 | buf_final < 5
    echo "the ramp did not start with a supply rise of $&rise_us us"
    let failed = failed + 1
  end

* find the last exit from the band, worst of the three currents
  let error_ramp = abs(v(ramp_avg)/ramp_final - 1)
  let error_comp = abs(v(comp_avg)/comp_final - 1)
  let error_buf = abs(v(buf_avg)/buf_final - 1)
  let error_pair = (error_comp + error_buf + abs(error_comp - error_buf))/2
  let error_worst = (error_ramp + error_pair + abs(error_ramp - error_pair))/2
  let error_end = 1
  meas tran error_end max error_worst from=$&t_last to=$&t_stop
  if error_end >= band
    echo "the currents are still outside the band at the end of the run"
    let failed = failed + 1
  end
  let t_out = -1
  meas tran t_out when error_worst=$&band cross=last
  if t_out < 0
    echo "no band crossing found"
    let failed = failed + 1
  end
  let settle_run = 1e6*(t_out - t_final)
  if settle_run < 0
    let settle_run = 0
  end
  echo "settled $&settle_run us after the supply"
  if k = 0
    set settle_fast = "$&settle_run"
  else
    set settle_slow = "$&settle_run"
  end
  let k = k + 1
end
if failed > 0
  quit 1
end

let settle_fast_us = $settle_fast
let settle_slow_us = $settle_slow
let settle_us = settle_fast_us
if settle_slow_us > settle_us
  let settle_us = settle_slow_us
end
echo "settle_fast_us = $&settle_fast_us"
echo "settle_slow_us = $&settle_slow_us"
echo "settle_us = $&settle_us"
.endc
.end
