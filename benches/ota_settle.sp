OTA settling in phase 2 at ss_cold
* ==============================================================================
* ota_settle.sp             Integrator settling in phase 2, ss_cold
* ==============================================================================

* ------------------------------------------------------------------------------
* Corner (ss_cold)
* ------------------------------------------------------------------------------
* A hand-run deck. Under signoff these lines come from the corner header and
* must be removed.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd   = 1.08
.param vbref = 0.21

.include cells/bias.sp
.include cells/integrator.sp
.include cells/comparator.sp
.include cells/ota.sp

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Phase 2 starts at tph2 and is held for 1 us. The charge on CI (VINT - VX)
* at tph2 + 125 ns is what the end of a 125 ns phase would keep, and its value
* at the end of the long phase is the settled one. VX - VCM over the same
* span is the OTA's own input error, without the slow recovery of VCM.
.param tph2   = 250n
.param tphase = 125n
.param tlong  = 1u
.param tedge  = 0.2n
.param cfg_b  = 0

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     1k
* Bench sink at the bias block's ss_cold output (1.26 uA at its operating
* point). To run with the bias block, replace ibias by the two lines below.
ibias  ib     0      1.26u
* xbias  vdd 0 en ib ibisrc bias
* xisrcin ibisrc ibisrc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Integrator control and sense nodes
* ------------------------------------------------------------------------------
* One reset phase 1 with ST sampled, then phase 2 with B static
vphase phase_s 0     pwl(0 0 {tph2} 0 {tph2+tedge} {vdd})
rphase phase_s phase 1k
vrst   rst_s  0      pwl(0 {vdd} {tph2} {vdd} {tph2+tedge} 0)
rrst   rst_s  rst    1k
vint   int_s  0      {vdd}
rint   int_s  int    1k
vpre   pre_s  0      0
rpre   pre_s  preset 1k
vswap  swap_s 0      0
rswap  swap_s swap   1k
vb     b_s    0      {cfg_b*vdd}
rb     b_s    b      1k

* Kelvin sense switches, 10 kohm each
vst    st_s   0      0.45
rsst   st_s   st     10k
vsb    sb_s   0      0.28
rssb   sb_s   sb     10k
vrsa   rsa_s  0      0.70
rsrsa  rsa_s  rsa    10k
vrsb   rsb_s  0      0.49
rsrsb  rsb_s  rsb    10k
vrsm   rsm_s  0      0.595
rsrsm  rsm_s  rsm    10k

* ------------------------------------------------------------------------------
* Integrator and OTA
* ------------------------------------------------------------------------------
xint   vdd 0 en phase rst preset int swap b st sb rsa rsb rsm vx vint vcm vcmc fire integrator
xota   vdd 0 en ib vcm vx vint ota

* Comparator on VINT against its own VCM tap, with the wire to it (estimate)
xcmp   vdd 0 fire vint vcmc dout comparator
cwcmp  vint   0      5f
cwdout dout   0      5f

* Device currents probe the OTA schematic, so this deck needs the schematic view.
.save v(vint) v(vx) v(vcm) @n.xota.xmp1.nsg13_lv_pmos[ids] @n.xota.xmp2.nsg13_lv_pmos[ids]
+ @n.xota.xmnc1.nsg13_lv_nmos[ids] @n.xota.xmnc2.nsg13_lv_nmos[ids]
+ @n.xota.xmp5.nsg13_lv_pmos[ids]

.control
set num_threads=1
set okall = 1

foreach bval 0 1
  alterparam cfg_b = $bval
  reset
  tran 0.1n 1.25u 0 1n

  let ip1 = abs(@n.xota.xmp1.nsg13_lv_pmos[ids])
  let ip2 = abs(@n.xota.xmp2.nsg13_lv_pmos[ids])
  let ic1 = abs(@n.xota.xmnc1.nsg13_lv_nmos[ids])
  let ic2 = abs(@n.xota.xmnc2.nsg13_lv_nmos[ids])
  let id5 = abs(@n.xota.xmp5.nsg13_lv_pmos[ids])

  * levels
  let vci = v(vint) - v(vx)
  let vin = v(vx) - v(vcm)
  let c0 = -1e30
  meas tran c0 find vci at=249n
  let c125 = -1e30
  meas tran c125 find vci at=375n
  let cend = -1e30
  meas tran cend find vci at=1.249u
  let e125 = -1e30
  meas tran e125 find vin at=375n
  let eend = -1e30
  meas tran eend find vin at=1.249u

  * quiescent currents before phase 2 and their lowest within it
  let ok = 1
  let hmin = 1e30
  foreach dev ip1 ip2 ic1 ic2 id5
    let iq = -1e30
    meas tran iq find $dev at=249n
    let imin = -1e30
    meas tran imin min $dev from=250n to=375n
    if iq < -1e29
      let ok = 0
    end
    if imin < -1e29
      let ok = 0
    end
    if ok = 1
      let h = 100*imin/iq
      if h < hmin
        let hmin = h
      end
    end
  end

  foreach m c0 c125 cend e125 eend
    if $m < -1e29
      let ok = 0
    end
  end

  if ok = 0
    set okall = 0
    echo "note: a measure failed for B = $bval"
  else
    let step   = cend - c0
    let err    = 100*(cend - c125)/step
    let stepmv = 1000*step
    let inuv   = 1e6*(e125 - eend)
    echo "note: B = $bval step $&stepmv mV, error at 125 ns $&err %, input error $&inuv uV, current headroom $&hmin %"
    if $bval = 0
      set err0  = $&err
      set step0 = $&stepmv
      set in0   = $&inuv
      set head0 = $&hmin
    else
      set err1  = $&err
      set step1 = $&stepmv
      set in1   = $&inuv
      set head1 = $&hmin
    end
  end
  destroy all
end

if $okall = 1
  echo "settle_b0_pct = $err0"
  echo "settle_b1_pct = $err1"
  echo "step_b0_mv = $step0"
  echo "step_b1_mv = $step1"
  echo "input_err_b0_uv = $in0"
  echo "input_err_b1_uv = $in1"
  echo "headroom_b0_pct = $head0"
  echo "headroom_b1_pct = $head1"
end
.endc

.end
