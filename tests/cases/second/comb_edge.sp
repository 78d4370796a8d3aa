* rudas <<TITLE>>
* One input edge through a combinational cell from its operating point, written apart from the
* characteriser's decks: a plain PWL ramp on A, B held, the load on Y.
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
.option method=gear reltol=1e-4

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
va A 0 pwl(0 <<A_BEFORE>> <<EDGE_START>> <<A_BEFORE>> <<EDGE_END>> <<A_AFTER>>)
vb B 0 <<B_LEVEL>>
xdut <<PORTS>> <<CELL>>
cy Y 0 <<LOAD>>

.control
tran <<PRINT_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran y_start find v(Y) at=<<BEFORE_AT>>
meas tran a_half when v(A)=<<HALF>> cross=1
meas tran y_half when v(Y)=<<HALF>> cross=1
meas tran y_end find v(Y) at=<<END_AT>>
.endc
.end
