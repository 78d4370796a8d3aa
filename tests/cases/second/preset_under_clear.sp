* second simulation of DFFASRHQNx1's SETN to QN preset arc with RESETN held low: both are active
* at the operating point, then SETN rises and leaves the clear alone, which raises QN
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
* Without the 1 Gohm shunt on every node the operating point may fail to converge.
.option method=gear reltol=1e-4 rshunt=1e9

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
vclk CLK 0 <<CLK>>
vd D 0 <<D>>
vresetn RESETN 0 0
vsetn SETN 0 pwl(0 0 <<SETN_RISE_START>> 0 <<SETN_RISE_END>> <<VDD>>)

xdut <<PORTS>> DFFASRHQNx1_ASAP7_75t_R
cload QN 0 <<LOAD>>

.control
set num_threads=1
tran <<MAX_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran qn_start find v(QN) at=<<START_AT>>
meas tran setn_half when v(SETN)=<<HALF>> rise=1
meas tran qn_half when v(QN)=<<HALF>> rise=1
meas tran qn_low when v(QN)=<<LOW>> rise=1
meas tran qn_high when v(QN)=<<HIGH>> rise=1
meas tran qn_end find v(QN) at=<<END_AT>>
.endc
.end
