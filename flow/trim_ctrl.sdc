# ==============================================================================
# trim_ctrl.sdc : clock, budgets and derate of the trim sequencer
# ==============================================================================

set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Input and output budgets
# ------------------------------------------------------------------------------

# The amplifiers evaluate in the clock's low half, so q settles up to 2 ns
# after the falling edge at 5 ns.
set_input_delay  7.0 -clock clk [get_ports {q[*]}]
set_input_delay  2.0 -clock clk [get_ports rst_n]
set_output_delay 2.0 -clock clk [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
