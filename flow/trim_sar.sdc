# ============================================================================
# trim_sar.sdc  --  timing constraints of the trim search logic
# ============================================================================

set clk_period  62.5
set port_budget [expr {0.2 * $clk_period}]
set async_bound 10.0

# ----------------------------------------------------------------------------
# Reference clock
# ----------------------------------------------------------------------------

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty -setup 0.2  [get_clocks clk_ref]
set_clock_uncertainty -hold  0.05 [get_clocks clk_ref]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# target is held through a search, yet it is timed like a synchronous input
# and not false-pathed, so logic on clk_ref can drive it.
set_input_delay  -clock clk_ref -max $port_budget [all_inputs -no_clocks]
set_input_delay  -clock clk_ref -min 0.0          [all_inputs -no_clocks]
set_output_delay -clock clk_ref -max $port_budget [all_outputs]
set_output_delay -clock clk_ref -min 0.0          [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# osc_clk enters the synchroniser, rst_n clears every register and start is
# held by the tester for many reference cycles. None has a phase to clk_ref,
# so each keeps only a bound on its delay from the port, and no hold check.
# Their input delay is zero because the bound counts it.

set async_inputs [get_ports {osc_clk rst_n start}]
set_input_delay -clock clk_ref 0.0 $async_inputs
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
