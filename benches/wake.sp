Lofkel wake-up from EN to a settled force current
* ==============================================================================
* wake.sp                   EN step to the sensed reference within 0.5 %
* ==============================================================================

.param cell=0
.param half=128
.param start_level=0

.include benches/converter_core.inc
.include benches/converter_pins.inc
.include cells/ctrl_cosim.sp
.include sg13g2_stdcell.spice

* The logic answers 10 ns after a CLK edge, within the longest time step, so
* that d_cosim never has to cut a step back, which stopped runs with a time
* step too small.
.model ctrl_vvp d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_h128.vvp"]
xctrl vdd 0 clk en start addr0 addr1 addr2 rdy dout phase rst preset int swap rev b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ctrl_cosim

* cshunt puts 1 fF from every node to ground, a floor of wire load that
* draws no current. trtol stays at the 1 that XSPICE sets for the bridges,
* because runs with trtol 7 stopped with a NaN (doc/failures.md, entry 13).
.option method=gear reltol=1e-4 cshunt=1f
.tran 1n 10u 0 10n

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* The sensed Rref voltage is the force current as the converter sees it. Its
* final value is the mean of the last microsecond, and the wake time runs
* from EN to the last moment it lies outside 0.5 % of that value. The band
* must hold from then on, and the final value must lie within 2 % of VBREF,
* because Rref and Rset are alike, so that a source stuck at a wrong current
* fails. RDY (rdy_us) is printed beside the moment the sensed voltage last
* rises through half its final value (half_us), so that a ready flag ahead
* of the current shows. The last crossing is taken, because the sense
* switches closing at EN give a spike of about 2 ns.

.control
set num_threads=1
save v(en) v(xcore.rsa) v(xcore.rsb) v(rdy) v(vdd) v(vbref)
run
let vsense = v(xcore.rsa) - v(xcore.rsb)
let final = 0
meas tran final avg vsense from=9u to=10u
let vref_dc = 0
meas tran vref_dc avg v(vbref) from=9u to=10u
let t_en = -1
meas tran t_en when v(en)=0.6 rise=1
let error = abs(vsense/final - 1)
let t_last = -1
meas tran t_last when error=0.005 fall=last
let t_from = t_last + 2n
let emax = 1
meas tran emax max error from=$&t_from to=10u
let t_rdy = -1
meas tran t_rdy when v(rdy)=0.6 rise=1
let v_half = 0.5*final
let t_half = -1
meas tran t_half when vsense=v_half rise=last

let ok = (final gt 0.1) and (vref_dc gt 0.1) and (abs(final/vref_dc - 1) lt 0.02)
let ok = ok and (t_en gt 0) and (t_last gt t_en) and (emax lt 0.005) and (t_rdy gt t_en)
let ok = ok and (t_half gt t_en)
if ok
  let t_us = 1e6*(t_last - t_en)
  let rdy_us = 1e6*(t_rdy - t_en)
  let half_us = 1e6*(t_half - t_en)
  let vsense_mv = 1000*final
  echo "t_us = $&t_us"
  echo "rdy_us = $&rdy_us"
  echo "half_us = $&half_us"
  echo "vsense_mv = $&vsense_mv"
else
  echo "wake measure failed"
end
.endc

.end
