# Constraints of the mapped counter (sta/counter_mapped.v) in the library's units (ps, fF). The
# transistor-level run of rudas/counterspice.py reads the period, input transition and output load
# from these lines, so OpenSTA and ngspice see one clock, one ramp and one load.
create_clock -name clk -period 500 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 20 [all_inputs]
set_load 1 [all_outputs]
# test_enable is held low in use (sta/counter.v)
set_case_analysis 0 [get_ports test_enable]
