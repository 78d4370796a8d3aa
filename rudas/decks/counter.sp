* rudas <<TITLE>>
* The mapped counter at transistor level: each cell instance is the kit's subcircuit, wired as the
* mapped netlist wires it. The clock is a train of straight ramps, the other inputs hold their
* levels or move between clock edges, and every net of the counter is written out to be read at 50 %.
.include "<<MODEL>>"
<<INCLUDES>>
.temp <<TEMP>>
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=<<ABSTOL>>

vvdd VDD 0 <<VDD>>
vvss VSS 0 0
<<SOURCES>>

<<INSTANCES>>
<<LOADS>>

<<INITIAL>>

.control
tran <<STEP>> <<STOP>> 0 <<MAX_STEP>> uic
set wr_singlescale
set wr_vecnames
wrdata <<WAVES>> <<VECTORS>>
.endc
.end
