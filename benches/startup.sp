Lofkel start-up after a supply ramp with EN high
* ==============================================================================
* startup.sp                Supply ramps with EN high, then START
* ==============================================================================

.param cell=7
.param half=128

.include benches/converter_core.inc
.include cells/ctrl_cosim.sp
.include sg13g2_stdcell.spice

* The logic answers 10 ns after a CLK edge, within the longest time step, so
* that d_cosim never has to cut a step back, which stopped runs with a time
* step too small.
.model ctrl_vvp d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_h128.vvp"]
xctrl vdd 0 clk en start addr0 addr1 addr2 rdy dout phase rst preset int swap rev b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ctrl_cosim

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
* The supply rises in 5 us from cold, drops out at 10 us and comes back at
* 12 us in 0.5 us. The slow ramp outlasts the start-up, so only the fast one
* shows its delay. EN is the processor's own rail and follows the supply, CLK
* runs throughout, and START comes at 17 us.

.param t_slow=5u
.param t_drop=10u
.param t_back=12u
.param t_fast=0.5u
.param t_start=17u

vsup   vdd_s 0 pwl(0 0 {t_slow} {vdd} {t_drop} {vdd} {t_drop + t_fast} 0
+                  {t_back} 0 {t_back + t_fast} {vdd})
rsup   vdd_s vdd 0.5
ven    en_s 0 pwl(0 0 {t_slow} {vdd} {t_drop} {vdd} {t_drop + t_fast} 0
+                 {t_back} 0 {t_back + t_fast} {vdd})
ren    en_s en 1k
vref   vbref_s 0 {vbref}
rref   vbref_s vbref 1k
cref   vbref 0 1p
vclk   clk_s 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
rclk   clk_s clk 100
vstart start_s 0 pwl(0 0 {t_start} 0 {t_start + 2n} {vdd})
rstart start_s start 1k
va0    addr0_s 0 {vdd}
va1    addr1_s 0 {vdd}
va2    addr2_s 0 {vdd}
ra0    addr0_s addr0 1k
ra1    addr1_s addr1 1k
ra2    addr2_s addr2 1k

* cshunt puts 1 fF from every node to ground, a floor of wire load that
* draws no current. trtol stays at the 1 that XSPICE sets for the bridges,
* because runs with trtol 7 stopped with a NaN (doc/failures.md, entry 13).
.option method=gear reltol=1e-4 cshunt=1f
.tran 1n 20u 0 10n
.csparam t_back_level={t_back}

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Each start-up time runs from the end of its ramp, read from VDD itself, to
* the last moment the sensed Rref voltage lies outside 0.5 % of its value in
* the last microsecond before the drop, resp. before START. A current that
* settles during the ramp counts as zero, once the band is seen to hold
* from the ramp's end. The settled voltage must also lie within 2 % of
* VBREF, because Rref and Rset are alike, so that a start-up stuck at a
* wrong current fails. Before START the logic must neither raise VALID nor
* run a cycle, and after it a conversion must begin. RDY is printed beside
* the moment the sensed voltage last rises through half its final value,
* both from the start of each ramp, so that a ready flag ahead of the
* current shows.

.control
set num_threads=1
save v(xcore.rsa) v(xcore.rsb) v(valid) v(phase) v(vdd) v(vbref) v(rdy)
run
let vsense = v(xcore.rsa) - v(xcore.rsb)

* ramp ends
let vdd_top = 0
meas tran vdd_top max v(vdd) from=6u to=10u
let vdd_end = 0.999*vdd_top
let t_up1 = -1
let t_up2 = -1
meas tran t_up1 when v(vdd)=vdd_end rise=1
meas tran t_up2 when v(vdd)=vdd_end rise=2
let vref_dc = 0
meas tran vref_dc avg v(vbref) from=9u to=10u

* slow ramp from cold
let final1 = 0
meas tran final1 avg vsense from=9u to=10u
let error1 = abs(vsense/final1 - 1)
let t_last1 = -1
meas tran t_last1 when error1=0.005 fall=last from=0 to=10u
let t_from1 = t_last1
if t_up1 gt t_last1
  let t_from1 = t_up1
end
let t_from1 = t_from1 + 2n
let emax1 = 1
meas tran emax1 max error1 from=$&t_from1 to=10u
let vdd_settle = -1
meas tran vdd_settle find v(vdd) at=$&t_last1

* fast ramp after the drop
let final2 = 0
meas tran final2 avg vsense from=16u to=17u
let error2 = abs(vsense/final2 - 1)
let t_last2 = -1
meas tran t_last2 when error2=0.005 fall=last from=12u to=17u
let t_from2 = t_last2
if t_up2 gt t_last2
  let t_from2 = t_up2
end
let t_from2 = t_from2 + 2n
let emax2 = 1
meas tran emax2 max error2 from=$&t_from2 to=17u

* RDY against the force current, from the start of each ramp
let v_half1 = 0.5*final1
let v_half2 = 0.5*final2
let t_half1 = -1
let t_half2 = -1
let t_rdy1 = -1
let t_rdy2 = -1
meas tran t_half1 when vsense=v_half1 rise=last from=0 to=10u
meas tran t_half2 when vsense=v_half2 rise=last from=12u to=17u
meas tran t_rdy1 when v(rdy)=0.6 rise=1 from=0 to=10u
meas tran t_rdy2 when v(rdy)=0.6 rise=1 from=12u to=17u

* logic
let valid_max = -1
let phase_max = -1
meas tran valid_max max v(valid) from=0 to=17u
meas tran phase_max max v(phase) from=0 to=17u
let t_phase = -1
meas tran t_phase when v(phase)=0.6 rise=1 from=17u to=20u

let ok = (t_up1 gt 0) and (t_up2 gt 12u) and (vref_dc gt 0.1)
let ok = ok and (t_last1 gt 0) and (t_last2 gt 12u) and (emax1 lt 0.005) and (emax2 lt 0.005)
let ok = ok and (abs(final1/vref_dc - 1) lt 0.02) and (abs(final2/vref_dc - 1) lt 0.02)
let ok = ok and (vdd_settle gt 0) and (valid_max ge 0) and (phase_max ge 0)
let ok = ok and (t_half1 gt 0) and (t_half2 gt 12u) and (t_rdy1 gt 0) and (t_rdy2 gt 12u)
if ok
  let t_slow_us = 0
  if t_last1 gt t_up1
    let t_slow_us = 1e6*(t_last1 - t_up1)
  end
  let t_fast_us = 0
  if t_last2 gt t_up2
    let t_fast_us = 1e6*(t_last2 - t_up2)
  end
  let t_us = t_slow_us
  if t_fast_us gt t_slow_us
    let t_us = t_fast_us
  end
  let early = 0
  if valid_max gt 0.6 or phase_max gt 0.6
    let early = 1
  end
  let missed = 0
  if t_phase lt 0
    let missed = 1
  end
  let vsense_mv = 1000*final1
  let rdy_slow_us = 1e6*t_rdy1
  let half_slow_us = 1e6*t_half1
  let rdy_fast_us = 1e6*(t_rdy2 - t_back_level)
  let half_fast_us = 1e6*(t_half2 - t_back_level)
  echo "t_us = $&t_us"
  echo "rdy_slow_us = $&rdy_slow_us"
  echo "half_slow_us = $&half_slow_us"
  echo "rdy_fast_us = $&rdy_fast_us"
  echo "half_fast_us = $&half_fast_us"
  echo "t_slow_us = $&t_slow_us"
  echo "t_fast_us = $&t_fast_us"
  echo "settle_vdd_v = $&vdd_settle"
  echo "vsense_mv = $&vsense_mv"
  echo "early_activity = $&early"
  echo "start_missed = $&missed"
else
  echo "start-up measure failed"
end
.endc

.end
