Lofkel code plus residue of a 16 + 16 cycle conversion of one cell
* ==============================================================================
* offset.sp                 Short conversion of one cell, code plus residue
* ==============================================================================
* The offset bench runs cell 0 with mismatch.

.param cell=0
.param half=16

.param start_level=1

.include benches/converter_core.inc
.include benches/converter_pins.inc
.include cells/ctrl_cosim.sp
.include sg13g2_stdcell.spice

* The logic answers 10 ns after a CLK edge, within the longest time step, so
* that d_cosim never has to cut a step back, which stopped runs with a time
* step too small.
.model ctrl_vvp d_cosim delay=10n simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_h16.vvp"]
xctrl vdd 0 clk en start addr0 addr1 addr2 rdy dout phase rst preset int swap rev b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ctrl_cosim

* cshunt puts 1 fF from every node to ground, a floor of wire load that
* draws no current. trtol stays at the 1 that XSPICE sets for the bridges,
* because trtol 2 stopped a run of this deck with a NaN and trtol 7 stopped
* runs (doc/failures.md, entries 13 and 17). KLU takes about 15 % off the
* time of an iteration.
.option method=gear reltol=1e-4 cshunt=1f klu
.tran 1n {3.5u + (2*half + 8)*500n} 0 10n

* scripts/code_residue.py turns the result file into code plus residue at
* 256 cycles, and the offset charge per cycle from the two halves.

.control
set num_threads=1
save v(vdd) v(cellnum) v(halfnum) v(careanum) v(rev) v(valid) v(b) v(xcore.vint) v(xcore.vcm) v(dout)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(xcore.fa) v(xcore.xkm.ft) v(xcore.rsa) v(xcore.rsb)
+ v(xcore.xkm.c0t) v(xcore.xkm.c0b)
+ v(xcore.xkm.c1t) v(xcore.xkm.c1b)
+ v(xcore.xkm.c2t) v(xcore.xkm.c2b)
+ v(xcore.xkm.c3t) v(xcore.xkm.c3b)
+ v(xcore.xkm.c4t) v(xcore.xkm.c4b)
+ v(xcore.xkm.c5t) v(xcore.xkm.c5b)
+ v(xcore.xkm.c6t) v(xcore.xkm.c6b)
+ v(xcore.xkm.c7t) v(xcore.xkm.c7b)
run
set result = conversion.txt
.endc

.include benches/conversion.inc

.end
