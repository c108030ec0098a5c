# ============================================================================
# constraint.sdc        Timing constraints of the trim logic
# ============================================================================

current_design trim_search

set period      25.0
set async_bound 5.0
set port_budget 5.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Each hit clocks its channel's Gray edge counter, at up to 10 MHz.
for {set index 0} {$index < 32} {incr index} {
    create_clock -name hit_$index -period 100.0 [get_ports "hit\[$index\]"]
}

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# strobe runs the whole array to 32 injection switches.
set_load 0.100 [get_ports strobe]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set async_inputs [get_ports {rst_n sclk sdi sload start}]
set outputs      [all_outputs]

set_input_delay  0.0 -clock clk $async_inputs
set_output_delay -max $port_budget -clock clk $outputs
set_output_delay -min 0.0          -clock clk $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs and crossings
# ----------------------------------------------------------------------------
# rst_n and the serial and start inputs meet synchronisers in the clk domain,
# so they are bounded in delay and carry no hold check.
set_max_delay $async_bound -from $async_inputs
set_false_path -hold -from $async_inputs

# Each Gray count enters its synchroniser in the clk domain, and the
# synchronised reset reaches the counters in the hit domains. Both crossings
# are bounded and carry no hold check.
set hit_clocks [get_clocks hit_*]
set_max_delay $async_bound -ignore_clock_latency -from $hit_clocks -to [get_clocks clk]
set_max_delay $async_bound -ignore_clock_latency -from [get_clocks clk] -to $hit_clocks
set_false_path -hold -from $hit_clocks -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to $hit_clocks
