* ==============================================================================
* integrator.sp             Switched-capacitor integrator and clock generator
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* Local gates of the integrator logic, minimum length unless a delay needs more.
* In every stack the input that moves with PHASE sits next to the output and
* the steadier one next to the rail. The other way round, the internal node of
* the stack floats beyond the rail at each PHASE edge, which made ngspice stop
* with a NaN.

.subckt integ_inv VDD VSS A Y
xmp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends integ_inv

.subckt integ_nand2 VDD VSS A B Y
xmpa Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmpb Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmna Y A n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnb n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integ_nand2

.subckt integ_nor2 VDD VSS A B Y
xmpa n1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpb Y B n1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmna Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnb Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends integ_nor2

* Y = !((A & B) | (C & D))
.subckt integ_aoi22 VDD VSS A B C D Y
xmpa n1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpb n1 B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpc Y C n1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpd Y D n1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmna Y A n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnb n2 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnc Y C n3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnd n3 D VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integ_aoi22

* Falling-edge delay, about 3 ns at tt: a long PMOS starves 40 fF. Only the
* falling edges set a break before make, so the rising edge passes at gate
* speed.
.subckt integ_delay VDD VSS A Y
xmp1 n1 A  VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn1 n1 A  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc1  n1 VSS cap_cmim w=5.2u l=5.2u
xmp2 Y  n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 Y  n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends integ_delay

* Two-inverter delay of the clock generator, about 50 ps at tt. The second
* stage is doubled for a fan-out of six gates.
.subckt integ_buf VDD VSS A Y
xmp1 n1 A  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1 n1 A  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 Y  n1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn2 Y  n1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integ_buf

* Transmission gate, L = 0.5 um so that it conducts at mid-level at ss_cold
.subckt integ_tg VDD VSS A B ON OFF
xmn A ON  B VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp A OFF B VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends integ_tg

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

.subckt integrator VDD VSS EN PHASE RST PRESET INT SWAP B ST SB RSA RSB RSM
+ VX VINT VCM VCMC FIRE

* Input buffers
xbph1  VDD VSS PHASE  phn    integ_inv
xben1  VDD VSS EN     enb    integ_inv
xbint1 VDD VSS INT    intn   integ_inv
xbint2 VDD VSS intn   intb   integ_inv
xbpr1  VDD VSS PRESET pren   integ_inv
xbpr2  VDD VSS pren   prb    integ_inv
xbrs1  VDD VSS RST    rstn   integ_inv
xbsw1  VDD VSS SWAP   swn    integ_inv
xbsw2  VDD VSS swn    swb    integ_inv
xbb1   VDD VSS B      bdn    integ_inv

* ------------------------------------------------------------------------------
* Clock generator
* ------------------------------------------------------------------------------
* Each side starts only after the other's late phase has fallen. The early
* phase, the NOR's own output, drives the top plates; the late phase follows
* two gates later and drives the bottom plates through their enables, so the
* top plates open four gates before the bottom plates. The bottom plates of
* the two sides are three gates apart at either edge. The closest interval
* is at the falling edge of PHASE: the summing-node switches of phase 2 open
* one NOR delay before the VCM switches of phase 1 close, because the late
* phase 2 that frees the NOR of phase 1 passes as many gates as the enable
* of those switches. Both of those switches join a top plate to a node that
* the OTA holds within millivolts of VCM, so even an overlap there would move
* little charge. PHASE drives the NOR of phase 1 directly.
* A simulator takes about eight time steps for each gate that switches in
* turn after a PHASE edge, and these edges make most of the time points of a
* conversion, so the generator has no gate that no interval needs. With two
* more inverter pairs in the feedback, a buffer pair on each early phase and
* a second input inverter, the first 9 us of a conversion took 18 % more
* Newton iterations (doc/failures.md, entry 28). Delays of 3 ns each gave
* three bursts an edge and cost a quarter of the time points of a conversion.

xnor1  VDD VSS p2     PHASE  p1e    integ_nor2
xdl1a  VDD VSS p1e    p1     integ_buf
xnor2  VDD VSS p1     phn    p2e    integ_nor2
xdl2a  VDD VSS p2e    p2     integ_buf
xbuf1a VDD VSS p1e    p1eb   integ_inv

* Comparator strobe
* FIRE rises only after phase 2 and its early phase have opened, so the
* kickback never meets the summing node with the sampling capacitors on it.
xfire  VDD VSS enb    p1eb   FIRE   integ_nor2

* ------------------------------------------------------------------------------
* Switch enables
* ------------------------------------------------------------------------------

* Input bus on ST in phase 1 of an integrating cycle
xest   VDD VSS p1     intb   stenn  integ_nand2
xest2  VDD VSS stenn  sten   integ_inv

* Input bus on SB in phase 2, and in phase 1 when not integrating
xesb   VDD VSS p2     VDD    intn   p1     sbenn  integ_aoi22
xesb2  VDD VSS sbenn  sben   integ_inv

* Reference bus on RSB in phase 1 unless presetting, and in phase 2 for B = 0
xebp   VDD VSS bdn    pren   bpr    integ_nand2
xebp2  VDD VSS bpr    nbp    integ_inv
xersb  VDD VSS nbp    p2     p1     pren   rsbenn integ_aoi22
xersb2 VDD VSS rsbenn rsben  integ_inv

* Reference bus on RSM in phase 1 of the preset
xersm  VDD VSS p1     prb    rsmenn integ_nand2
xersm2 VDD VSS rsmenn rsmen  integ_inv

* Reference bus on RSA in phase 2 for B = 1 and for the preset
xersa  VDD VSS p2     bpr    rsaenn integ_nand2
xersa2 VDD VSS rsaenn rsaen  integ_inv

* Top plates on the summing node in phase 2 of integrating and preset cycles
xeip   VDD VSS intn   pren   ipr    integ_nand2
xetx   VDD VSS p2e    ipr    topxn  integ_nand2
xetx2  VDD VSS topxn  topx   integ_inv

* CI reset in phase 1 of the reset step
xerst  VDD VSS p1eb   rstn   rsten  integ_nor2

* CI exchange, break before make
* Each side waits for the other's delayed low, so CI is never shorted
* through VX and VINT while it turns round.
xeswa  VDD VSS swb    swcd   swa    integ_nor2
xeswc  VDD VSS swn    swad   swc    integ_nor2
xdswa  VDD VSS swa    swad   integ_delay
xdswc  VDD VSS swc    swcd   integ_delay

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
* PLUS is the MIM top plate, on the summing-node side; the bottom plate, with
* its larger parasitic, faces the low-impedance sense buses.

xca    topa   bota   cap_cmim w=5.77u l=5.77u
xcb    topb   botb   cap_cmim w=5.77u l=5.77u
xci    ci1    ci2    cap_cmim w=8.16u l=8.16u

* ------------------------------------------------------------------------------
* Bottom plates
* ------------------------------------------------------------------------------

* Role exchange: CA on the input bus in the first half, CB in the second
xsbai  VDD VSS bota   inbus  swn    swb    integ_tg
xsbar  VDD VSS bota   refbus swb    swn    integ_tg
xsbbi  VDD VSS botb   inbus  swb    swn    integ_tg
xsbbr  VDD VSS botb   refbus swn    swb    integ_tg

* Input and reference buses
* ST and RSB follow FT, which stays below 0.5 V, so an NMOS alone serves them.
xmsist inbus  sten   ST     VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsisb  VDD VSS inbus  SB     sben   sbenn  integ_tg
xmsrsb refbus rsben  RSB    VSS  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrrsm VDD VSS refbus RSM    rsmen  rsmenn integ_tg
xsrrsa VDD VSS refbus RSA    rsaen  rsaenn integ_tg

* ------------------------------------------------------------------------------
* Top plates and CI
* ------------------------------------------------------------------------------
* VX, VCM and VINT stay within 0.16 to 0.53 V, where an NMOS alone conducts
* at every corner and no PMOS junction leaks into the summing node. Minimum
* size on the top plates keeps the injected charge near 0.2 fC a switch.

xmtav  topa   p1e    VCM    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtbv  topb   p1e    VCM    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtax  topa   topx   VX     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtbx  topb   topx   VX     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CI exchange: ci1 on VX and ci2 on VINT in the first half, turned round in
* the second, which negates the state. Whatever charge the opening switches
* leave on a plate shifts the state once, so all four are minimum NMOS. A
* transmission gate on the VINT side left 13 mV, because its PMOS is off at
* VINT below 0.53 V and cancels none of the NMOS charge.
xmc1x  ci1    swa    VX     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2x  ci2    swc    VX     VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2o  ci2    swa    VINT   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1o  ci1    swc    VINT   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CI reset, VX tied to VINT near VCM. Minimum size, because its charge at
* release is the start state of every conversion.
xmrst  VX     rsten  VINT   VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* Common-mode levels
* ------------------------------------------------------------------------------
* VCM = 2/7 VDD (0.31 to 0.38 V) from seven equal rhigh units, about 5 uA.
* The divider is stiff enough that the sampling kick of each phase 1 has
* died down to a fraction of a millivolt before the capacitors open.

xmvcm  vctop  enb    VDD    VDD  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrvc1  vctop  vc1    VSS    rhigh w=0.5u l=11.5u b=0
xrvc2  vc1    vc2    VSS    rhigh w=0.5u l=11.5u b=0
xrvc3  vc2    vc3    VSS    rhigh w=0.5u l=11.5u b=0
xrvc4  vc3    vc4    VSS    rhigh w=0.5u l=11.5u b=0
xrvc5  vc4    VCM    VSS    rhigh w=0.5u l=11.5u b=0
xrvc6  VCM    vc6    VSS    rhigh w=0.5u l=11.5u b=0
xrvc7  vc6    VSS    VSS    rhigh w=0.5u l=11.5u b=0
xcvcm  VCM    VSS    cap_cmim w=36.5u l=36.5u

* The comparator threshold has its own divider, about 1 uA, so that the
* StrongARM's kickback at each reset never reaches the summing-node level.
xmvcc  vcctop enb    VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrcc1  vcctop vcc1   VSS    rhigh w=0.5u l=58u b=0
xrcc2  vcc1   vcc2   VSS    rhigh w=0.5u l=58u b=0
xrcc3  vcc2   vcc3   VSS    rhigh w=0.5u l=58u b=0
xrcc4  vcc3   vcc4   VSS    rhigh w=0.5u l=58u b=0
xrcc5  vcc4   VCMC   VSS    rhigh w=0.5u l=58u b=0
xrcc6  VCMC   vcc6   VSS    rhigh w=0.5u l=58u b=0
xrcc7  vcc6   VSS    VSS    rhigh w=0.5u l=58u b=0
xcvcc  VCMC   VSS    cap_cmim w=18u l=18u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates for the summing node, the output and the two buses

cwvx   VX     VSS    10f
cwvint VINT   VSS    15f
cwin   inbus  VSS    5f
cwref  refbus VSS    5f

.ends integrator
