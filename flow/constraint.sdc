#-------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the calibration logic
#-------------------------------------------------------------------------------

current_design thadrz_ctrl

set clk_period 100.0
set half_period [expr {$clk_period / 2}]

# Clock
create_clock -name clk -period $clk_period -waveform [list 0 $half_period] [get_ports clk]

# The flow and the timing script set clock_tree_built once the tree exists,
# so the same file serves with an ideal and with a propagated clock.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load
set_input_transition 0.2 [all_inputs]
set_load 0.010 [all_outputs]

# Code word, changed 5 ns after rising CLK and captured on falling CLK
set_input_delay 5.0 -clock clk [get_ports {data[*]}]

# Comparator latch, valid 5 ns after falling CLK
set_input_delay 5.0 -clock clk -clock_fall [get_ports cmp]

# Asynchronous reset from a pin, timed like an input for recovery and removal
set_input_delay 5.0 -clock clk [get_ports rst_n]

# Switch drivers settle 10 ns after falling CLK, which is 40 ns before the
# next rising edge.
set_output_delay -max [expr {$half_period - 10.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
