Lofkel supply shift of a short conversion of cell 7
* ==============================================================================
* supply.sp                 Cell 7 at 1.08 V, then at 1.32 V, 16 + 16 cycles
* ==============================================================================

.param cell=7
.param half=16

.include benches/converter_core.inc
.include cells/ctrl_cosim.sp
.include sg13g2_stdcell.spice

* The logic answers 10 ns after a CLK edge, within the longest time step, so
* that d_cosim never has to cut a step back, which stopped runs with a time
* step too small.
.model ctrl_vvp d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_h16.vvp"]
xctrl vdd 0 clk en start addr0 addr1 addr2 rdy dout phase rst preset int swap rev b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ctrl_cosim

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
* Both conversions run in one transient, because the co-simulated logic
* cannot be restarted by a second run. The supply moves from 1.08 V to
* 1.32 V in 2 us after the first VALID, with EN held, and a second START
* follows once the core has settled.

.param v_low=1.08
.param v_high=1.32
.param t_step=24u
.param t_second=29u

vsup   vdd_s 0 pwl(0 0 100n {v_low} {t_step} {v_low} {t_step + 2u} {v_high})
rsup   vdd_s vdd 0.5
vref   vbref_s 0 {vbref}
rref   vbref_s vbref 1k
cref   vbref 0 1p

vclk   clk_s 0 pulse(0 {vdd} 100n 1n 1n 124n 250n)
rclk   clk_s clk 100

.param t_en=200n
ven    en_s 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vdd})
ren    en_s en 1k
vstart start_s 0 pwl(0 0 300n 0 302n {vdd} 6u {vdd} 6.002u 0
+                    {t_second} 0 {t_second + 2n} {vdd} {t_second + 2u} {vdd}
+                    {t_second + 2.002u} 0)
rstart start_s start 1k

va0    addr0_s 0 {vdd}
va1    addr1_s 0 {vdd}
va2    addr2_s 0 {vdd}
ra0    addr0_s addr0 1k
ra1    addr1_s addr1 1k
ra2    addr2_s addr2 1k

* cshunt puts 1 fF from every node to ground, a floor of wire load that
* cshunt puts 1 fF from every node to ground, a floor of wire load that
* draws no current. trtol stays at the 1 that XSPICE sets for the bridges,
* because trtol 2 stopped a run of this deck with a NaN and trtol 7 stopped
* runs (doc/failures.md, entries 13 and 17). KLU takes about 15 % off the
* time of an iteration.
.option method=gear reltol=1e-4 cshunt=1f klu
.tran 1n {t_second + 4u + (2*half + 8)*500n} 0 10n

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Each conversion gets its own result file, which scripts/code_residue.py
* turns into code plus residue at 256 cycles.

.control
set num_threads=1
save v(vdd) v(cellnum) v(halfnum) v(careanum) v(rev) v(valid) v(b) v(xcore.vint) v(xcore.vcm) v(dout)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(xcore.fa) v(xcore.xkm.ft) v(xcore.rsa) v(xcore.rsb)
+ v(xcore.xkm.c7t) v(xcore.xkm.c7b)
run
set conv = 1
set result = conversion_lo.txt
.endc

.include benches/conversion.inc

.control
set conv = 2
set result = conversion_hi.txt
.endc

.include benches/conversion.inc

.end
