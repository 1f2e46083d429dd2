* ==============================================================================
* ota.sp                    Two-stage Miller OTA for the integrator
* ==============================================================================

.subckt ota VDD VSS EN IB INP INN OUT

* ------------------------------------------------------------------------------
* EN buffer
* ------------------------------------------------------------------------------
* minimum inverters, static loads only
xmpe1  enb    EN     VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmne1  enb    EN     VSS    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
xmpe2  enbuf  enb    VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmne2  enbuf  enb    VSS    VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* diode for the 2 uA from the bias block, the PMOS mirror unit
xmpb   IB     IB     VDD    VDD  sg13_lv_pmos w=2u     l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
* tail, five units (10 uA)
xmpt   tail   IB     VDD    VDD  sg13_lv_pmos w=10u    l=1u     ng=5  as=2.2p    ad=2.2p    ps=14.2u   pd=14.2u
* one unit each into the NMOS reference and the cascode gate diode
xmpn   nb     IB     VDD    VDD  sg13_lv_pmos w=2u     l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xmpc   vcn    IB     VDD    VDD  sg13_lv_pmos w=2u     l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
* NMOS mirror unit (2 uA), L = 4 um for low output conductance in the copies
xmnb   nb     nb     VSS    VSS  sg13_lv_nmos w=4u     l=4u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
* narrow and long, so its Vgs exceeds the cascode Vgs by about 0.2 V, the
* drain voltage left to the sinks
xmnc   vcn    vcn    VSS    VSS  sg13_lv_nmos w=0.5u   l=4u     ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

* ------------------------------------------------------------------------------
* First stage, folded cascode
* ------------------------------------------------------------------------------
* Input pair in its own well on the tail, so VCM (0.31 V in the ota_loop
* operating point at ss_cold) leaves the tail in saturation at 1.08 V. The
* 3 um2 gate keeps the summing-node load near an estimated 20 fF. Each
* device has 74.5 uS at 4.7 uA in the ota_loop operating point at tt.
xmp1   f1     INN    tail   tail sg13_lv_pmos w=6u     l=0.5u   ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u
xmp2   f2     INP    tail   tail sg13_lv_pmos w=6u     l=0.5u   ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u
* sinks, four units (8 uA), which leave each cascode branch 2.8 uA in the
* ota_loop operating point at tt
xmns1  f1     nb     VSS    VSS  sg13_lv_nmos w=16u    l=4u     ng=4  as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u
xmns2  f2     nb     VSS    VSS  sg13_lv_nmos w=16u    l=4u     ng=4  as=4.24p   ad=3.04p   ps=26.12u  pd=17.52u
* cascodes in weak inversion, L = 2 um for output resistance
xmnc1  d1     vcn    f1     VSS  sg13_lv_nmos w=4u     l=2u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
xmnc2  out1   vcn    f2     VSS  sg13_lv_nmos w=4u     l=2u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
* mirror load, L = 2 um for gain with the mirror pole estimated near 25 MHz
xmpl1  d1     d1     VDD    VDD  sg13_lv_pmos w=8u     l=2u     ng=2  as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u
xmpl2  out1   d1     VDD    VDD  sg13_lv_pmos w=8u     l=2u     ng=2  as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* driver, short for a small load on out1, 0.20 mS at 19.0 uA in the
* ota_loop operating point at tt
xmp5   OUT    out1   VDD    VDD  sg13_lv_pmos w=8u     l=0.5u   ng=2  as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u
* sink, W/L of eight units (19.0 uA in the ota_loop operating point at tt,
* the long channel has the lower threshold), L = 8 um to hold the gain at
* VCM - 0.15 V
xmn6   OUT    nb     VSS    VSS  sg13_lv_nmos w=64u    l=8u     ng=16 as=13.36p  ad=12.16p  ps=78.68u  pd=70.08u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Cc (0.44 pF) sets GBW near gm1/Cc. ota_loop measures 23.9 MHz at tt, 18.0 MHz
* at ss_cold and 31.3 MHz at ff_hot.
xcc    nz     OUT    cap_cmim w=17u l=17u
* Rz (14 kohm) is about 2.5/gm5, so the zero lies in the left half plane,
* near 40 MHz by hand, and makes up for the second pole.
xrz    out1   nz     VSS    rppd w=0.5u l=27u b=0

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates. OUT also carries the bottom plate of Cc.
cwinp  INP    VSS    2f
cwinn  INN    VSS    2f
cwout1 out1   VSS    3f
cwout  OUT    VSS    12f
cwnb   nb     VSS    5f

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* EN low parks the PMOS gates at VDD, the NMOS gates and OUT at VSS, and the
* tail (the pair's well) at VSS, so the pair cannot conduct from a live input.
xmpof1 IB     enbuf  VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmpof2 d1     enbuf  VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmpof3 out1   enbuf  VDD    VDD  sg13_lv_pmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmnof1 nb     enb    VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmnof2 vcn    enb    VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmnof3 OUT    enb    VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
xmnof4 tail   enb    VSS    VSS  sg13_lv_nmos w=0.5u   l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u

.ends ota
