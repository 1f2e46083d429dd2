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

* ------------------------------------------------------------------------------
* Operating point from a settled transient
* ------------------------------------------------------------------------------
* Newton, gmin and source stepping find no operating point at fs, 1.32 V and
* -40 C, nor for some configurations at ss_cold, and the bias block and the
* comparator latch each have more than one. Each configuration therefore
* settles in a transient first, and its final voltage on every node seeds
* the operating point through .nodeset, so that Newton starts at the
* solution. A seed on fewer nodes still failed at ss_cold. nsnodes in the
* control section lists the same nodes in the same order, and a node that a
* cell no longer has stops the run. The node between Cc and Rz is left
* unseeded, so that an OTA without Rz runs too.
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0
.param ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0 ns15=0 ns16=0
.param ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0
.param ns25=0 ns26=0 ns27=0 ns28=0 ns29=0 ns30=0 ns31=0 ns32=0
.param ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0
.param ns41=0 ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0
.param ns49=0 ns50=0 ns51=0 ns52=0 ns53=0 ns54=0 ns55=0 ns56=0
.param ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0
.param ns65=0 ns66=0 ns67=0 ns68=0 ns69=0 ns70=0 ns71=0 ns72=0
.param ns73=0 ns74=0 ns75=0 ns76=0 ns77=0 ns78=0 ns79=0 ns80=0
.param ns81=0 ns82=0 ns83=0 ns84=0 ns85=0 ns86=0 ns87=0 ns88=0
.param ns89=0 ns90=0 ns91=0 ns92=0 ns93=0 ns94=0 ns95=0 ns96=0
.param ns97=0 ns98=0 ns99=0 ns100=0 ns101=0 ns102=0 ns103=0 ns104=0
.param ns105=0 ns106=0 ns107=0 ns108=0 ns109=0 ns110=0 ns111=0 ns112=0
.param ns113=0 ns114=0 ns115=0 ns116=0 ns117=0 ns118=0 ns119=0 ns120=0
.param ns121=0 ns122=0 ns123=0 ns124=0 ns125=0 ns126=0
.nodeset v(en)={ns1} v(xbias.enb)={ns2} v(xbias.ngate)={ns3}
.nodeset v(xbias.pgate)={ns4} v(xbias.nsrc)={ns5} v(xbias.sense)={ns6}
.nodeset v(xbias.kickp)={ns7} v(xbias.kick)={ns8} v(xbias.kickb)={ns9}
.nodeset v(xbias.kickb2)={ns10} v(ib)={ns11} v(ibisrc)={ns12}
.nodeset v(phase)={ns13} v(rst)={ns14} v(int)={ns15}
.nodeset v(preset)={ns16} v(swap)={ns17} v(b)={ns18}
.nodeset v(st)={ns19} v(sb)={ns20} v(rsa)={ns21}
.nodeset v(rsb)={ns22} v(rsm)={ns23} v(xint.phn)={ns24}
.nodeset v(xint.enb)={ns25} v(xint.intn)={ns26} v(xint.intb)={ns27}
.nodeset v(xint.pren)={ns28} v(xint.prb)={ns29} v(xint.rstn)={ns30}
.nodeset v(xint.swn)={ns31} v(xint.swb)={ns32} v(xint.bdn)={ns33}
.nodeset v(xint.xnor1.n1)={ns34} v(xint.p1eb)={ns35} v(xint.p1e)={ns36}
.nodeset v(xint.xdl1a.n1)={ns37} v(xint.p1)={ns38} v(xint.xnor2.n1)={ns39}
.nodeset v(xint.p2e)={ns40} v(xint.xdl2a.n1)={ns41} v(xint.p2)={ns42}
.nodeset v(xint.xfire.n1)={ns43} v(fire)={ns44} v(xint.stenn)={ns45}
.nodeset v(xint.xest.n1)={ns46} v(xint.sten)={ns47} v(xint.xesb.n1)={ns48}
.nodeset v(xint.sbenn)={ns49} v(xint.xesb.n2)={ns50} v(xint.xesb.n3)={ns51}
.nodeset v(xint.sben)={ns52} v(xint.bpr)={ns53} v(xint.xebp.n1)={ns54}
.nodeset v(xint.nbp)={ns55} v(xint.xersb.n1)={ns56} v(xint.rsbenn)={ns57}
.nodeset v(xint.xersb.n2)={ns58} v(xint.xersb.n3)={ns59} v(xint.rsben)={ns60}
.nodeset v(xint.rsmenn)={ns61} v(xint.xersm.n1)={ns62} v(xint.rsmen)={ns63}
.nodeset v(xint.rsaenn)={ns64} v(xint.xersa.n1)={ns65} v(xint.rsaen)={ns66}
.nodeset v(xint.ipr)={ns67} v(xint.xeip.n1)={ns68} v(xint.topxn)={ns69}
.nodeset v(xint.xetx.n1)={ns70} v(xint.topx)={ns71} v(xint.xerst.n1)={ns72}
.nodeset v(xint.rsten)={ns73} v(xint.xeswa.n1)={ns74} v(xint.swa)={ns75}
.nodeset v(xint.swcd)={ns76} v(xint.xeswc.n1)={ns77} v(xint.swc)={ns78}
.nodeset v(xint.swad)={ns79} v(xint.xdswa.n1)={ns80} v(xint.xdswc.n1)={ns81}
.nodeset v(xint.topa)={ns82} v(xint.bota)={ns83} v(xint.topb)={ns84}
.nodeset v(xint.botb)={ns85} v(xint.ci1)={ns86} v(xint.ci2)={ns87}
.nodeset v(xint.inbus)={ns88} v(xint.refbus)={ns89} v(vcm)={ns90}
.nodeset v(vx)={ns91} v(vint)={ns92} v(xint.vctop)={ns93}
.nodeset v(xint.vc1)={ns94} v(xint.vc2)={ns95} v(xint.vc3)={ns96}
.nodeset v(xint.vc4)={ns97} v(xint.vc6)={ns98} v(xint.vcctop)={ns99}
.nodeset v(xint.vcc1)={ns100} v(xint.vcc2)={ns101} v(xint.vcc3)={ns102}
.nodeset v(xint.vcc4)={ns103} v(vcmc)={ns104} v(xint.vcc6)={ns105}
.nodeset v(xota.enb)={ns106} v(xota.enbuf)={ns107} v(xota.tail)={ns108}
.nodeset v(xota.nb)={ns109} v(xota.vcn)={ns110} v(xota.f1)={ns111}
.nodeset v(xota.f2)={ns112} v(xota.d1)={ns113} v(xota.out1)={ns114}
.nodeset v(out)={ns115} v(xcmp.firen)={ns116} v(xcmp.tail)={ns117}
.nodeset v(xcmp.dn)={ns118} v(xcmp.dp)={ns119} v(xcmp.outn)={ns120}
.nodeset v(xcmp.outp)={ns121} v(xcmp.q)={ns122} v(xcmp.qb)={ns123}
.nodeset v(xcmp.dbuf)={ns124} v(dout)={ns125} v(vdcm)={ns126}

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
set iota     = 0

set nsnodes = ( en xbias.enb xbias.ngate xbias.pgate xbias.nsrc )
set nsnodes = ( $nsnodes xbias.sense xbias.kickp xbias.kick xbias.kickb xbias.kickb2 )
set nsnodes = ( $nsnodes ib ibisrc phase rst int )
set nsnodes = ( $nsnodes preset swap b st sb )
set nsnodes = ( $nsnodes rsa rsb rsm xint.phn xint.enb )
set nsnodes = ( $nsnodes xint.intn xint.intb xint.pren xint.prb xint.rstn )
set nsnodes = ( $nsnodes xint.swn xint.swb xint.bdn xint.xnor1.n1 xint.p1eb )
set nsnodes = ( $nsnodes xint.p1e xint.xdl1a.n1 xint.p1 xint.xnor2.n1 xint.p2e )
set nsnodes = ( $nsnodes xint.xdl2a.n1 xint.p2 xint.xfire.n1 fire xint.stenn )
set nsnodes = ( $nsnodes xint.xest.n1 xint.sten xint.xesb.n1 xint.sbenn xint.xesb.n2 )
set nsnodes = ( $nsnodes xint.xesb.n3 xint.sben xint.bpr xint.xebp.n1 xint.nbp )
set nsnodes = ( $nsnodes xint.xersb.n1 xint.rsbenn xint.xersb.n2 xint.xersb.n3 xint.rsben )
set nsnodes = ( $nsnodes xint.rsmenn xint.xersm.n1 xint.rsmen xint.rsaenn xint.xersa.n1 )
set nsnodes = ( $nsnodes xint.rsaen xint.ipr xint.xeip.n1 xint.topxn xint.xetx.n1 )
set nsnodes = ( $nsnodes xint.topx xint.xerst.n1 xint.rsten xint.xeswa.n1 xint.swa )
set nsnodes = ( $nsnodes xint.swcd xint.xeswc.n1 xint.swc xint.swad xint.xdswa.n1 )
set nsnodes = ( $nsnodes xint.xdswc.n1 xint.topa xint.bota xint.topb xint.botb )
set nsnodes = ( $nsnodes xint.ci1 xint.ci2 xint.inbus xint.refbus vcm )
set nsnodes = ( $nsnodes vx vint xint.vctop xint.vc1 xint.vc2 )
set nsnodes = ( $nsnodes xint.vc3 xint.vc4 xint.vc6 xint.vcctop xint.vcc1 )
set nsnodes = ( $nsnodes xint.vcc2 xint.vcc3 xint.vcc4 vcmc xint.vcc6 )
set nsnodes = ( $nsnodes xota.enb xota.enbuf xota.tail xota.nb xota.vcn )
set nsnodes = ( $nsnodes xota.f1 xota.f2 xota.d1 xota.out1 out )
set nsnodes = ( $nsnodes xcmp.firen xcmp.tail xcmp.dn xcmp.dp xcmp.outn )
set nsnodes = ( $nsnodes xcmp.outp xcmp.q xcmp.qb xcmp.dbuf dout )
set nsnodes = ( $nsnodes vdcm )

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

      set opok  = 0
      set operr = unknown

      * settling transient
      * The supplies step at zero with every node at 0 V, and ldc is made
      * short, because at 1e9 H it would leave the DC loop open for the run.
      alter ldc = 1n
      tran 2n 1.5u uic
      let last = length(time) - 1
      let inode = 0
      foreach node $nsnodes
        let inode = inode + 1
        let vlast = v($node)[last]
        alterparam ns$&inode = $&vlast
      end
      let vlast = v(vint)[last]
      set tvint = $&vlast
      let vlast = v(vcm)[last]
      set tvcm = $&vlast
      let vlast = v(xota.out1)[last]
      set tout1 = $&vlast
      let vlast = v(ib)[last]
      set tib = $&vlast
      destroy all
      reset

      * operating point
      * It must hold the transient's state with the OTA input at VCM, or no
      * figure is printed.
      op
      let operr = abs(v(vx) - v(vcm)) + abs(v(vint) - $tvint) + abs(v(vcm) - $tvcm)
      let operr = operr + abs(v(xota.out1) - $tout1) + abs(v(ib) - $tib)
      let opflag = operr lt 5e-3
      set opok  = $&opflag
      set operr = $&operr
      if $icfg = 2
        if $ofs = 0
          let iota_ua = -1e6*i(vdda)
          set iota = $&iota_ua
        end
      end
      destroy all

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
      let ok  = $opok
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
        echo "note: a measure failed in $cfgname[$icfg] at vofs = $ofs, operating point error $operr V"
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
