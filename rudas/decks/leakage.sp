* rudas <<TITLE>>
* Leakage of one stable state: the inputs held at the state's levels from its write-cycle voltages
* (.ic), and the supply current averaged once the nodes have settled, at ngspice's default current
* tolerance (leakage is far below the 100 pA of the timing decks' tolerance).
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
<<SOURCES>>

xdut <<PORTS>> <<CELL>>

<<INITIAL>>

.control
tran 1p <<STOP>> 0 <<STEP>> uic
<<MEASURES>>
.endc
.end
