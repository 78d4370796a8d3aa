* rc whose output never reaches the level of one measure
V1 in 0 PULSE(0 1 10p 0.1p 0.1p 1n 2n)
R1 in out 1k
C1 out 0 10f
.control
set num_threads=1
tran 0.05p 100p 0 <<STEP>>
meas tran m_out_0 when v(out)=2 cross=LAST
meas tran f_out_0 find v(out) at=90p
.endc
.end
