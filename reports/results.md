# Measured results the design notes rely on

The README explains each method below; the figures that moved it are kept here, each with the run
and the commit that made it. A report of its own, where there is one, holds the whole table.

## Write cycle before the measuring decks

Before each stable state was written by a real input cycle (commit 1b41c35), the measuring decks
started from `.ic` at the switch-level values. In the sample built at commit bd8c4da (`make sample`),
DFFHQNx2's CLK to QN fall delay at 20 ps of slew and 0.72 fF read 59.6 ps, against 61.2 ps from the
separately written deck of `tests/test_second_simulation.py`, which clocks the state in. With the
write cycle the deck reads 60.5 ps there (recorded with commit 1b41c35).

## Settling of a weak output

In the first grid study of NAND2xp5 (`make grids CELLS=NAND2xp5_ASAP7_75t_R`, recorded with commit 3145e99), A to Y
rise at 5 ps and 23.04 fF ended at 0.628 V, 334 ps after the ramp, short of the 0.63 V rail band. Such
a point is now run again with twice and then four times the settling time.

## Pulse width from an operating point

With `uic`, SDFHx2's floating stack node (net 16) fell from 0.74 to 0.49 V in the first 45 ps of a
pulse-width deck, and its CLK low pulse under `D * !SE * !SI` measured 25.35 ps at 5 ps of slew, where
the cell fails up to 29 ps (`make library`, recorded with commit 85508c9). Started from the operating point with
every `.ic` node held, the same deck writes 33.37 ps, at 0.31 s a transient against 0.27 s
(commit 85508c9, one SDFHx2 pulse deck run alone).

In `make sample` of DFFHQNx2 (recorded with commit 1cd9c94), the step check kept 5 ps for the setup and hold
tables, and three of the four pulse-width tables needed 2 ps.

## Timed paths of the fresh counter

`make counter-paths` on the full tt library at commit c8cb2e6 (reports/paths_tt.md): the worst of the
16 ends is +7.41 % (OpenSTA late), 14 of them past the 3 % design target, and every one of the 22
stages lies within its bound of its cell alone. OpenSTA is late on the whole because a pin
capacitance (the charge over the swing, as the kit's) is more load than a driver sees by its 50 %
point: the clock gate's stage alone, at four flop clock pins, is 22.11 ps in OpenSTA and 19.87 ps in
the counter (+11.3 %), while the cell alone at OpenSTA's 1.862 fF gives 22.14 ps.

With capacitance ranges (`make reports/paths_tt.md` on CI's fresh sample and the committed ICGx1,
commit 6d05968): max paths lie 3.03 to 7.72 % above the run, all on the pessimistic side; min paths
lie from 2.41 % below to 2.42 % above it, 5 of 8 still above (signoff/pending, side/counter-tt),
where they lay 2.80 to 7.41 % above without ranges. Every one of 30 stages lies within its bound of
its cell alone; BUFx2 does so only since its grid reaches 0.36 fF, as OpenSTA's extrapolation from
1.44 fF to the min analysis's 0.456 fF missed a direct run by 0.56 ps against 0.50 (the same sample
before BUFx2's grid was studied again). The clock gate's stage is 22.10 ps in the min analysis and
22.41 ps in the max against 19.85 ps in the run; the two-stage run gives the same figures
(reports/two_stage_tt.md).

Before commit ed5aede (the run recorded with it), XOR2xp5 and XNOR2xp5 carried a `non_unate` default arc beside their two
conditional groups of opposite sense, and OpenSTA, which takes the default beside the groups, put
31.2 ps on an XNOR2xp5 B-rise-to-Y-fall stage that ngspice ran in 16.1 ps (+16.5 % on that path).

## Timed paths of the aged counter and the derates

`make counter-aged` of CI's build at tt, commit 776bd66 (reports/paths_aged_tt.md,
reports/derate_counter_tt.md): the 16 paths age by 3.6 to 4.2 % in ngspice, every aged path lies
within 10 % of the aged run (worst +7.98 %) and every aged stage within its bound of its cell alone
(worst +0.49 ps against 0.50, BUFx2's falling output). The derate check misses. The late derates
(1.05 to 1.17) are each a cell's worst grid point, at 320 ps of input slew, and on top of the fresh
library's own +5.4 to +6.5 % they put 4 of 8 max paths 10.28 to 13.26 % above the aged run. The early
derates are 1.0, and 4 of 8 min paths lie 0.73 to 3.61 % above the aged run, where the fresh
library's error exceeds the ageing.

With the design's derate file (`rudas derate --design`, CI's build at commit f3346d0, the check
run again at 192db02; the same reports): the late derates are 1.02 to 1.08, each the ratio at the slew and load that the fresh
OpenSTA run gives the instance, and every max path lies 3.17 to 9.27 % above the aged run, within
10 % and on the pessimistic side. The early derates are 1.0 (ageing only slows the counter's arcs,
by 2.2 to 8.3 % at their points), and every min path lies 1.68 to 5.80 % below the aged run. The
check passes and `derate/sdc` is closed. The library's file stays pessimistic on every path, from
-5.80 to +14.58 %.
