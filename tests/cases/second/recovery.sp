* second replay of one recovery: RESETN released from its preset, then CLK rises to capture D
.include "<<MODEL>>"
.include "<<NETLIST>>"
.temp <<TEMP>>
* The operating point of the mission-aged netlist with RESETN low fails to converge without a shunt
* on every node. At 1 Gohm the floating nodes below would take about 0.1 us to drain, far beyond
* the few nanoseconds of this deck.
.option method=gear reltol=1e-4 rshunt=1e9

* supplies
vvdd VDD 0 <<VDD>>
vvss VSS 0 0

* side pins at the state of the when
vd D 0 <<D>>
vsetn SETN 0 <<SETN>>

* The inner nodes of the series stacks float while RESETN holds the flop, and the recovery depends
* on them. At the operating point they sit near 0 V, where the flop recovers about 2.5 ps sooner
* than after a real preset, so the flop is first preset as in use: a release, a capture of D,
* RESETN low under CLK high, CLK low.

* RESETN: low at the operating point, the preset cycle, then the release under test
vresetn RESETN 0 pwl(0 0 <<CYCLE_RELEASE_START>> 0 <<CYCLE_RELEASE_END>> <<VDD>>
+ <<CYCLE_PRESET_START>> <<VDD>> <<CYCLE_PRESET_END>> 0
+ <<RESETN_RISE_START>> 0 <<RESETN_RISE_END>> <<VDD>>)

* CLK: low at the operating point, a pulse of the preset cycle, then the capturing rise
vclk CLK 0 pwl(0 0 <<CYCLE_CLK_RISE_START>> 0 <<CYCLE_CLK_RISE_END>> <<VDD>>
+ <<CYCLE_CLK_FALL_START>> <<VDD>> <<CYCLE_CLK_FALL_END>> 0
+ <<CLK_RISE_START>> 0 <<CLK_RISE_END>> <<VDD>>)

* cell and load
xdut <<PORTS>> <<CELL>>
cload QN 0 <<LOAD>>

.control
set num_threads=1
tran <<PRINT_STEP>> <<STOP>> 0 <<MAX_STEP>>
meas tran captured find v(QN) at=<<CAPTURED_AT>>
meas tran held find v(QN) at=<<HELD_AT>>
meas tran resetn_half when v(RESETN)=<<HALF>> rise=2
meas tran clk_half when v(CLK)=<<HALF>> rise=2
meas tran qn_end find v(QN) at=<<END_AT>>
meas tran qn_half when v(QN)=<<HALF>> cross=LAST from=<<FIRST_EDGE_START>>
.endc
.end
