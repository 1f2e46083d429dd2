Force-source wake from EN and settling at REV edges
* ==============================================================================
* isrc_wake.sp              Force-source wake and reversal transient
* ==============================================================================

.include cells/bias.sp
.include cells/isrc.sp
.include cells/kelvin_matrix.sp

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

VDD     VDD    0      {vdd}
VEN     ENS    0      pwl(0 0 0.5u 0 0.501u {vdd})
REN     ENS    EN     1k
VREV    REVS   0      pwl(0 0 4.5u 0 4.501u {vdd} 8.5u {vdd} 8.501u 0)
RREV    REVS   REV    1k

VBREF   VBS    0      {vbref}
RBREF   VBS    VBREF  1k
CBREF   VBREF  0      1p

* bias cell, its OTA output loaded by a PMOS diode as in the OTA
XBIAS   VDD    0      EN     IBOTA  IB     bias
XOTAD   IBOTA  IBOTA  VDD    VDD    sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Force source and chain
* ------------------------------------------------------------------------------

XDUT    VDD    0      EN     VBREF  IB     REV    FAI    FBI    SET    SET    RDY    isrc

* force current probes
VIFA    FAI    FA     0
VIFB    FBI    FB     0

* Kelvin matrix with cell 7 selected
XMAT    VDD    0      EN     FA     FB     RSA    RSB    RSM    ST     SB
+       SEL0   SEL0   SEL0   SEL0   SEL0   SEL0   SEL0   SEL7   kelvin_matrix
VSEL0   SEL0   0      0
VSEL7   SEL7S  0      {vdd}
RSEL7   SEL7S  SEL7   1k

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* EN rises at 0.5 us, REV rises at 4.5 us and falls at 8.5 us. Each time runs
* to the last entry into a 0.5 % band around the settled current of its half.

.control
set num_threads=1
option method=gear reltol=1e-4
save i(VIFA) i(VIFB) v(SET)
tran 2n 12u 0 5n

* settled current of each half, its last 0.5 us
let ifwd  = 0
let irev  = 0
let iend  = 0
let vset  = 0
meas tran ifwd avg i(VIFA) from=4.0u to=4.5u
meas tran irev avg i(VIFB) from=8.0u to=8.5u
meas tran iend avg i(VIFA) from=11.5u to=12u
meas tran vset avg v(SET)  from=4.0u to=4.5u

* wake from EN, then the two REV edges
let twake = -1
let trise = -1
let tfall = -1
let efwd  = abs(i(VIFA)/ifwd - 1)
let erev  = abs(i(VIFB)/irev - 1)
let eend  = abs(i(VIFA)/iend - 1)
meas tran twake when efwd=0.005 fall=last from=0.5u to=4.5u
meas tran trise when erev=0.005 fall=last from=4.5u to=8.5u
meas tran tfall when eend=0.005 fall=last from=8.5u to=12u

* largest excursion of the Rset voltage after REV rises
let vsetmax = -1
let vsetmin = -1
meas tran vsetmax max v(SET) from=4.5u to=8.5u
meas tran vsetmin min v(SET) from=4.5u to=8.5u

let ok = (ifwd gt 1u) and (irev gt 1u) and (iend gt 1u) and (vset gt 0.1)
let ok = ok and (twake gt 0.5u) and (trise gt 4.5u) and (tfall gt 8.5u) and (vsetmin gt 0)
if ok
  let ifwd_ua   = ifwd*1e6
  let irev_ua   = irev*1e6
  let t_wake_us = (twake - 0.5u)*1e6
  let t_rev_us  = (trise - 4.5u)*1e6
  let t_fwd_us  = (tfall - 8.5u)*1e6
  let dset_mv   = max(abs(vsetmax - vset), abs(vsetmin - vset))*1e3
  echo "ifwd_ua = $&ifwd_ua"
  echo "irev_ua = $&irev_ua"
  echo "t_wake_us = $&t_wake_us"
  echo "t_rev_us = $&t_rev_us"
  echo "t_fwd_us = $&t_fwd_us"
  echo "dset_mv = $&dset_mv"
else
  echo "wake measure failed"
end
.endc

.end
