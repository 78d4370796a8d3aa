# Constraints of sta/twostage.v in the library's units (ps, fF). rudas/twostage.py reads the period,
# input transition and output load from these lines for its ngspice run.
create_clock -name clk -period 500 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 20 [all_inputs]
set_load 1 [all_outputs]
# the clock gate is held open in use
set_case_analysis 1 [get_ports ena]
set_case_analysis 0 [get_ports se]
