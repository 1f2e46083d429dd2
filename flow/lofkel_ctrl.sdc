# ==============================================================================
# lofkel_ctrl.sdc           Sequencer timing constraints
# ==============================================================================

current_design lofkel_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Port groups
# ------------------------------------------------------------------------------

set async_inputs  [get_ports {en start rdy}]
set chip_inputs   [get_ports {addr[*]}]
set core_inputs   [get_ports dout]
set core_outputs  [get_ports {phase rst preset integ swap rev b sel[*]}]
set chip_outputs  [get_ports {code[*] valid}]

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $async_inputs $chip_inputs $core_inputs]
set_load 0.020 $core_outputs
set_load 0.030 $chip_outputs

# ------------------------------------------------------------------------------
# Input delays
# ------------------------------------------------------------------------------
# DOUT follows the comparator, which the integrator's clock generator fires
# about 5 ns after a rising CLK edge and which decides within 30 ns.

set_input_delay -clock clk -max 50 $chip_inputs
set_input_delay -clock clk -min  0 $chip_inputs
set_input_delay -clock clk -max 40 $core_inputs
set_input_delay -clock clk -min  5 $core_inputs
set_input_delay -clock clk -max  0 $async_inputs
set_input_delay -clock clk -min  0 $async_inputs

# ------------------------------------------------------------------------------
# Output delays
# ------------------------------------------------------------------------------
# The analog core acts on its controls at the next rising CLK edge, and the
# clock generator needs them settled 20 ns before it.

set_output_delay -clock clk -max 20 $core_outputs
set_output_delay -clock clk -min  0 $core_outputs
set_output_delay -clock clk -max 50 $chip_outputs
set_output_delay -clock clk -min  0 $chip_outputs

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# EN, START and RDY are asynchronous and enter two-flip-flop synchronisers
# or the reset synchroniser, so only a bound on their delay is kept and
# their hold checks are cut.
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# EN may close the clock gate at any moment, because a cut pulse only meets
# flip-flops that the reset from EN holds, so its arc through the gate is
# cut. This removes the gating check and keeps EN out of the clock tree.
set_disable_timing -from B -to X [get_cells {gate.kit_gate}]
