# ============================================================================
# flow/constraint.sdc    Clock, port and derate constraints of the sequencer
# ============================================================================

current_design piaq_sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 25
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# START and GAIN pass through the sequencer's synchronizers and INT_COUNT is
# static when a start is taken, so a fifth of the period is ample for all of
# them. The outputs drive the array's level shifters.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay  [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
