Lofkel supply current of the whole macro, logic as kit cells
* ==============================================================================
* iq.sp                     Supply current active and powered down
* ==============================================================================

.param cell=7
.param half=4
.param start_level=1

* EN falls after the conversion, and CLK keeps running
.param t_off=12u

.include benches/converter_core.inc
.include benches/converter_pins.inc

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The sequencer as kit cells from its HALF = 4 synthesis, with estimated wire
* loads, on the same VDD as the analog core. The current through vsup is
* therefore the whole macro's.

.include sg13g2_stdcell.spice
.include $ROOT/build/rtl/ctrl_cells.sp

xctrl vdd 0 clk en start addr0 addr1 addr2 rdy dout phase rst preset int swap rev b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ctrl_cells

.csparam vdd_level={vdd}
.csparam t_en_level={t_en}
.csparam t_off_level={t_off}

* The start-up kick of the bias block at about 0.25 us needed a 2 ns maximum
* step here until the slow input of its NOR was moved next to the output
* (doc/failures.md, entry 17). It now passes with 10 ns.
* cshunt puts 1 fF from every node to ground, a floor of wire load that
* draws no current (doc/failures.md, entry 13). KLU takes about 15 % off the
* time of an iteration.
.option method=gear reltol=1e-4 cshunt=1f klu
.tran 1n {t_off + 4.1u} 0 10n

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* converter_pins.inc holds EN high to the end, so its source gets a new PWL
* here that also lets EN fall at t_off.
*
* The supply resistor is set to 1 mohm for this run. With 0.5 ohm, Newton
* fails at the VDD node on clock edges once the kit cells share it (timestep
* too small at 3.6 to 10.9 us in runs of the logic alone), while with VDD on
* the source the same run completed. The current that vsup delivers is the
* same either way.

.control
set num_threads=1
let t_en_end = t_en_level + 2n
let t_off_end = t_off_level + 2n
alter @ven[pwl] = [ 0 0 $&t_en_level 0 $&t_en_end $&vdd_level $&t_off_level $&vdd_level $&t_off_end 0 ]
alter rsup = 1m
save i(vsup) v(vdd) v(en) v(phase) v(rst) v(preset) v(int) v(rev) v(valid) v(halfnum)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
run

* ------------------------------------------------------------------------------
* Step boundaries
* ------------------------------------------------------------------------------
* Every step output moves just after a falling CLK edge, in the middle of
* phase 1, so the boundaries of the steps are taken from RST, PRESET, INT,
* REV and VALID, and the cycle length from PHASE. Each measure starts from a
* value it cannot return, so a failed one is caught.

let vth = 0.5*vecmax(v(vdd))
let half = v(halfnum)[0]
set ok = 1

let t_phase1 = -1
let t_phase2 = -1
let t_reset = -1
let t_preset = -1
let t_forward = -1
let t_reverse = -1
let t_second = -1
let t_final = -1
let t_done = -1
let t_en_fall = -1
meas tran t_phase1 when v(phase)=vth rise=1
meas tran t_phase2 when v(phase)=vth rise=2
meas tran t_reset when v(rst)=vth rise=1
meas tran t_preset when v(preset)=vth rise=1
meas tran t_forward when v(int)=vth rise=1
meas tran t_reverse when v(rev)=vth rise=1
meas tran t_second when v(int)=vth rise=2
meas tran t_final when v(int)=vth fall=2
meas tran t_done when v(valid)=vth rise=1
meas tran t_en_fall when v(en)=vth fall=1

let t_cycle = t_phase2 - t_phase1
if t_phase1 < 0 or t_reset < t_phase1 or t_preset < t_reset or t_forward < t_preset
  set ok = 0
end
if t_reverse < t_forward or t_second < t_reverse or t_final < t_second or t_done < t_final
  set ok = 0
end
if t_en_fall < t_done
  set ok = 0
end
if t_cycle < 100n
  set ok = 0
  let t_cycle = 500n
end

* Step lengths in cycles against the sequence: select 2, reset 1, preset 1,
* forward HALF, reverse 2, second HALF, final 1.
let t_select = t_reset - 2*t_cycle
let n_phase = (t_select - t_phase1)/t_cycle + 0.25
let n_reset = (t_preset - t_reset)/t_cycle - 1
let n_preset = (t_forward - t_preset)/t_cycle - 1
let n_forward = (t_reverse - t_forward)/t_cycle - half
let n_reverse = (t_second - t_reverse)/t_cycle - 2
let n_second = (t_final - t_second)/t_cycle - half
let n_final = (t_done - t_final)/t_cycle - 1
let n_off = (t_en_fall - t_done)/t_cycle - 1
if abs(n_phase) > 0.05 or abs(n_reset) > 0.05 or abs(n_preset) > 0.05 or abs(n_forward) > 0.05
  set ok = 0
end
if abs(n_reverse) > 0.05 or abs(n_second) > 0.05 or abs(n_final) > 0.05 or n_off < 0.1
  set ok = 0
end
if $ok = 0
  echo "measurement failed: steps missing or out of sequence"
end

* ------------------------------------------------------------------------------
* Active current
* ------------------------------------------------------------------------------
* Each window spans whole cycles and starts 10 ns before a boundary, ahead of
* the falling CLK edge that moves the outputs, so the charge of that edge is
* counted in the step that it starts.

let isupply = -i(vsup)
let t_quiet = 10n
let w_select = t_select - t_quiet
let w_reset = t_reset - t_quiet
let w_preset = t_preset - t_quiet
let w_forward = t_forward - t_quiet
let w_reverse = t_reverse - t_quiet
let w_second = t_second - t_quiet
let w_final = t_final - t_quiet
let w_done = t_done - t_quiet
let w_end = t_done + t_cycle - t_quiet

let i_select = -1
let i_reset = -1
let i_preset = -1
let i_forward = -1
let i_reverse = -1
let i_second = -1
let i_final = -1
let i_done = -1
meas tran i_select avg isupply from=$&w_select to=$&w_reset
meas tran i_reset avg isupply from=$&w_reset to=$&w_preset
meas tran i_preset avg isupply from=$&w_preset to=$&w_forward
meas tran i_forward avg isupply from=$&w_forward to=$&w_reverse
meas tran i_reverse avg isupply from=$&w_reverse to=$&w_second
meas tran i_second avg isupply from=$&w_second to=$&w_final
meas tran i_final avg isupply from=$&w_final to=$&w_done
meas tran i_done avg isupply from=$&w_done to=$&w_end
if i_select <= 0 or i_reset <= 0 or i_preset <= 0 or i_forward <= 0 or i_reverse <= 0
  set ok = 0
end
if i_second <= 0 or i_final <= 0 or i_done <= 0
  set ok = 0
end

let i_active = i_select
if i_reset > i_active
  let i_active = i_reset
end
if i_preset > i_active
  let i_active = i_preset
end
if i_forward > i_active
  let i_active = i_forward
end
if i_reverse > i_active
  let i_active = i_reverse
end
if i_second > i_active
  let i_active = i_second
end
if i_final > i_active
  let i_active = i_final
end
if i_done > i_active
  let i_active = i_done
end

* ------------------------------------------------------------------------------
* Powered-down current
* ------------------------------------------------------------------------------
* Two windows of four CLK periods from 2 us after EN falls. They must agree
* within 10 % or 2 nA, or the macro has not settled.

let t_clock = t_cycle/2
let w_off1 = t_en_fall + 2u
let w_off2 = w_off1 + 4*t_clock
let w_off3 = w_off2 + 4*t_clock
let i_off1 = -1
let i_off2 = -1
meas tran i_off1 avg isupply from=$&w_off1 to=$&w_off2
meas tran i_off2 avg isupply from=$&w_off2 to=$&w_off3
if i_off1 <= 0 or i_off2 <= 0
  set ok = 0
  echo "measurement failed: powered-down current"
end
if abs(i_off1 - i_off2) > 0.1*i_off2 + 2n
  set ok = 0
  echo "measurement failed: powered-down current not settled"
end

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* Read half a cycle into the done step, to show that the cells converted.

let t_read = t_done + t_cycle/2
let code = 0
let weight = 1
let bit = 0
while bit < 8
  let level = -1
  meas tran level find v(code$&bit) at=$&t_read
  if level < 0
    set ok = 0
  end
  if level > vth
    let code = code + weight
  end
  let weight = 2*weight
  let bit = bit + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $ok = 1
  let active_ua = 1e6*i_active
  let select_ua = 1e6*i_select
  let reset_ua = 1e6*i_reset
  let preset_ua = 1e6*i_preset
  let forward_ua = 1e6*i_forward
  let reverse_ua = 1e6*i_reverse
  let second_ua = 1e6*i_second
  let final_ua = 1e6*i_final
  let done_ua = 1e6*i_done
  let off_na = 1e9*(i_off1 + i_off2)/2
  echo "active_ua = $&active_ua"
  echo "select_ua = $&select_ua"
  echo "reset_ua = $&reset_ua"
  echo "preset_ua = $&preset_ua"
  echo "forward_ua = $&forward_ua"
  echo "reverse_ua = $&reverse_ua"
  echo "second_ua = $&second_ua"
  echo "final_ua = $&final_ua"
  echo "done_ua = $&done_ua"
  echo "off_na = $&off_na"
  echo "code = $&code"
end
.endc

.end
