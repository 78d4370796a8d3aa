* rudas <<TITLE>>
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=<<ABSTOL>>

* supplies and inputs
vvdd VDD 0 <<VDD>>
vvss VSS 0 0
<<PARAMS>>
<<SOURCES>>

* cell and load
xdut <<PORTS>> <<CELL>>
<<LOADS>>

* stored state at time zero, on every alias of every net
<<INITIAL>>

.control
<<RUNS>>
.endc
.end
