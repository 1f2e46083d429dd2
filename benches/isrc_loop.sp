Force-source loop gain at the SETF/SETS break, forward and reverse
* ==============================================================================
* isrc_loop.sp              Force-source loop gain and current accuracy
* ==============================================================================
* Middlebrook's double injection at the SETF/SETS break gives the return
* ratio T = (Tv*Ti - 1)/(Tv + Ti + 2), which keeps the loading of the op-amp
* input on Rset.

.include cells/bias.sp
.include cells/isrc.sp
.include cells/kelvin_matrix.sp

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

VDD     VDD    0      {vdd}
VEN     ENS    0      {vdd}
REN     ENS    EN     1k
VREV    REVS   0      0
RREV    REVS   REV    1k

VBREF   VBS    0      {vbref}
RBREF   VBS    VBREF  1k
CBREF   VBREF  0      1p

* bias cell, its OTA output loaded by a PMOS diode as in the OTA
XBIAS   VDD    0      EN     IBOTA  IB     bias
XOTAD   IBOTA  IBOTA  VDD    VDD    sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------

VINJ    SETS   SETF   dc 0 ac 0
IINJ    0      SETF   dc 0 ac 0

XDUT    VDD    0      EN     VBREF  IB     REV    FAI    FBI    SETF   SETS   RDY    isrc

* force current probes
VIFA    FAI    FA     0
VIFB    FBI    FB     0

* ------------------------------------------------------------------------------
* Force chain load
* ------------------------------------------------------------------------------

* Kelvin matrix with cell 7 selected, the largest chain voltage
XMAT    VDD    0      EN     FA     FB     RSA    RSB    RSM    ST     SB
+       SEL0   SEL0   SEL0   SEL0   SEL0   SEL0   SEL0   SEL7   kelvin_matrix
VSEL0   SEL0   0      0
VSEL7   SEL7S  0      {vdd}
RSEL7   SEL7S  SEL7   1k

* ------------------------------------------------------------------------------
* Ideal current
* ------------------------------------------------------------------------------
* A copy of Rset held at VBREF draws VBREF/Rset of this corner, against which
* the force current is judged.

VRSET   RSC0   0      {vbref}
XTAPC   RSUBC  0      ptap1 R=20
XRSC1   RSC0   RSC1   RSUBC  rppd w=2u l=19.02u b=0
XRSC2   RSC1   RSC2   RSUBC  rppd w=2u l=19.02u b=0
XRSC3   RSC2   RSC3   RSUBC  rppd w=2u l=19.02u b=0
XRSC4   RSC3   RSC4   RSUBC  rppd w=2u l=19.02u b=0
XRSC5   RSC4   RSC5   RSUBC  rppd w=2u l=19.02u b=0
XRSC6   RSC5   RSC6   RSUBC  rppd w=2u l=19.02u b=0
XRSC7   RSC6   RSC7   RSUBC  rppd w=2u l=19.02u b=0
XRSC8   RSC7   0      RSUBC  rppd w=2u l=19.02u b=0

.control
set num_threads=1

* operating points, forward then reverse
op
let vdd_v  = v(vdd)
let iset   = -vrset#branch
let ifwd   = i(vifa)
let mout_f = v(xdut.mout)
let vret_f = v(xdut.vret)
set vdd_level = "$&vdd_v"
set iset_a    = "$&iset"
set ifwd_a    = "$&ifwd"
set mout_fwd  = "$&mout_f"
set vret_fwd  = "$&vret_f"
alter VREV dc = $vdd_level
op
let irev   = i(vifb)
let mout_r = v(xdut.mout)
let vret_r = v(xdut.vret)
set irev_a    = "$&irev"
set mout_rev  = "$&mout_r"
set vret_rev  = "$&vret_r"

* return ratio, forward (0, REV low) then reverse (1, REV high)
foreach direction 0 1
  if $direction eq 0
    alter VREV dc = 0
  else
    alter VREV dc = $vdd_level
  end
  alter @VINJ[acmag] = 1
  alter @IINJ[acmag] = 0
  ac dec 40 1k 1g
  set vplot = $curplot
  alter @VINJ[acmag] = 0
  alter @IINJ[acmag] = 1
  ac dec 40 1k 1g

  let tv    = -{$vplot}.v(setf)/{$vplot}.v(sets)
  let iy    = -i(VINJ)
  let ti    = (1 - iy)/iy
  let t     = (tv*ti - 1)/(tv + ti + 2)
  let tdb   = db(t)
  let tph   = 180/pi*cph(t)
  let a0    = tdb[0]
  let ph0   = tph[0]

  let fu    = -1
  let phu   = 999
  let tpeak = 999
  meas ac fu when tdb=0 fall=1
  let fbeyond = 2*fu
  meas ac phu find tph at=fu
  meas ac tpeak max tdb from=$&fbeyond to=1e9

  * a clean single crossing with negative feedback at low frequency
  let ok = (fu gt 0) and (phu lt 900) and (tpeak lt 0) and (a0 gt 20) and (abs(ph0) lt 30)
  let pm    = 180 + phu
  let fu_mhz = fu/1e6
  set ok_{$direction} = "$&ok"
  set pm_{$direction} = "$&pm"
  set ugf_{$direction} = "$&fu_mhz"
  set a0_{$direction} = "$&a0"
end

* current error and headroom, worst of the two directions
let iset_ua  = 1e6*$iset_a
let ifwd_ua  = 1e6*$ifwd_a
let irev_ua  = 1e6*$irev_a
let err_fwd  = 100*(ifwd_ua/iset_ua - 1)
let err_rev  = 100*(irev_ua/iset_ua - 1)
let err_pct  = err_fwd
if abs(err_rev) gt abs(err_fwd)
  let err_pct = err_rev
end
let mout_max = $mout_fwd
if $mout_rev gt $mout_fwd
  let mout_max = $mout_rev
end
let vret_min = $vret_fwd
if $vret_rev lt $vret_fwd
  let vret_min = $vret_rev
end
let headroom = $vdd_level - mout_max
let dc_ok = (iset_ua gt 1) and (ifwd_ua gt 1) and (irev_ua gt 1)

* figures
if (dc_ok gt 0.5) and ($ok_0 gt 0.5) and ($ok_1 gt 0.5)
  echo "iforce_ua = $&ifwd_ua"
  echo "iforce_rev_ua = $&irev_ua"
  echo "iset_ua = $&iset_ua"
  echo "iforce_err_pct = $&err_pct"
  echo "mout_v = $&mout_max"
  echo "headroom_v = $&headroom"
  echo "vret_v = $&vret_min"
  if $pm_1 lt $pm_0
    echo "pm_deg = $pm_1"
    echo "ugf_mhz = $ugf_1"
  else
    echo "pm_deg = $pm_0"
    echo "ugf_mhz = $ugf_0"
  end
  echo "pm_fwd_deg = $pm_0"
  echo "pm_rev_deg = $pm_1"
  echo "ugf_fwd_mhz = $ugf_0"
  echo "ugf_rev_mhz = $ugf_1"
  echo "loop_gain_db = $a0_0"
else
  echo "force source check failed (dc $&dc_ok, forward $ok_0, reverse $ok_1)"
end
.endc

.end
