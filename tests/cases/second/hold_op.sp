* second simulation of DFFHQNx2's D hold against the rising CLK: CLK low and D high with the flop
* holding QN high, guided there by .nodeset, then CLK rises and D falls at the offset (50 % to 50 %)
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
vd D 0 pwl(0 <<VDD>> <<PIN_START>> <<VDD>> <<PIN_END>> 0)
vclk CLK 0 pwl(0 0 <<CLK_START>> 0 <<CLK_END>> <<VDD>>)

xdut <<PORTS>> DFFHQNx2_ASAP7_75t_R
cload QN 0 <<LOAD>>
<<NODESET>>

.control
set num_threads=1
tran <<MAX_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran qn_start find v(QN) at=<<FIRST_MOVE>>
meas tran clk_mid when v(CLK)=<<HALF>> rise=1
meas tran pin_mid when v(D)=<<HALF>> fall=1
meas tran qn_mid when v(QN)=<<HALF>> cross=LAST
meas tran qn_end find v(QN) at=<<END_AT>>
.endc
.end
