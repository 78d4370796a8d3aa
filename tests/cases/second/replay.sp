* second replay of one capture: CLK pulse to store the opposite value, then the capture under test
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
* Without the 1 Gohm shunt on every node the operating point of this flop with CLK low
* fails to converge; with D low as well gmin stepping takes over a minute, so D starts high.
.option method=gear reltol=1e-4 rshunt=1e9

* supplies
vvdd VDD 0 <<VDD>>
vvss VSS 0 0

* D: high at the operating point, the value to store, the level before the edge under test,
* then the edge under test
vd D 0 pwl(0 <<VDD>> <<D_STORE_START>> <<VDD>> <<D_STORE_END>> <<D_STORE>>
+ <<D_MOVE_START>> <<D_STORE>> <<D_MOVE_END>> <<D_BEFORE>>
+ <<D_EDGE_START>> <<D_BEFORE>> <<D_EDGE_END>> <<D_AFTER>>)

* CLK: low at the operating point, a storing pulse, then the capturing rise
vclk CLK 0 pwl(0 0 <<CLK_PULSE_RISE_START>> 0 <<CLK_PULSE_RISE_END>> <<VDD>>
+ <<CLK_PULSE_FALL_START>> <<VDD>> <<CLK_PULSE_FALL_END>> 0
+ <<CLK_EDGE_START>> 0 <<CLK_EDGE_END>> <<VDD>>)

* cell and load
xdut <<PORTS>> <<CELL>>
cload QN 0 <<LOAD>>

.control
set num_threads=1
tran <<PRINT_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran stored find v(QN) at=<<STORED_AT>>
meas tran clk_half when v(CLK)=<<HALF>> rise=2
meas tran d_half when v(D)=<<HALF>> cross=LAST
meas tran qn_end find v(QN) at=<<END_AT>>
meas tran qn_half when v(QN)=<<HALF>> cross=LAST from=<<CLK_EDGE_START>>
.endc
.end
