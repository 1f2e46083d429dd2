* ==============================================================================
* ctrl_cosim.sp             Sequencer in Icarus through d_cosim bridges
* ==============================================================================
* The calling deck must define the model ctrl_vvp, so that it can give the
* compiled sequencer with its own path, for example
*   .model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl_h128.vvp"]
* (ctrl_h32.vvp runs the 32 + 32 cycle conversion). The model's delay
* parameter is the clock-to-output time of the logic. The deck also includes
* the kit's sg13g2_stdcell.spice for the output buffers.

.subckt ctrl_cosim VDD VSS CLK EN START ADDR0 ADDR1 ADDR2 RDY DOUT
+ PHASE RST PRESET INT SWAP REV B
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID

* ------------------------------------------------------------------------------
* Input bridges
* ------------------------------------------------------------------------------
* One threshold at half the supply, measured from VSS, so that a slow edge
* never passes an unknown level into the logic. An output crosses half the
* supply 0.1 ns (input delay) plus the model delay plus 0.5 ns (half the
* output edge) after CLK. The kit-cell netlist with wire loads and the earlier
* latch-based clock gate gave 0.6 ns (PHASE) to 1.45 ns (step outputs) at tt
* in a run of the logic alone.

ainputs [%vd(CLK VSS) %vd(EN VSS) %vd(START VSS) %vd(ADDR0 VSS) %vd(ADDR1 VSS)
+ %vd(ADDR2 VSS) %vd(RDY VSS) %vd(DOUT VSS)]
+ [clk_d en_d start_d addr0_d addr1_d addr2_d rdy_d dout_d] ctrl_in

.model ctrl_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=0.1n fall_delay=0.1n

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

actrl [clk_d en_d start_d addr0_d addr1_d addr2_d rdy_d dout_d]
+ [phase_d rst_d preset_d int_d swap_d rev_d b_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d valid_d] ctrl_vvp

* ------------------------------------------------------------------------------
* Output bridges
* ------------------------------------------------------------------------------
* Edges of 1 ns stand in for the output of the last logic cell. Every output
* that reaches an analog block then passes a kit buffer, as it will on the
* chip, so each block's own input buffer sees a kit cell and never a bridge.
* Runs where the bridges drove the blocks directly stopped in ngspice with a
* NaN in the comparator after a PHASE edge (doc/failures.md, entry 13). CODE
* and VALID feed only the measurement and stay direct.

aoutputs [phase_d rst_d preset_d int_d swap_d rev_d b_d
+ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d
+ code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d valid_d]
+ [%vd(phase_a VSS) %vd(rst_a VSS) %vd(preset_a VSS) %vd(int_a VSS) %vd(swap_a VSS)
+ %vd(rev_a VSS) %vd(b_a VSS)
+ %vd(sel0_a VSS) %vd(sel1_a VSS) %vd(sel2_a VSS) %vd(sel3_a VSS)
+ %vd(sel4_a VSS) %vd(sel5_a VSS) %vd(sel6_a VSS) %vd(sel7_a VSS)
+ %vd(CODE0 VSS) %vd(CODE1 VSS) %vd(CODE2 VSS) %vd(CODE3 VSS)
+ %vd(CODE4 VSS) %vd(CODE5 VSS) %vd(CODE6 VSS) %vd(CODE7 VSS) %vd(VALID VSS)]
+ ctrl_out

.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=1n t_fall=1n

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

xbphase  PHASE  phase_a  VDD VSS sg13g2_buf_1
xbrst    RST    rst_a    VDD VSS sg13g2_buf_1
xbpreset PRESET preset_a VDD VSS sg13g2_buf_1
xbint    INT    int_a    VDD VSS sg13g2_buf_1
xbswap   SWAP   swap_a   VDD VSS sg13g2_buf_1
xbrev    REV    rev_a    VDD VSS sg13g2_buf_1
xbb      B      b_a      VDD VSS sg13g2_buf_1
xbsel0   SEL0   sel0_a   VDD VSS sg13g2_buf_1
xbsel1   SEL1   sel1_a   VDD VSS sg13g2_buf_1
xbsel2   SEL2   sel2_a   VDD VSS sg13g2_buf_1
xbsel3   SEL3   sel3_a   VDD VSS sg13g2_buf_1
xbsel4   SEL4   sel4_a   VDD VSS sg13g2_buf_1
xbsel5   SEL5   sel5_a   VDD VSS sg13g2_buf_1
xbsel6   SEL6   sel6_a   VDD VSS sg13g2_buf_1
xbsel7   SEL7   sel7_a   VDD VSS sg13g2_buf_1

.ends ctrl_cosim
