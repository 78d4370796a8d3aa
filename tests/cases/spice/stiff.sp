* switching source with a near-zero node capacitance, which collapses the timestep
V1 in 0 PULSE(0 1 10p 1f 1f 1n 2n)
B1 out 0 I = 1e3*(v(out)>0.5 ? 1 : -1) * (v(in)-0.5)
C1 out 0 1e-30
R1 out in 1
.options delmin=1e-13
.control
tran 0.1p 200p 0 <<STEP>>
meas tran tq find v(out) at=100p
.endc
.end
