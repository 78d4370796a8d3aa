* second simulation of ICGx1's followed CLK pulse: a wide pulse for the reference delay, then the
* pulse under test; ENA and SE hold the latch at 1 while CLK is low, so GCLK follows CLK
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
* Without the 1 Gohm shunt on every node the operating point fails to converge.
.option method=gear reltol=1e-4 rshunt=1e9

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
vena ENA 0 <<ENA>>
vse SE 0 <<SE>>

* CLK: low at the operating point, a wide pulse, then the pulse under test, whose top is at
* TEST_TOP (a triangle below VDD where the pulse is narrower than its ramp)
vclk CLK 0 pwl(0 0 <<WIDE_RISE_START>> 0 <<WIDE_RISE_END>> <<VDD>> <<WIDE_FALL_START>> <<VDD>> <<WIDE_FALL_END>> 0
+ <<TEST_RISE_START>> 0 <<TEST_TOP_START>> <<TEST_TOP>> <<TEST_TOP_END>> <<TEST_TOP>> <<TEST_FALL_END>> 0)

xdut <<PORTS>> ICGx1_ASAP7_75t_R
cload GCLK 0 <<LOAD>>

.control
set num_threads=1
tran <<MAX_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran clk_wide when v(CLK)=<<HALF>> rise=1
meas tran gclk_wide when v(GCLK)=<<HALF>> rise=1
meas tran clk_test when v(CLK)=<<HALF>> rise=2
meas tran clk_test_fall when v(CLK)=<<HALF>> fall=2
meas tran gclk_peak max v(GCLK) from=<<TEST_RISE_START>> to=<<STOP>>
meas tran gclk_end find v(GCLK) at=<<END_AT>>
meas tran gclk_test when v(GCLK)=<<HALF>> rise=2
.endc
.end
