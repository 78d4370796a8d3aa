* second simulation of ICGx1's hold against the rising CLK where GCLK rises with CLK: the latch
* holds 1 (the pin under test high, the other enable low) while CLK is low, then CLK rises and the
* pin under test falls at the offset (50 % to 50 %, negative when it falls first)
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
* Without the 1 Gohm shunt on every node the operating point fails to converge.
.option method=gear reltol=1e-4 rshunt=1e9

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
v<<OTHER>> <<OTHER>> 0 0
v<<PIN>> <<PIN>> 0 pwl(0 <<VDD>> <<PIN_START>> <<VDD>> <<PIN_END>> 0)
vclk CLK 0 pwl(0 0 <<CLK_START>> 0 <<CLK_END>> <<VDD>>)

xdut <<PORTS>> ICGx1_ASAP7_75t_R
cload GCLK 0 <<LOAD>>

.control
set num_threads=1
tran <<MAX_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran clk_mid when v(CLK)=<<HALF>> rise=1
meas tran pin_mid when v(<<PIN>>)=<<HALF>> fall=1
meas tran gclk_mid when v(GCLK)=<<HALF>> cross=LAST
meas tran gclk_end find v(GCLK) at=<<END_AT>>
.endc
.end
