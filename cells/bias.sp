* ==============================================================================
* bias.sp                   Self-biased current reference with start-up
* ==============================================================================

.subckt bias VDD VSS EN IBOTA IBISRC

* EN buffer
xmpe0  enb  EN   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmne0  enb  EN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Beta multiplier core
* Long devices keep the 1 uA branches in moderate inversion and out of
* channel-length modulation. mn2 is eight unit fingers, so the source
* resistor sees ln(8) times the thermal voltage over n.
xmp1   ngate pgate VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2   pgate pgate VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn1   ngate ngate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2   pgate ngate nsrc VSS sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* Source resistor sets about 1 uA at tt
xrs   nsrc VSS VSS rppd w=0.5u l=230u b=0

* Power-down clamps
xmpd   pgate EN   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnd   ngate enb  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Start-up detector
* A PMOS copy of twice the core current fights a copy of half of it and a
* weak EN-gated sink, so sense rises only once the loop carries current, at
* every corner, and never glitches at EN. The kick below pulls pgate too,
* so sense is no ready flag for the logic: that comes from the force
* source.
xmpdet sense pgate VDD VDD sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmnhalf sense ngate VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndet sense EN   VSS VSS sg13_lv_nmos w=0.15u l=80u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnoff sense enb  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Start-up
* kick = NOR(sense, enb) pulls pgate low until the core runs. Two inverters
* square it up, because a half-on start-up device stirs pgate while sense
* settles and the pair then oscillates (seen at ss_cold). The slow sense
* input sits next to the output and the steady enb next to the rail, which
* keeps kickp at VDD while EN is high; the other way round, a run with
* mismatch stopped with a NaN at the kick.
xmpk1  kickp enb   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpk2  kick  sense kickp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnk1  kick  sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnk2  kick  enb  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkp1  kickb kick  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkn1  kickb kick  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkp2  kickb2 kickb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmkn2  kickb2 kickb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmst   pgate kickb2 VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Output sinks
* Copies of mn1: two for the OTA (2 uA), one for the force source (1 uA)
xmno1  IBOTA  ngate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno2  IBOTA  ngate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmni1  IBISRC ngate VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bias
