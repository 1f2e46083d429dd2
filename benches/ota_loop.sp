OTA loop gain with the integrator load
* ==============================================================================
* ota_loop.sp               OTA loop gain and phase margin, integrator load
* ==============================================================================

.include cells/bias.sp
.include cells/integrator.sp
.include cells/comparator.sp
.include cells/ota.sp

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Configuration
* ------------------------------------------------------------------------------
* cfg_phase, cfg_rst and cfg_int are the static control levels (0 or 1), and
* vofs moves VINT away from VCM. The control section steps all four.
.param cfg_phase = 1
.param cfg_rst   = 0
.param cfg_int   = 1
.param vofs      = 0

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd    vdd    0      {vdd}
* OTA on its own source to measure its current
vdda   vdda   0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     1k

* Bias block. For a bench-only bias, replace xbias and xisrcin by
* "ibota ib 0 2u" (a 2 uA sink from the OTA's IB pin).
xbias  vdd 0 en ib ibisrc bias
* stand-in for the force source's input diode on IBISRC
xisrcin ibisrc ibisrc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Integrator control and sense nodes
* ------------------------------------------------------------------------------
vphase phase_s 0     {cfg_phase*vdd}
rphase phase_s phase 1k
vrst   rst_s  0      {cfg_rst*vdd}
rrst   rst_s  rst    1k
vint   int_s  0      {cfg_int*vdd}
rint   int_s  int    1k
vpre   pre_s  0      0
rpre   pre_s  preset 1k
vswap  swap_s 0      0
rswap  swap_s swap   1k
vb     b_s    0      0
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
* Loop
* ------------------------------------------------------------------------------
xint   vdd 0 en phase rst preset int swap b st sb rsa rsb rsm vx vint vcm vcmc fire integrator
xota   vdda 0 en ib vcm vx out ota

* Comparator on VINT against its own VCM tap, with the wire to it (estimate)
xcmp   vdd 0 fire vint vcmc dout comparator
cwcmp  vint   0      5f
cwdout dout   0      5f

* Break between OTA OUT and VINT, voltage and current injection (Tian)
vinj   vint   out    dc 0 ac 1
iinj   0      vint   dc 0 ac 0

* DC path for the operating point only. An inductor rather than a resistor,
* because summing-node leakage (about 1 nA at ff_hot) would shift VINT across a
* resistor large enough to leave the crossover alone. vofs sets VINT - VX.
ldc    vint   vdcm   1e9
vdcofs vdcm   vx     {vofs}

.control
set num_threads=1

* configurations: phase 1, phase 2 (integrating), reset
set cfgname = ( phi1 phi2 reset )
set phlist  = ( 0 1 0 )
set rstlist = ( 0 0 1 )
set intlist = ( 1 1 0 )

set okall    = 1
set pm_phi1  = 1000
set pm_phi2  = 1000
set pm_reset = 1000
set ugf2     = 0
set a02      = 0
set gbw2     = 0
set beta2    = 0
set a0min    = 1000

* OTA supply current in phase 2
op
let iota = -1e6*i(vdda)
set iota = $&iota
destroy all

foreach icfg 1 2 3
  foreach ofs -0.15 0 0.15
    * reset ties VX to VINT, so only the level at VCM exists there
    set dorun = 1
    if $icfg = 3
      if $ofs <> 0
        set dorun = 0
      end
    end
    if $dorun = 1
      alterparam cfg_phase = $phlist[$icfg]
      alterparam cfg_rst   = $rstlist[$icfg]
      alterparam cfg_int   = $intlist[$icfg]
      alterparam vofs      = $ofs
      reset

      * run 1, voltage injection
      ac dec 20 1 1g
      set plotv = $curplot
      let vout1 = v(out)
      let vint1 = v(vint)
      let adm   = db(v(out)/(v(vcm)-v(vx)))
      let betam = mag(v(vx)/v(vint))
      let a0m   = -1e30
      meas ac a0m find adm at=1
      let a1m   = -1e30
      meas ac a1m find adm at=1e6
      let bm    = -1e30
      meas ac bm find betam at=1e6

      * run 2, current injection
      alter @vinj[acmag] = 0
      alter @iinj[acmag] = 1
      ac dec 20 1 1g
      let tv   = -{$plotv}.vout1/{$plotv}.vint1
      let i2   = vinj#branch
      let ti   = i2/(1-i2)
      let t    = (tv*ti-1)/(tv+ti+2)
      let tmag = mag(t)
      let tph  = 180/pi*cph(t)
      let ugf  = -1
      meas ac ugf when tmag=1 fall=1
      let phu  = -1e30
      if ugf > 0
        meas ac phu find tph at=$&ugf
      end

      * every measure must have succeeded
      let ok  = 1
      let a0c = {$plotv}.a0m
      let a1c = {$plotv}.a1m
      let bc  = {$plotv}.bm
      if a0c < -1e29
        let ok = 0
      end
      if a1c < -1e29
        let ok = 0
      end
      if bc < -1e29
        let ok = 0
      end
      if ugf < 0
        let ok = 0
      end
      if phu < -1e29
        let ok = 0
      end

      if ok = 0
        set okall = 0
        echo "note: a measure failed in $cfgname[$icfg] at vofs = $ofs"
      else
        let pm  = 180 + phu
        let a0v = a0c
        let bv  = bc
        let gbw = 1e6*10^(a1c/20)
        let ugm = ugf/1e6
        let gbm = gbw/1e6
        echo "note: $cfgname[$icfg] vofs $ofs pm $&pm deg, ugf $&ugm MHz, a0 $&a0v dB, gbw $&gbm MHz, beta $&bv"
        set pmv = $&pm
        set a0v = $&a0v
        if $a0v < $a0min
          set a0min = $a0v
        end
        if $icfg = 1
          if $pmv < $pm_phi1
            set pm_phi1 = $pmv
          end
        end
        if $icfg = 2
          if $pmv < $pm_phi2
            set pm_phi2 = $pmv
          end
          if $ofs = 0
            set ugf2  = $&ugm
            set a02   = $a0v
            set gbw2  = $&gbm
            set beta2 = $&bv
          end
        end
        if $icfg = 3
          if $pmv < $pm_reset
            set pm_reset = $pmv
          end
        end
      end
      destroy all
    end
  end
end

* figures, only when every run measured
if $iota <= 0
  set okall = 0
end

if $okall = 1
  set pmin = $pm_phi1
  if $pm_phi2 < $pmin
    set pmin = $pm_phi2
  end
  if $pm_reset < $pmin
    set pmin = $pm_reset
  end
  echo "pm_deg = $pmin"
  echo "pm_phi1_deg = $pm_phi1"
  echo "pm_phi2_deg = $pm_phi2"
  echo "pm_reset_deg = $pm_reset"
  echo "ugf_mhz = $ugf2"
  echo "gbw_mhz = $gbw2"
  echo "beta_phi2 = $beta2"
  echo "a0_db = $a02"
  echo "a0_min_db = $a0min"
  echo "ota_current_ua = $iota"
end
.endc

.end
