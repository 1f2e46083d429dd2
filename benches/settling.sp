Lofkel settling of the sampled Kelvin voltages and mirror headroom
* ==============================================================================
* settling.sp               Sampled against settled Kelvin voltages, cell 7
* ==============================================================================

.param cell=7
.param half=32

.param start_level=1

.include benches/converter_core.inc
.include benches/converter_pins.inc
.include cells/ctrl_cosim.sp
.include sg13g2_stdcell.spice

.model ctrl_vvp d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_h32.vvp"]
xctrl vdd 0 clk en start addr0 addr1 addr2 rdy dout phase rst preset int swap rev b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ctrl_cosim

* cshunt puts 1 fF from every node to ground, a floor of wire load that
* draws no current (doc/failures.md, entry 13). KLU takes about 15 % off the
* time of an iteration.
.option method=gear reltol=1e-4 cshunt=1f klu
.tran 1n {3.5u + (2*half + 8)*500n} 0 10n

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* A capacitor holds what its bus carries when its top plate opens, as the
* early phase falls, a few gate delays before the bottom plate. The buses are
* read 1 ns before the early phase passes 95 % of VDD: up to 0.2 ns before
* that crossing each bus follows its tap within a few microvolts, and in the
* last 0.2 ns the falling top-plate gate couples about -0.3 mV into it through
* the capacitor, which is charge injection that the reversal cancels (offset
* rows), not settling. The chain settles with time constants of tens of ns,
* so reading 1 ns early overstates what is left by a few per cent (hand run
* of this deck at ss_cold, doc/failures.md, entry 21). The cell sample of a
* cycle is the input bus at the end of phase 1 less the input bus at the end
* of phase 2, and the reference sample, in cycles that take a reference step,
* is the reference bus at the end of phase 2 less the reference bus at the
* end of phase 1. Each is set against the voltage of its resistor, read at
* the resistor's contacts and averaged over the half. The first four cycles
* of each half are left out. Each half's error is the code error that its
* sampled ratio makes against the settled one. A code is formed over both
* halves of 128 cycles each, so the code error that the sampled voltages
* make, the figure, is the mean of the two; both halves are printed too. The
* mirror headroom is VDD less the highest mirror output in each half.

.control
set num_threads=1
save v(vdd) v(halfnum) v(rev) v(valid) v(b) v(xcore.xint.p1e) v(xcore.xint.p2e)
+ v(xcore.xint.inbus) v(xcore.xint.refbus) v(xcore.xint.rsaen) v(xcore.xisrc.mout)
+ v(xcore.fa) v(xcore.xkm.ft) v(xcore.xkm.c7t) v(xcore.xkm.c7b)
run
.endc

.include benches/step_times.inc

.control
let vcell = v(xcore.xkm.c7t) - v(xcore.xkm.c7b)
let vref = v(xcore.fa) - v(xcore.xkm.ft)
let headroom = v(vdd) - v(xcore.xisrc.mout)

* Windows of each half, from its fifth cycle to its last
let w_start = vector(2)
let w_stop = vector(2)
let w_start[0] = t_rev - (half - 4)*500n
let w_stop[0] = t_rev - 50n
let w_start[1] = t_rev + 3u
let w_stop[1] = t_valid - 600n

let v_open = 0.95*vecmax(v(vdd))
let errs = vector(2)
let rms = vector(2)
let side = 0
while side < 2
  let t_a = w_start[side]
  let t_b = w_stop[side]

  * settled voltages and headroom
  let m_cell = 0
  let m_ref = 0
  let m_room = -1
  meas tran m_cell avg vcell from=$&t_a to=$&t_b
  meas tran m_ref avg vref from=$&t_a to=$&t_b
  meas tran m_room min headroom from=$&t_a to=$&t_b
  if m_cell = 0 or m_ref = 0 or m_room < 0
    set ok = 0
    let m_ref = 1
  end

  * samples, cycle by cycle from the phase-1 edges in the window
  let cell_sum = 0
  let ref_sum = 0
  let cells = 0
  let refs = 0
  let k = 1
  let t_p1 = 0
  while t_p1 < t_b
    let t_p1 = -1
    meas tran t_p1 when v(xcore.xint.p1e)=$&v_open fall=$&k
    if t_p1 < 0
      let t_p1 = t_b
    end
    if t_p1 > t_a and t_p1 < t_b
      let t_p2 = -1
      meas tran t_p2 when v(xcore.xint.p2e)=$&v_open fall=1 from=$&t_p1
      let t_ref = t_p2 - 10n
      let t_r1 = t_p1 - 1n
      let t_r2 = t_p2 - 1n
      let in1 = -10
      let in2 = -10
      let rf1 = -10
      let rf2 = -10
      let ref_on = -10
      meas tran in1 find v(xcore.xint.inbus) at=$&t_r1
      meas tran in2 find v(xcore.xint.inbus) at=$&t_r2
      meas tran rf1 find v(xcore.xint.refbus) at=$&t_r1
      meas tran rf2 find v(xcore.xint.refbus) at=$&t_r2
      meas tran ref_on find v(xcore.xint.rsaen) at=$&t_ref
      if t_p2 < t_p1 or in1 = -10 or in2 = -10 or rf1 = -10 or rf2 = -10 or ref_on = -10
        set ok = 0
      end
      let cell_sum = cell_sum + in1 - in2
      let cells = cells + 1
      if ref_on > vth
        let ref_sum = ref_sum + rf2 - rf1
        let refs = refs + 1
      end
    end
    let k = k + 1
  end
  if cells < half - 8 or refs < 2
    set ok = 0
    let cells = 1
    let refs = 1
  end

  * The reference sample carries the opposite sign to the cell sample in
  * both halves, so the sampled ratio is taken in magnitude.
  let ratio_sampled = abs((cell_sum/cells)/(ref_sum/refs))
  let ratio_settled = abs(m_cell/m_ref)
  let error = 256*(ratio_sampled - ratio_settled)
  let errs[side] = error
  let rms[side] = m_room
  let side = side + 1
end

if $ok = 1
  let error_lsb = 0.5*(errs[0] + errs[1])
  let headroom_v = rms[0]
  if rms[1] < rms[0]
    let headroom_v = rms[1]
  end
  let forward_lsb = errs[0]
  let reverse_lsb = errs[1]
  let headroom_fwd_v = rms[0]
  let headroom_rev_v = rms[1]
  echo "forward_lsb = $&forward_lsb"
  echo "reverse_lsb = $&reverse_lsb"
  echo "error_lsb = $&error_lsb"
  echo "headroom_fwd_v = $&headroom_fwd_v"
  echo "headroom_rev_v = $&headroom_rev_v"
  echo "headroom_v = $&headroom_v"
else
  echo "settling measure failed"
end
.endc

.end
