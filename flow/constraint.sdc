# ======================================================================
# constraint.sdc  clock, port budgets and derates of anctri_seq
# ======================================================================
current_design anctri_seq

# ---------------------------------------------------------------- clock
# The flow takes the synthesis target from the line "set clk_period".
set clk_period 10.0
set port_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- ports
set inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Commands asserted on the falling edge have half a period, less the
# output budget, to reach the ports.
set_input_delay  -clock clk -max $port_budget $inputs
set_input_delay  -clock clk -min 0.0          $inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0.0          [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
