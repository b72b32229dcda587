# ----------------------------------------------------------------------------
# expctl.sdc -- timing constraints of the exponent controller
# ----------------------------------------------------------------------------

current_design expctl

# ============================================================================
# Register clock
# ============================================================================
# clk_sel rises once a conversion period, 2 us, 25 ns after the sampling
# edge.

set period_ns 2000.0
create_clock -name clk_sel -period $period_ns [get_ports clk_sel]
set_clock_uncertainty 0.2 [get_clocks clk_sel]
set_clock_transition  0.3 [get_clocks clk_sel]

# ============================================================================
# Flags and outputs
# ============================================================================
# The comparators decide about 25 ns before clk_sel and hold their flags
# until the next rising clk edge. sel must reach the switch drivers within
# 10 ns of clk_sel, since the hold clock phi2 starts 16.5 ns after it and
# the select level shifters take the rest.

set flag_setup_ns  25.0
set select_ns      10.0

set_input_delay  -max [expr {$period_ns - $flag_setup_ns}] -clock clk_sel [get_ports flags*]
set_input_delay  -min 0.0                                  -clock clk_sel [get_ports flags*]
set_output_delay -max [expr {$period_ns - $select_ns}]     -clock clk_sel [get_ports {sel* exp* ovr}]
set_output_delay -min 0.0                                  -clock clk_sel [get_ports {sel* exp* ovr}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {flags* rst_n}]
set_load 0.02 [get_ports {sel* exp* ovr}]

# rst_n is asynchronous to clk_sel, so its release is not timed. The first
# sample after reset is the one of the first clk_sel edge that the valid
# register takes.
set_false_path -from [get_ports rst_n]

# ============================================================================
# Derate
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
