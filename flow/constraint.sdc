# ------------------------------------------------------------------------------
# constraint.sdc  Clock, port budgets and derate of the trim logic
# ------------------------------------------------------------------------------
current_design trim_ctrl

# ---- clock
set period    1000.0
set io_share  0.2
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- ports
# Every port but the clock is budgeted against it, so ports added to the RTL
# need no edit here.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay  -clock clk -max [expr {$period * $io_share}] $inputs
set_input_delay  -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {$period * $io_share}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ---- derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
