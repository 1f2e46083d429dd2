* ==============================================================================
* conversion.inc            Measurement of one conversion, for the decks
* ==============================================================================
* Reads the conversion numbered by the shell variable conv (1 unless set) in
* the last transient and writes the values that code_residue.py uses to the
* file named by the shell variable result. Sets the shell variables ok, code
* and ideal. Every measure starts from a value it cannot return, so a
* failed one is caught.

.control

* Step times
if $?conv = 0
  set conv = 1
end
let cell = v(cellnum)[0]
let half = v(halfnum)[0]
let vth = 0.5*vecmax(v(vdd))
set ok = 1
let t_rev = -1
let t_valid = -1
meas tran t_rev when v(rev)=vth rise=$conv
meas tran t_valid when v(valid)=vth rise=$conv
if t_rev < 0 or t_valid < t_rev
  set ok = 0
  echo "measurement failed: no reversal or no VALID"
  let t_rev = 100n
  let t_valid = 200n
end

* Windows from the fifth cycle of each half to its last
let t_f1 = t_rev - (half - 4)*500n
let t_f2 = t_rev - 100n
let t_s1 = t_rev + 3u
let t_s2 = t_valid - 1.5u

* Code
let t_read = t_valid + 100n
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

* True ratio
* Each resistor's resistance is its own voltage over its own current, the
* current taken from the kit model of its first unit, averaged in each half.
set cn = "$&cell"
let iref = @n.xcore.xkm.xrref_u1.nr1[v]/@n.xcore.xkm.xrref_u1.nr1[r_dc]
let vrefr = v(xcore.fa) - v(xcore.xkm.ft)
let vcellr = v(xcore.xkm.c{$cn}t) - v(xcore.xkm.c{$cn}b)
let icell = @n.xcore.xkm.xr{$cn}_u1.nr1[v]/@n.xcore.xkm.xr{$cn}_u1.nr1[r_dc]
let m_vref_f = 0
let m_iref_f = 0
let m_vcell_f = 0
let m_icell_f = 0
let m_vref_s = 0
let m_iref_s = 0
let m_vcell_s = 0
let m_icell_s = 0
meas tran m_vref_f avg vrefr from=$&t_f1 to=$&t_f2
meas tran m_iref_f avg iref from=$&t_f1 to=$&t_f2
meas tran m_vcell_f avg vcellr from=$&t_f1 to=$&t_f2
meas tran m_icell_f avg icell from=$&t_f1 to=$&t_f2
meas tran m_vref_s avg vrefr from=$&t_s1 to=$&t_s2
meas tran m_iref_s avg iref from=$&t_s1 to=$&t_s2
meas tran m_vcell_s avg vcellr from=$&t_s1 to=$&t_s2
meas tran m_icell_s avg icell from=$&t_s1 to=$&t_s2
if m_iref_f = 0 or m_icell_f = 0 or m_iref_s = 0 or m_icell_s = 0
  set ok = 0
  echo "measurement failed: resistor currents"
  let m_iref_f = 1
  let m_icell_f = 1
  let m_iref_s = 1
  let m_icell_s = 1
end
let rcell = 0.5*abs(m_vcell_f/m_icell_f + m_vcell_s/m_icell_s)
let rref = 0.5*abs(m_vref_f/m_iref_f + m_vref_s/m_iref_s)
let ideal = 256*rcell/rref

* Sensed reference in the second half, where CA carries it
let vsense = v(xcore.rsa) - v(xcore.rsb)
let m_vsense = 0
meas tran m_vsense avg vsense from=$&t_s1 to=$&t_s2
let vref = abs(m_vsense)

* States at the end of each half, before REV and VALID move the switches
let t_half = t_rev - 20n
let t_final = t_valid - 20n
let vint_half = -1
let vcm_half = -1
let vint_final = -1
let vcm_final = -1
let dout_level = -1
meas tran vint_half find v(xcore.vint) at=$&t_half
meas tran vcm_half find v(xcore.vcm) at=$&t_half
meas tran vint_final find v(xcore.vint) at=$&t_final
meas tran vcm_final find v(xcore.vcm) at=$&t_final
meas tran dout_level find v(dout) at=$&t_final
if vint_half < 0 or vcm_half < 0 or vint_final < 0 or vcm_final < 0 or dout_level < 0
  set ok = 0
end
let dout_final = 0
if dout_level > vth
  let dout_final = 1
end

* Reference steps applied in each half
* B changes only in the middle of phase 1, so the time it spends high over
* whole cycles, over the cycle length, is the count.
let bnorm = v(b) gt vth
let count_forward = -1
let count_second = -1
let t_fstart = t_rev - (half + 0.5)*500n
meas tran count_forward integ bnorm from=$&t_fstart to=$&t_rev
meas tran count_second integ bnorm from=$&t_rev to=$&t_valid
let count_forward = floor(count_forward/500n + 0.5)
let count_second = floor(count_second/500n + 0.5)

* CI over CA from the drawn sizes, at the corner's capacitance per area
let carea = v(careanum)[0]
let ci_over_ca = (8.16*8.16*carea + 4*8.16*40e-18)/(5.77*5.77*carea + 4*5.77*40e-18)

* Output swing
let vstate = v(xcore.vint) - v(xcore.vcm)
let swing_max = -1
let swing_min = 1
meas tran swing_max max vstate from=$&t_f1 to=$&t_s2
meas tran swing_min min vstate from=$&t_f1 to=$&t_s2

* Results
echo "half $&half" > $result
echo "code $&code" >> $result
echo "dout_final $&dout_final" >> $result
echo "vint_final $&vint_final" >> $result
echo "vcm_final $&vcm_final" >> $result
echo "vint_half $&vint_half" >> $result
echo "vcm_half $&vcm_half" >> $result
echo "vref $&vref" >> $result
echo "ci_over_ca $&ci_over_ca" >> $result
echo "rcell $&rcell" >> $result
echo "rref $&rref" >> $result
echo "count_forward $&count_forward" >> $result
echo "count_second $&count_second" >> $result
if $ok = 0
  echo "measurement failed" >> $result
end
set code = "$&code"
set ideal = "$&ideal"
set swing_max = "$&swing_max"
set swing_min = "$&swing_min"
.endc
