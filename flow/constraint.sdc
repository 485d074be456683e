# ------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of topaz_seq
# ------------------------------------------------------------------------------
current_design topaz_seq

set clk_period 5.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk \
    [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
