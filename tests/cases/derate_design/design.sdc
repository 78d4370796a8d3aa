# Derate design tests: the inverter and buffer at 40 ps and 10 fF, inside their 2 x 2 tables off
# both axes' grid points; the NOR2 at its tables' corner of 320 ps and 0.72 fF, where a fresh delay
# is under 5 ps.
set_input_transition 40 [get_ports {a b}]
set_input_transition 320 [get_ports {c d}]
set_load 10 [get_ports {y z}]
set_load 0.72 [get_ports w]
