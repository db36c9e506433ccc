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
Vreset_src  reset_src  0 {vref_trim + 0.01}
Rtop    top_src    vref_top    5
Rbottom bottom_src vref_bottom 5
Rreset  reset_src  vreset      5
Ctop    vref_top    0 100p
Cbottom vref_bottom 0 100p
Creset  vreset      0 100p

* clock through a kit buffer, code 32
* Hold the ramp in reset, so its whole source current flows through the vreset ammeter.
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
Xbclk   clk_src vssd vssd vddd vddd clk        sky130_fd_sc_hd__buf_2
Xbreset vddd    vssd vssd vddd vddd ramp_reset sky130_fd_sc_hd__buf_2
Xbhigh  vddd    vssd vssd vddd vddd trim_high  sky130_fd_sc_hd__buf_2
Xblow   vssd    vssd vssd vddd vddd trim_low   sky130_fd_sc_hd__buf_2

* ramp with ammeters on its current paths
Xramp vdda vssa clk vref_top vref_bottom ramp_vreset ramp_reset
+ trim_high trim_low trim_low trim_low trim_low trim_low
+ vramp icomp ibuf ramp
Vramp_meter ramp_vreset vreset 0
Vcomp_meter icomp icomp_load 0
Vbuf_meter  ibuf  ibuf_load  0
Cload vramp 0 50f

* comparator bias input, diode and mirror
Xcomp_diode  icomp_load icomp_load  vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcomp_mirror drain_level icomp_load vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer bias input, diode, tail and sink
Xbuf_diode ibuf_load   ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbuf_tail  drain_level ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbuf_sink  drain_level ibuf_load vssa vssa sky130_fd_pr__nfet_01v8 w=52 l=1 ad=15.08 as=15.08 pd=104.58 ps=104.58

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
  let t_stop = t_final + 15u
  echo "simulating a supply rise of $&rise_us us"
  tran 1n $&t_stop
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
