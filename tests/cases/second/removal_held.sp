* second simulation of DFFASRHQNx1's RESETN removal against the rising CLK: RESETN low holds QN
* high at the DC operating point, then CLK rises and RESETN is released at the offset (50 % to 50 %)
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
vd D 0 <<VDD>>
vsetn SETN 0 <<VDD>>
vresetn RESETN 0 pwl(0 0 <<PIN_START>> 0 <<PIN_END>> <<VDD>>)
vclk CLK 0 pwl(0 0 <<CLK_START>> 0 <<CLK_END>> <<VDD>>)

xdut <<PORTS>> DFFASRHQNx1_ASAP7_75t_R
cload QN 0 <<LOAD>>

.control
set num_threads=1
tran <<MAX_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran clk_mid when v(CLK)=<<HALF>> rise=1
meas tran pin_mid when v(RESETN)=<<HALF>> rise=1
meas tran qn_min min v(QN) from=<<FIRST_MOVE>> to=<<END_AT>>
meas tran qn_max max v(QN) from=<<FIRST_MOVE>> to=<<END_AT>>
meas tran qn_end find v(QN) at=<<END_AT>>
meas tran qn_mid when v(QN)=<<HALF>> fall=1
.endc
.end
