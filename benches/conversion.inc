* ==============================================================================
* conversion.inc            Measurement of one conversion, for the decks
* ==============================================================================
* Reads the conversion numbered by the shell variable conv (1 unless set) in
* the last transient and writes the values that code_residue.py uses to the
* file named by the shell variable result. Sets the shell variables ok, code
* and ideal. Every measure starts from a value it cannot return, so a
* failed one is caught.

.include benches/step_times.inc
.include benches/half_counts.inc

.control

let cell = v(cellnum)[0]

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
* The two resistors are in series, so their ratio is that of their own
* voltages, read at their contacts and averaged over each half. What leaks
* into FT between them is not counted: about 5 nA at ff_hot (0.05 % of the
* force current) in an operating point of the matrix alone with cell 7
* selected. Their currents are not read, because the devices of the
* extracted matrix carry no names of the schematic.
set cn = "$&cell"
let vrefr = v(xcore.fa) - v(xcore.xkm.ft)
let vcellr = v(xcore.xkm.c{$cn}t) - v(xcore.xkm.c{$cn}b)
let m_vref_f = 0
let m_vcell_f = 0
let m_vref_s = 0
let m_vcell_s = 0
meas tran m_vref_f avg vrefr from=$&t_f1 to=$&t_f2
meas tran m_vcell_f avg vcellr from=$&t_f1 to=$&t_f2
meas tran m_vref_s avg vrefr from=$&t_s1 to=$&t_s2
meas tran m_vcell_s avg vcellr from=$&t_s1 to=$&t_s2
if m_vref_f = 0 or m_vref_s = 0 or m_vcell_f = 0 or m_vcell_s = 0
  set ok = 0
  echo "measurement failed: resistor voltages"
  let m_vref_f = 1
  let m_vref_s = 1
end
let ratio = 0.5*(m_vcell_f/m_vref_f + m_vcell_s/m_vref_s)
let ideal = 256*ratio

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
meas tran vint_half find v(xcore.vint) at=$&t_half
meas tran vcm_half find v(xcore.vcm) at=$&t_half
meas tran vint_final find v(xcore.vint) at=$&t_final
meas tran vcm_final find v(xcore.vcm) at=$&t_final
if vint_half < 0 or vcm_half < 0 or vint_final < 0 or vcm_final < 0
  set ok = 0
end

* Final decision
* The code is the ones of B in both halves plus the final decision, which
* adds one when the state is below VCM. DOUT is not read for it, because
* DOUT 20 ns before VALID once disagreed with the decision that the logic
* had taken, with the state 31 mV below VCM.
let final = code - count_forward - count_second
let dout_final = 1 - final
if final < 0 or final > 1
  set ok = 0
  echo "measurement failed: the code is not the ones of B plus one decision"
end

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
echo "ratio $&ratio" >> $result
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
