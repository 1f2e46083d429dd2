* ==============================================================================
* half_counts.inc           Ones of B in each half of one conversion
* ==============================================================================
* Follows step_times.inc. Sets count_forward and count_second, and clears
* the shell variable ok when either cannot be read.

.control
* B changes only in the middle of phase 1, so the time it spends high over
* whole cycles, over the cycle length, is the count.
let bnorm = v(b) gt vth
let count_forward = -1
let count_second = -1
let t_fstart = t_rev - (half + 0.5)*500n
meas tran count_forward integ bnorm from=$&t_fstart to=$&t_rev
meas tran count_second integ bnorm from=$&t_rev to=$&t_valid
if count_forward < 0 or count_second < 0
  set ok = 0
  echo "measurement failed: ones of each half"
  let count_forward = -500n
  let count_second = -500n
end
let count_forward = floor(count_forward/500n + 0.5)
let count_second = floor(count_second/500n + 0.5)
.endc
