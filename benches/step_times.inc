* ==============================================================================
* step_times.inc            Reversal and VALID of one conversion
* ==============================================================================
* Reads the conversion numbered by the shell variable conv (1 unless set) in
* the last transient. Sets t_rev, t_valid, half and vth, and the shell
* variable ok, which is 0 when either edge is missing.

.control
if $?conv = 0
  set conv = 1
end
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
.endc
