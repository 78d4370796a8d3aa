* rudas <<TITLE>>
* The clock gate ICGx1 driving the clock pins of four DFFHQNx2, each cell the kit's subcircuit. The
* clock is a train of straight ramps, ENA is held high and SE low, and each D moves in the clock's
* low phase. The DC operating point gives no solution (NaN on every node of the cells), so the run
* starts with uic from each cell's settled state on every node.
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
