* rc delay, 1k into the load of the include
.include <<LOAD>>
V1 in 0 PULSE(0 1 10p 0.1p 0.1p 1n 2n)
R1 in out 1k
.control
tran 0.05p <<STOP>> 0 <<STEP>>
meas tran tq trig v(in) val=<<LEVEL>> rise=1 targ v(out) val=<<LEVEL>> rise=1
.endc
.end
