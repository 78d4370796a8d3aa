* rudas <<TITLE>>
* Activity run: random inputs at the profile's probabilities, and each gate net's share of time
* above half of VDD over the counted window, read from the run linearised at the print step.
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=<<ABSTOL>>

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
<<SOURCES>>

xdut <<PORTS>> <<CELL>>
<<LOADS>>

<<INITIAL>>

.control
tran <<PRINT_STEP>> <<STOP>> 0 <<MAX_STEP>> uic
linearize <<VECTORS>>
<<SHARES>>
.endc
.end
