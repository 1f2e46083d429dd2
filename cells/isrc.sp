* ==============================================================================
* isrc.sp                   Force-current source with H-bridge
* ==============================================================================

.subckt isrc VDD VSS EN VBREF IB REV FA FB SETF SETS RDY

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------

XMEN1N   ENB    EN     VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum, drives gates only
XMEN1P   ENB    EN     VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N for a mid-rail trip
XMEN2N   ENP    ENB    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMEN2P   ENP    ENB    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N
XMRV1N   REVB   REV    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMRV1P   REVB   REV    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N
XMRV2N   REVP   REVB   VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMRV2P   REVP   REVB   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N

* bridge decode, each NAND drives one feed switch and the opposite return
XMNAN1   GAP    ENP    NAA    VSS    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ stacked pair at twice minimum
XMNAN2   NAA    REVB   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ stacked pair at twice minimum
XMNAP1   GAP    ENP    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ parallel pair, minimum
XMNAP2   GAP    REVB   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ parallel pair, minimum
XMNBN1   GBP    ENP    NAB    VSS    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ stacked pair at twice minimum
XMNBN2   NAB    REVP   VSS    VSS    sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ stacked pair at twice minimum
XMNBP1   GBP    ENP    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ parallel pair, minimum
XMNBP2   GBP    REVP   VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ parallel pair, minimum
XMGAN    GAN    GBP    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMGAP    GAN    GBP    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N
XMGBN    GBN    GAP    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMGBP    GBN    GAP    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XMPB     IB     IB     VDD    VDD    sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ 1 uA diode, long for matching
XMPT     TAIL   IB     VDD    VDD    sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                 $ tail 0.75 IB, below the fold sinks
XMPN     NB     IB     VDD    VDD    sg13_lv_pmos w=0.75u l=2u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u              $ 0.375 IB into the NB diode
XMPC     NCAS   IB     VDD    VDD    sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ 0.25 IB into the NCAS stack
XMNB     NB     NB     VSS    VSS    sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ NB diode, half the fold sink
XMNC2    NCAS   NCAS   YN     VSS    sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ fold cascode replica, near M5 density
XMNC1    YN     YN     VSS    VSS    sg13_lv_nmos w=0.5u l=2.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ diode holds the fold nodes at 0.26 to 0.35 V

* The PMOS cascode bias follows the force current, not IB, because IB
* spreads by 2.8x over the corners and would move the mirror Vsd with it.
XMSR     NR     PG     VDD    VDD    sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ 1/40 of MA by width, about 1/32 of its current
XMNR     NR     NR     VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ replica diode
XMNP     PCAS   NR     VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ 1:1 replica current into the PCAS stack
XMPC2    PCAS   PCAS   YP     YP     sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ MAC replica at the same density
XMPC1    YP     PCAS   YS     VDD    sg13_lv_pmos w=0.5u l=4.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ triode, sets MA and MB Vsd to 0.15 to 0.25 V
XMPCS    YS     ENB    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ opens the stack while PCAS is grounded
XCPC     PCAS   VDD    cap_cmim w=8u l=8u                                                                              $ 0.1 pF holds PCAS against MAC and MBC coupling

* ------------------------------------------------------------------------------
* Op-amp
* ------------------------------------------------------------------------------

XM1      F1     SETS   TAIL   TAIL   sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ W/L 1 lifts TAIL clear of the fold nodes at ff_hot
XM2      F2     VBREF  TAIL   TAIL   sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ matched to M1
XM3      F1     NB     VSS    VSS    sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ about 1.4x tail, no cascode starves
XM4      F2     NB     VSS    VSS    sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ matched to M3
XM5      D1     NCAS   F1     VSS    sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ fold cascode
XM6      PG     NCAS   F2     VSS    sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ fold cascode
XM7      D1     D1     VDD    VDD    sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ low Vdsat, PG is only 0.29 V below VDD at ff_hot
XM8      PG     D1     VDD    VDD    sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u                   $ matched to M7
XCC      PG     VDD    cap_cmim w=18u l=18u                                                                            $ 0.5 pF dominant pole, phase margin above 70 deg

* ------------------------------------------------------------------------------
* Mirror and Rset
* ------------------------------------------------------------------------------

XMA      XA     PG     VDD    VDD    sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                 $ W/L 40, Vdsat near 0.1 V for the 0.30 V headroom
XMB      XB     PG     VDD    VDD    sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u                 $ 1:1 with MA
XMAC     SETF   PCAS   XA     XA     sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                $ W/L 40, own well for no body effect
XMBC     MOUT   PCAS   XB     XB     sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u                $ 1:1 with MAC

* Rset, eight 2.5 kohm units as Rref
XTAPS    RSUBS  VSS    ptap1 R=20
XRSD1    RSUBS  RSUBS  RSUBS  rppd w=2u l=19.02u b=0
XRS1     SETF   RS1    RSUBS  rppd w=2u l=19.02u b=0
XRS2     RS1    RS2    RSUBS  rppd w=2u l=19.02u b=0
XRS3     RS2    RS3    RSUBS  rppd w=2u l=19.02u b=0
XRS4     RS3    RS4    RSUBS  rppd w=2u l=19.02u b=0
XRS5     RS4    RS5    RSUBS  rppd w=2u l=19.02u b=0
XRS6     RS5    RS6    RSUBS  rppd w=2u l=19.02u b=0
XRS7     RS6    RS7    RSUBS  rppd w=2u l=19.02u b=0
XRS8     RS7    VSS    RSUBS  rppd w=2u l=19.02u b=0
XRSD2    RSUBS  RSUBS  RSUBS  rppd w=2u l=19.02u b=0

* ------------------------------------------------------------------------------
* H-bridge and return
* ------------------------------------------------------------------------------

XMSA     FA     GAP    MOUT   MOUT   sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u              $ about 1 kohm at ss_cold, own well on MOUT
XMSB     FB     GBP    MOUT   MOUT   sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u              $ matched to MSA
XMRA     FA     GAN    VRET   VSS    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ about 1.2 kohm, minimum L leaks least
XMRB     FB     GBN    VRET   VSS    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ matched to MRA

* Rret, nine units, so VRET = 1.125*VBREF
* 0.214 V at ff_hot keeps the low lines 0.2 V above VSS, and at ss_cold the
* mirror output sits 26 mV lower than with ten units, which the reverse
* FB switch needs.
XTAPR    RSUBR  VSS    ptap1 R=20
XRRD1    RSUBR  RSUBR  RSUBR  rppd w=2u l=19.02u b=0
XRR1     VRET   RR1    RSUBR  rppd w=2u l=19.02u b=0
XRR2     RR1    RR2    RSUBR  rppd w=2u l=19.02u b=0
XRR3     RR2    RR3    RSUBR  rppd w=2u l=19.02u b=0
XRR4     RR3    RR4    RSUBR  rppd w=2u l=19.02u b=0
XRR5     RR4    RR5    RSUBR  rppd w=2u l=19.02u b=0
XRR6     RR5    RR6    RSUBR  rppd w=2u l=19.02u b=0
XRR7     RR6    RR7    RSUBR  rppd w=2u l=19.02u b=0
XRR8     RR7    RR8    RSUBR  rppd w=2u l=19.02u b=0
XRR9     RR8    VSS    RSUBR  rppd w=2u l=19.02u b=0
XRRD2    RSUBR  RSUBR  RSUBR  rppd w=2u l=19.02u b=0
XCRET    VRET   VSS    cap_cmim w=36.5u l=36.5u                                                                        $ 2 pF

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* SU rises while the replica current is below the MSP level and lets MKL
* pull PG down. Once the mirror runs, MSN holds SU near VSS.
XMSP     SU     IB     VDD    VDD    sg13_lv_pmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u              $ trips at 8 to 33 % of the replica current
XMSN     SU     NR     VSS    VSS    sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ replica current copy
XMK      PG     SU     KS     VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum L leaks least into PG
XMKL     KS     NB     VSS    VSS    sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                  $ kick of about ten NB currents

* ------------------------------------------------------------------------------
* Ready
* ------------------------------------------------------------------------------
* RDY rises once the replica current, a copy of the force current, outgrows a
* fixed share of IB, which is at about half the force current at tt. DET is
* held at VDD while EN is low, so a source that never starts leaves RDY low.
XMRDN    DET    NR     VSS    VSS    sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ twice the replica diode
XMRDP    DET    IB     VDD    VDD    sg13_lv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u               $ 0.3 IB
XMRDE    DET    ENP    VDD    VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMRI1N   RD1    DET    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMRI1P   RD1    DET    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N
XMRI2N   RD2    RD1    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMRI2P   RD2    RD1    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N
XMRI3N   RDY    RD2    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMRI3P   RDY    RD2    VDD    VDD    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ twice N

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

XMDIB    IB     ENP    VDD    VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMDPG    PG     ENP    VDD    VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMDD1    D1     ENP    VDD    VDD    sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMDPC    PCAS   ENB    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum, PCAS low so wake starts with cascodes on
XMDNB    NB     ENB    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMDNC    NCAS   ENB    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMDSU    SU     ENB    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum
XMDNR    NR     ENB    VSS    VSS    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ minimum

* ------------------------------------------------------------------------------
* Wire capacitance
* ------------------------------------------------------------------------------
* Estimated loads of the routed lines, not extracted

CWPG     PG     VDD    10f
CWMO     MOUT   VSS    10f
CWSF     SETF   VSS    5f
CWSS     SETS   VSS    5f
CWFA     FA     VSS    10f
CWFB     FB     VSS    10f
CWVR     VRET   VSS    10f

.ends isrc
