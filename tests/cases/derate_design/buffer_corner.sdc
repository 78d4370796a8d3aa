# Derate design tests: the buffer at its tables' corner of 320 ps and 46.08 fF, where
# tests/cases/derate/aged_negative.lib gives an aged fall delay of -1.5 ps against 41 ps fresh.
set_input_transition 320 [get_ports b]
set_load 46.08 [get_ports z]
