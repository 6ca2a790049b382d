# trim_ctrl constraints

set xtal_period 31.25
set osc_period  800.0
set io_fraction 0.2

# Define the clocks
# clk_osc reaches at most 1.25 MHz at the top of the DAC range.
create_clock -name xtal    -period $xtal_period [get_ports xtal]
create_clock -name clk_osc -period $osc_period  [get_ports clk_osc]

# Cut the clock crossings
# clk_osc, cal and the watchdog probe cross through two-flop synchronisers, so no path between the two clocks is timed.
set_clock_groups -name unrelated_clocks -asynchronous \
    -group [get_clocks xtal] -group [get_clocks clk_osc]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Propagate the built tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Set port drive and load
# code and done each drive one level shifter input (an inverter and a 4 um hv gate) and its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Bound the asynchronous inputs
# cal, rst_n, en and range_select have no phase relation to xtal. The delays keep their paths to the first flops short next to the xtal period.
# range_select also selects code through logic alone, because it changes while the crystal is off, and the same bounds keep that path short.
set async_inputs [get_ports {cal rst_n en range_select}]
set_input_delay -clock xtal -max [expr {$io_fraction * $xtal_period}] $async_inputs
set_input_delay -clock xtal -min 0.0 $async_inputs

# Bound the outputs to the level shifters
set_output_delay -clock xtal -max [expr {$io_fraction * $xtal_period}] [all_outputs]
set_output_delay -clock xtal -min 0.0 [all_outputs]

# Derate cells and wires by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
