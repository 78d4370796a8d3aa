* second deck of one ICGx1 CLK to GCLK edge: the state is clocked in from an operating point
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
.option method=gear reltol=1e-4 rshunt=1e9

* supplies
vvdd VDD 0 <<VDD>>
vvss VSS 0 0

* inputs: explicit waves, the last CLK edge is the one measured
vena ENA 0 pwl(<<ENA_WAVE>>)
vse SE 0 pwl(<<SE_WAVE>>)
vclk CLK 0 pwl(<<CLK_WAVE>>)

* cell and load
xdut <<PORTS>> <<CELL>>
cload GCLK 0 <<LOAD>>

.control
set num_threads=1
tran <<PRINT_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran held find v(GCLK) at=<<HELD_AT>>
meas tran clk_half when v(CLK)=<<HALF>> cross=LAST
meas tran gclk_half when v(GCLK)=<<HALF>> cross=LAST
meas tran gclk_end find v(GCLK) at=<<END_AT>>
.endc
.end
