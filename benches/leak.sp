Lofkel leakage of the held cells into the force and sense lines
* ==============================================================================
* leak.sp                   Held-cell leakage into FT, FB, ST and SB
* ==============================================================================

.include cells/kelvin_matrix.sp

* Every cell is held at VMID (no SEL high), so all 16 force switches, all 16
* sense switches and the eight hold switches see conversion levels.

xkm vdd 0 en fa fb rsa rsb rsm st sb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ kelvin_matrix

* Integrator sampling load on the sense lines
crsa rsa 0 60f
crsb rsb 0 60f
crsm rsm 0 60f

* ------------------------------------------------------------------------------
* Supply and inputs
* ------------------------------------------------------------------------------

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
ven  en_s 0 {vdd}
ren  en_s en 1k
vsel sel_s 0 0
rsel0 sel_s sel0 1k
rsel1 sel_s sel1 1k
rsel2 sel_s sel2 1k
rsel3 sel_s sel3 1k
rsel4 sel_s sel4 1k
rsel5 sel_s sel5 1k
rsel6 sel_s sel6 1k
rsel7 sel_s sel7 1k

* ------------------------------------------------------------------------------
* Line levels
* ------------------------------------------------------------------------------
* The levels of a conversion of cell 7: VBREF/Rset times the resistance
* between each line and VRET = 1.125 VBREF, with 0.075 Rset for a force
* switch. FT is internal and reached only through Rref, which carries
* nothing but leakage here, so FA is held at the level FT has in operation.
* No held cell touches FA, so FA's own level does not bear on the figure.
* The reverse run turns the chain round.

.param rev=0
.param vret={1.125*vbref}
.param vbot={vret + 0.075*vbref}
.param vfwd_sb={vbot + 0.075*vbref}
.param vfwd_st={vfwd_sb + 0.9*vbref}
.param vfwd_ft={vfwd_st + 0.075*vbref}
.param vrev_ft={vbot + vbref}
.param vrev_st={vrev_ft + 0.075*vbref}
.param vrev_sb={vrev_st + 0.9*vbref}
.param vrev_fb={vrev_sb + 0.075*vbref}
.param vfa={rev ? vrev_ft : vfwd_ft}
.param vfb={rev ? vrev_fb : vbot}
.param vst={rev ? vrev_st : vfwd_st}
.param vsb={rev ? vrev_sb : vfwd_sb}

* Held lines, each through a 100 ohm sense resistor of its own
vfa fa_s 0 {vfa}
rfa fa_s fa 100
vfb fb_s 0 {vfb}
rfb fb_s fb 100
vst st_s 0 {vst}
rst st_s st 100
vsb sb_s 0 {vsb}
rsb sb_s sb 100

.option method=gear reltol=1e-4
.tran 1n 4u 0 20n

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Currents are read from the holding sources in the last microsecond, after
* VMID and the held nodes have settled. The FA source carries what the held
* cells leak into FT, and also the gate current of the Rref sense switches,
* which are on; the figure is therefore a little above the held cells' own.

.control
set num_threads=1
save i(vfa) i(vfb) i(vst) i(vsb)

* Results are kept in shell variables, because each run makes a new plot.
set ok = 1
set forward = none
set reverse = none
let polarity = 0
while polarity < 2
  alterparam rev=$&polarity
  reset
  run
  let i_fa = -1
  let i_fb = -1
  let i_st = -1
  let i_sb = -1
  let ifa = abs(i(vfa))
  let ifb = abs(i(vfb))
  let ist = abs(i(vst))
  let isb = abs(i(vsb))
  meas tran i_fa avg ifa from=3u to=4u
  meas tran i_fb avg ifb from=3u to=4u
  meas tran i_st avg ist from=3u to=4u
  meas tran i_sb avg isb from=3u to=4u
  if i_fa < 0 or i_fb < 0 or i_st < 0 or i_sb < 0
    set ok = 0
  end
  let total = 1e9*(i_fa + i_fb + i_st + i_sb)
  if polarity = 0
    set forward = "$&total"
  else
    set reverse = "$&total"
  end
  let polarity = polarity + 1
end
let forward_na = $forward
let reverse_na = $reverse
let total_na = forward_na
if reverse_na > forward_na
  let total_na = reverse_na
end
if $ok = 1
  echo "forward_na = $&forward_na"
  echo "reverse_na = $&reverse_na"
  echo "total_na = $&total_na"
end
.endc

.end
