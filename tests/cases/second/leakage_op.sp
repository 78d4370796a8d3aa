* second simulation of one state's leakage: the DC operating point, guided to the state by
* .nodeset on its nets at their rails, with the supply current printed
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
<<SOURCES>>
xdut <<PORTS>> <<CELL>>
<<NODESET>>

.control
op
print i(vvdd)
<<PRINTS>>
.endc
.end
