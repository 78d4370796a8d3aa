* second pin capacitance: the pin charged through a resistor from an ideal step
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
* The shunt lets the operating point converge, as in replay.sp.
.option method=gear reltol=1e-4 rshunt=1e9

* supplies
vvdd VDD 0 <<VDD>>
vvss VSS 0 0

* pin under test behind the resistor; the other input driven directly
vdrive DRIVE 0 pwl(<<DRIVE_WAVE>>)
rdrive DRIVE <<PIN>> <<RESISTANCE>>
vother <<OTHER>> 0 pwl(<<OTHER_WAVE>>)

* cell and load
xdut <<PORTS>> <<CELL>>
cload QN 0 <<LOAD>>

.control
set num_threads=1
tran <<PRINT_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran qn_before_rise find v(QN) at=<<RISE_AT>>
meas tran rise_half when v(<<PIN>>)=<<HALF>> rise=1 from=<<RISE_AT>>
meas tran rise_area integ v(<<PIN>>) from=<<RISE_AT>> to=<<FALL_AT>>
meas tran qn_before_fall find v(QN) at=<<FALL_AT>>
meas tran fall_half when v(<<PIN>>)=<<HALF>> fall=1 from=<<FALL_AT>>
meas tran fall_area integ v(<<PIN>>) from=<<FALL_AT>> to=<<STOP>>
.endc
.end
