* rudas <<TITLE>>
* Leakage of one stable state: the inputs held at the state's levels from its write-cycle voltages
* (.ic), and the supply current averaged over the last 0.2 us of a trapezoidal transient (ngspice's
* default integration), at ngspice's default current tolerance (leakage is far below the 100 pA of
* the timing decks' tolerance). The transient rings, so the average is not the DC operating-point
* current in every state: it lies below it in some states of the combinational cells (BUFx2 with A
* low, AND2x2 with A high and B low) and above it in others (tests/test_leakage.py).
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
