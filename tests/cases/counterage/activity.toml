# Test input for tests/test_counterage.py: the shape of build/stress/counter_activity.toml
# (rudas/pathcheck.py), with shares written by hand. Two inverters see their input high for
# unequal shares; one NAND2 and one flop.
[run]
start = 0
cycles = 40
enabled = 31
window_ps = [200.0, 20200.0]

[nets]
a = 0.2000
b = 0.7000

[instances._1_]
cell = "INVx1_ASAP7_75t_R"
A = 0.2000
Y = 0.8000

[instances._2_]
cell = "INVx1_ASAP7_75t_R"
A = 0.7000
Y = 0.3000

[instances._3_]
cell = "NAND2xp5_ASAP7_75t_R"
A = 0.2000
B = 0.7000
Y = 0.8600

[instances._4_]
cell = "DFFHQNx2_ASAP7_75t_R"
CLK = 0.5000
D = 0.3000
QN = 0.6000
