# Rudas

Rudas characterises the flops, latches and clock gates of the ASAP7 kit, and the combinational cells
a small counter needs, from their transistor netlists, and writes fresh and mission-aged NLDM
Liberty and a derate SDC that OpenSTA and Yosys read. On a fresh clone two commands do all the
set-up (each creates the Python environment `.venv` from `pyproject.toml` when it is missing):

    make            # characterise the first set and the combinational cells into build/lib/tt/rudas_tt.lib
    make test       # the unit and deck tests

Rudas reads a cell's `.sp` netlist, finds its pins, functions, storage and timing arcs at switch
level, measures every arc with ngspice and writes the Liberty. Today it builds the fresh library at
the tt corner of the six cells of the first set: DFFHQNx2, the latches DLLx1 and DHLx1, the clock
gate ICGx1, the scan flop SDFHx2 and DFFASRHQNx1 (all `_ASAP7_75t_R`; DFFASRHQNx1 stands in for
ASYNC_DFFHx1, which this kit lacks), and the combinational cells INVx1, BUFx2, NAND2xp5, NOR2xp33,
AND2x2, OR2x2, XOR2xp5 and XNOR2xp5 of the counter's logic. `rudas stress CELL` gives each
transistor's stress duty alpha and its BTI threshold shift under the mission profile
(`config/mission_profile.toml`, whose values are assumed examples, not calibrated ones), and
`rudas alphacheck CELL` compares alpha with a seeded ngspice run of 400 clock cycles of random
inputs; `make reports/stress.md` writes both for the first set. A threshold shift goes on each
device line as the BSIM-CMG instance parameter `delvtrand = -dVT`; `rudas idvg` proves it on one
nMOS and one pMOS. `make library-aged` writes the mission-aged Liberty of the first set at tt
(library `rudas_tt_aged`, build/lib/tt_aged/rudas_tt_aged.lib) from a ridge model of the aged
shifts, held to the unseen-vector gate (see Ageing below), with the counter's combinational cells
aged from the counter's own activity, and `make derate-sdc` the cell-delay derates of that library
against the fresh one (build/sdc/rudas_tt_aged_derate.sdc). The other corners, and the derate
file's release, are on the pending list (`signoff/pending`). Measured results of the runs, each
with the run and commit that made it, are in `reports/` (`reports/results.md` gathers those the
sections below rely on).

`make sample` builds what CI builds fresh, DFFHQNx2 and the eight combinational cells, into
build/lib/sample/tt/rudas_tt.lib, and
`make signoff-sample` judges it with `signoff/sample.toml`; `make sample-aged AGED_CUT=ci` and `make
signoff-sample-aged` do the same for its aged Liberty with `signoff/sample_aged.toml`. `make signoff` builds the first set and
the combinational cells and runs `signoff run signoff/rudas_tt.toml` on it (reports/signoff_tt.md has the last verdict),
and `make signoff-aged` builds the aged first set and runs `signoff run signoff/rudas_tt_aged.toml`
(reports/signoff_tt_aged.md).
`make liberty` writes the library without the arc comparisons, which is how signoff rebuilds it for
a planted fault (`make liberty-aged` and `make unseen-gate` do the same for the aged sample from the
runs already made), and `make reports/arcs_tt.md` writes the shipped-arc report. After a signoff run,
`rudas medians build/signoff/rudas_tt/models/reference.tt.csv` prints the median error against the
kit per cell, as in reports/signoff_tt.md.

`make report` writes the error report, reports/errors.md. For each corner it gives every cell's
fresh error against the kit from signoff's reference table (entries, median and worst entry, and
bin counts of |ours - kit| / |kit| from 0-1 % to over 100 %, delay and slew apart from
constraints), the aged error at the unseen vectors from each cell's gate file (points, the worst
against its bound, and bin counts of error over bound from 0-0.1 to over 1), and then every row of
signoff/pending, which it also prints. It reads the reference table of `make signoff` and the gate
files of `make aged-check-CELL`, and draws one PNG a histogram with matplotlib into build/report/.

`doc/studies/` holds the scripts of the studies that the documents quote; each says what it runs and
where its runs go.

`make` creates nothing outside `build/` and `.venv/`; `make venv` makes the environment alone, as
`.ci/run` does before it starts the tests and the build side by side.

## Tools

| tool | use |
|---|---|
| Python 3.11 with numpy, scipy, scikit-learn, liberty-parser, networkx, matplotlib, pytest | the `rudas` package and its tests |
| ngspice 45 with the kit's BSIM-CMG OSDI model | every measurement |
| `signoff` | the project's sign-off of the written Liberty |
| OpenSTA (`sta`) and Yosys | read the Liberty inside `signoff`; Yosys maps the counter |
| Icarus Verilog (`iverilog`, `vvp`) | simulates the mapped counter against its RTL |

`signoff` is a tool the project needs: `signoff run signoff/sample.toml` re-simulates the written
library against the kit's netlist and compares it with the kit's tables. Its last line is the verdict,
and only SIGNOFF PASS is signed off. Every Python package in the table is served by PyPI here,
liberty-parser included.

The kit is found through `$PDK_ROOT` (netlists, models) and `$FLOW_HOME` (shipped Liberty and LEF).
`config/cells.toml` names the cells and `config/corners.toml` the corners.

## Flow

| stage | command | module | output |
|---|---|---|---|
| kit and cell list | `rudas kit CELL...` | `kit` | one error naming every missing cell; L and SL cells (`_ASAP7_75t_L`, `_SL`) are looked up in their own flavour's netlist and shipped Liberty |
| netlist | `rudas netlist CELL --out F` | `netlist` | simulation copy (M to N, W dropped, parasitics kept) |
| discovery | `rudas discover CELL --json` | `switchlevel`, `discover` | pins, functions, storage, stable states, arcs |
| arc comparison | `rudas arcs CELL...` | `arccheck` | discovered arcs against the shipped tt Liberty |
| measurement | `rudas characterise CELL --task T --out F` | `measure.tasks` and one module a task | `build/tables/CORNER/parts/CELL.T.json` |
| tables | `rudas assemble CELL PARTS...` | `assemble` | `build/tables/CORNER/CELL.json` |
| Liberty | `rudas liberty`, `rudas merge` | `liberty`, `libfunction` (ff, latch and statetable groups, functions), `libcheck` | `build/lib/fresh/CORNER/CELL.lib`, `build/lib/CORNER/rudas_CORNER.lib` |
| grid study | `make grids` | `grids` | `config/grids/CELL.toml` |

Every Liberty file, the kit's and ours, is read by `rudas/libread.py`, which gives cells, pins and
timing groups with their tables under Liberty's own names, and stops a truncated or garbled file
at its file and line. `rudas/pending.py` reads `signoff/pending` for every check that consults it;
a missing list, or a row with no reason, stops the check.

The measurement package `rudas/measure/` holds a module a family: `delay` (delay and slew, and the
delay arcs), `constraint` with `flop` and `latch` (setup and hold by the flop or the latch rule, and
their arcs), `release` (recovery, removal and non-sequential checks, and their arcs), `pulse`
(minimum pulse width and its arcs), `capacitance` and `leakage`. They share `bench` (the cell under
test), `deck` (the transient deck and the `.meas` lines it reads back, each name spelled once),
`snapshot` (the write cycle into a stored state), `probe` (pass rules, their margins and search rounds), `steps`
(time-step checks), `waves` and `common`. Deck numbers are written as by hand, to twelve significant
figures (`57.25p`, `0.07`).

The tasks are `delay` (delay and slew tables), `setup`, `hold`, `pulse` (minimum pulse width),
`capacitance`, `recovery`, `removal`, `non_seq` (non-sequential setup and hold between two
asynchronous pins) and `leakage`. A task whose arcs the cell lacks writes an empty list, so every cell runs every task. Each ngspice run gets its own folder under `build/runs/` and its results are cached
under `build/cache/` by a hash of the deck, its includes, the models and the ngspice version.
`JOBS` (by default every core that `nproc` reports) bounds the ngspice processes that run at once,
over all tasks together: each holds the lock of one of `JOBS` files under `build/slots/`. Within a
task the tables, the step-check runs and the decks of each bisection round run side by side, and a
deck holds at most 10 transients whatever `JOBS` is, so the written tables do not depend on it.
`make -jN` also runs the tasks side by side. reports/budget.md has the wall times. A task prints a
line for each chunk of delay decks and each bisection round, with the transients run so far.

## Measurement

Decks come from `rudas/decks/transient.sp`. Every input is a six-point PWL whose times and levels are
parameters, so one ngspice process runs many transients with `alterparam`, `reset` and
`tran ... uic`. Each stable state is first written by a real input sequence: starting from `.ic` at
the switch-level values on every alias and inner parasitic node, one 1 ps transient runs the shortest
cycle of input moves that toggles every storage net and returns to the state (six moves for
DFFHQNx2), and every node's voltage at its end becomes the `.ic` of the measuring decks. This gives
floating stack nodes the charge a real capture leaves on them (reports/results.md, the write
cycle, gives the delay it moved). Every storage-loop and clock net is checked against its
rail 2 ps before the first input moves. Input ramps are straight, 0 to 100 % over the slew index
divided by 0.8 (the 10 to 90 % thresholds of the header). Delays are taken at 50 %, slews at 10 and
90 %, both at the last crossing.

| figure | method |
|---|---|
| delay, slew | one transient per grid point and side state; the table holds the slowest state |
| setup, hold | a search on the data-to-clock offset to 0.2 ps (root finding, below), at the lightest load of the delay grid, from the operating point with the write cycle's voltages held (below), pass when the output settles at the captured value no later than 1.1 times the relaxed clock-to-output delay; where the correct capture leaves the output where it is and the other order of the two edges moves it, pass when the output stays within 10 % of VDD of its rail from the first input move to the end, so a runt fails |
| latch setup, hold | the same search (`rudas/measure/latch.py`) against the closing edge, from a state with the latch open; an output that moves (setup, and ICGx1's hold of a falling ENA or SE, where GCLK rises with CLK after the latch closed at 1) passes when its delay from the edge that moves it, data or clock, is no more than 1.1 times its relaxed value and, once within 10 % of VDD of its new rail, it stays there to the end of the window; a held output passes when it never leaves its rail by 10 % of VDD |
| minimum pulse width | bisection on the 50 % width (narrow pulses are triangles), same pass rule, at the lightest load and a middle load (the lightest alone where the output only follows the pulse); where the output follows the pulse and returns (ICGx1's GCLK while the latch holds 1), pass when its first 50 % crossing comes no later than 1.1 times the relaxed delay, it comes within 10 % of VDD of the far rail and it ends on its starting rail. These decks start from the operating point with every `.ic` node held, not from `uic` (see below) |
| recovery, removal | the same search on the release of RESETN or SETN against the clock edge, on the release edge only (`rise_constraint` for an active-low pin), searched twice: from the write cycle's voltages held at the operating point, and from the stored state's own operating point, the reset held until its floating stack nets settle; the table keeps the greater at each point. Recovery passes by the setup rule. Removal passes when the output stays within 10 % of VDD of its reset rail from the first edge to the end of the run |
| non-sequential setup and hold | the same search, from the same two starts, between the releases of RESETN and SETN, under CLK and !CLK, each table the greater over both levels of D. Where the order of the releases leaves the output where it was, it must stay within 10 % of VDD of that rail, and where the output moves, its delay is taken from the release that moves it |
| pin capacitance | charge drawn through the source over the ramp and 20 ps after it, over the swing, in every stable state of the other pins and at every input slew of the delay grid; the greatest is `capacitance`, `rise_capacitance` and `fall_capacitance`, and the least and greatest of each edge are `rise_capacitance_range` and `fall_capacitance_range`, which OpenSTA reads as the min and max analysis's load |
| leakage | VDD times the supply current averaged from 1.8 to 2 us of a transient that holds each stable state from its write-cycle voltages, at ngspice's default current tolerance; one `leakage_power` group a state, its `when` over the inputs and outputs, and `cell_leakage_power` the mean. The written value is this average of a trapezoidal transient (ngspice's default integration, 1 ns greatest step), which rings, not the DC operating-point current: in some states of the combinational cells it lies below that current (BUFx2 with A low 97.40 against 109.50 pW, AND2x2 with A high and B low 108.39 against 122.55 pW) and in others above it (AND2x2 with A low, 7.0 and 7.8 % above), in the run of tests/test_leakage.py at commit 8bee6dc, which lists these four states as misses of its 5 % agreement |

A combinational cell (no storage loop) is measured the same way, with no clock, so only its delay,
slew, capacitance and leakage tasks find arcs. Its delay grid starts from the cell's own grid in
the kit's Liberty of its family (`config/cells.toml`, `[families]`), whose loads follow the drive
(NAND2xp5 from 0.36 to 23.04 fF), and the grid study refines it like the others'. A grid that
starts above 0.36 fF, the least first load of the kit's grids, is extended down by halving its
first load (`grids.reach_down`): a min analysis loads a cell with the lower end of each pin's
range, 0.44 fF on one DFFHQNx2 D pin, and BUFx2's kit grid from 1.44 fF missed the counter's stage
check there. A weak output
that has not reached its rail at the end of a run (one NAND2xp5 point of its first grid study,
reports/results.md) is run again with twice and then four times the settling time, the points that settled
keeping their first run. Each conditional group of a combinational arc carries its own
`timing_sense`, as the kit writes XOR2xp5 A to Y: `positive_unate` under `!B`, `negative_unate`
under `B`, and no default, since one over both would be `non_unate` (see Counter). Every timing
group with a `when` carries its `sdf_cond` (the same function in SDF's Verilog operators), and
every input pin a `max_transition`, the greatest input transition of its cell's delay tables.

A deck started with `uic` leaves the internal drain and source nodes of every BSIM-CMG instance,
which `.ic` cannot name, at 0 V, and at the first time point they take charge from any floating stack
node. Where the stimulus drives that node again this does not matter, but a clock pulse may leave it
undriven, and a pulse too narrow for the cell then passes (SDFHx2's CLK low pulse,
reports/results.md); at slow ramps the charge also moves a constraint's boundary. The pulse-width and
constraint decks therefore start from the operating point with every `.ic` node held at the write
cycle's voltage (`tran` without `uic`, start `held` in `rudas/measure/waves.py`): DFFHQNx2's D
falling hold at 320 / 320 ps was 41.29 ps in the sample written under `uic` and is 43.96 ps held.
A held write cycle is not every state a chip can start a release from: while RESETN of
DFFASRHQNx1 is low the stack nets between N4, N5 and N6 float, the write cycle leaves them near
0.45 V and a reset held longer lets them leak to about 1 mV. Each release table is therefore searched
again from the stored state's own operating point (start `settled`: `.nodeset` at the rail on
the nets the switch-level model knows, with ngspice's DC iteration limit raised to 100000, every
node at its DC voltage), and keeps the greater. Holding those nets at their rails with `.ic`
instead is not that state: net 22, which the model calls 1, sits at 0.027 V. In the records of
`make library` at e2cf401 (build/tables/tt/parts/DFFASRHQNx1_ASAP7_75t_R.removal.json and
.recovery.json), RESETN removal under (D * SETN) at 160 / 40 ps is 39.68 ps held and 49.52 ps
settled, and recovery -25.77 and -35.66 ps; the table keeps 49.52 and -25.77 ps. For SETN the
two starts lie within 0.7 ps of each other (tests/test_second_release_start.py replays both
figures). The delay, capacitance and leakage decks keep `uic`, and their second simulations
(tests/test_second_*.py), which start from an operating point, agree with them.

Gear integration with a 5 ps maximum step is used. One point of every delay arc, constraint table
and pulse-width table (the middle slews, at the lightest load) runs at 5, 2 and 1 ps, and the table
takes the first step within 0.2 ps of the 1 ps run; where neither is, 1 ps is taken if it is within 0.2 ps
of a 0.5 ps run. For a bisected figure these runs bisect to
0.05 ps. A run that aborts on the time step is
tried once at half the step and then raises. Every search probes both ends first, widens at most six
times and raises if they never straddle.

Constraint tables (setup, hold, recovery, removal and the non-sequential checks) are searched by
root finding on the pass rule's margin (`rudas/rootfind.py`). The margin is log(limit / excess):
the excess is the output's push-out past its relaxed delay, against 0.1 times that delay, or,
where the output is held, its greatest distance from its rail, against 10 % of VDD. The log makes
the margin nearly linear in the offset where the push-out or the glitch grows exponentially toward
failure. A probe whose output never reaches the captured value has no margin and counts as a fail.
Inside the bracket the next offset is the Illinois false-position point, kept 0.45 of the
resolution from either end. A bisection step comes instead after two steps running that did not
halve the bracket, or when the bracket is wider than bisection would have left it. Where the fail
end has no margin, the next offset is the secant through the last two passing probes if it falls
in the pass half of the bracket, and the middle otherwise. Each search ends as bisection does, at the passing end of a bracket no wider
than the resolution, so the two methods agree within it. A table is searched along its
anti-diagonals. The first point starts from the wide bracket, and each later one from a bracket
around the value its measured neighbours predict: the plane through three of them (plus or minus
1 ps), the line through two along an edge (4 ps) or one neighbour (10 ps). Each round is still one
deck across the points of a wave. The minimum pulse widths are bisected. `SEARCH` in `rudas/measure/common.py` names the search,
and `make bench-search CELL=...` runs both on the same tables, each in its own cache, and writes
`reports/bench_search_CELL_CORNER.md`.

## Ageing

Ageing is characterised on sampled threshold-shift vectors and fitted, not simulated at the
mission profile alone, so that the gate can judge the model at vectors it never saw.

| stage | command | output |
|---|---|---|
| sample | `rudas sample CELL` | 40 fitting and 4 check vectors, one shift a transistor, Latin hypercube on 0 to 25 mV, the profile's reach (config/ageing.toml) |
| direct runs | `rudas aged CELL --chunk N` | every delay case at the 4 x 4 subgrid (5, 20, 80, 320 ps by the loads at positions 0, 2, 4, 6), setup, hold, recovery and removal at the table corners and 160 ps, bisected together at 0.5 ps, on the zero, sampled and mission vectors |
| gate and ray runs | `rudas aged-points CELL --vector V` | the check and mission vectors off the subgrid; 0.5 and 1.5 times the mission at the last subgrid point |
| mission netlist | `rudas aged-pulse CELL`, `rudas aged-netlist CELL` | pulse width (replayed at plus and minus 1 ps), the non-sequential constraints, pin capacitance and leakage of every state on the mission-aged netlist |
| model | `rudas aged-fit CELL CHUNKS` | one ridge regression a figure on the shift vector in mV, its penalty chosen by 5-fold cross-validation with a fixed shuffle |
| gate | `rudas aged-gate`, `rudas unseen-gate` | the aged table against every direct run of the gate vectors |
| tables | `rudas aged-tables CELL` | fresh table plus predicted shift; pulse width, non-sequential constraints, capacitance and leakage as measured |
| shifts | `rudas aged-shifts CELLS` | the smallest and largest mission shift of each cell and arc kind (reports/aged_shifts_tt.md) |
| monotonicity | `rudas aged-monotone CELL` | predicted delay along 0 to 1.5 times the mission, and the direct runs on it |
| study | `make ageing-study CELL=...` (`rudas ageing-study`, `rudas ageing-study-report`) | delay runs of one cell on the 50 and 25 mV boxes, the mission vector's multiples and each transistor alone, against the plane fitted on each box (reports/ageing_study_ICGx1_ASAP7_75t_R_tt.md) |

The box is the reach of the mission profile: 1.5 times the greatest delta-VT the profile's constants
give, the end of the monotonicity ray, rounded up to 25 mV. Over 0 to 50 mV the shift is no plane
(a transistor's sensitivity moves with the other transistors' shifts), and a plane fitted there put
ICGx1's rising mission shift at 2.00 ps against 3.19 ps in ngspice; on the 25 mV box the plane gives
3.13 ps (the study's report).

The aged table is the fresh table on its full grid plus the shift predicted at the mission vector.
Between subgrid points a delay or slew shift is interpolated linearly in slew and load (not in log
index); a constraint shift is the bilinear surface through the four table corners plus a
correction that vanishes on the table's edges and meets the 160 ps point. A conditional arc with
several side states keeps the worst of its aged cases, as the fresh table does.

The unseen-vector gate is an accuracy gate. At the 4 check vectors and the mission vector it
compares the aged table, as OpenSTA interpolates it, with direct runs at every subgrid point, at
four full-grid points off the subgrid (for constraints 40 and 80 ps on each slew) and at two cell
centres per table. The worst error must be within 5 % or 2 ps, whichever is larger, for delay and
slew, and 3 ps for setup, hold, recovery and removal. A timing group that misses is left out of the aged Liberty and
`rudas unseen-gate` exits 1, which fails `make sample-aged` and CI. In `make library-aged` such
a group passes only when `signoff/pending` names it as `aged-arc/CELL/RELATED-PIN/TIMING_TYPE`
(with `@WHEN` for a conditional group) with its error, and the written-arc comparison then
accepts its absence; a listed group that no longer misses fails. reports/unseen_CELL_tt.md
has the worst error per kind, and reports/aged_shifts_tt.md the smallest and largest mission
shift of each cell and kind. A mission vector with a shift outside the sampled box is printed as
model extrapolation by `rudas aged-tables`. A delay that falls along the ray fails
`rudas aged-monotone` unless `signoff/pending` lists it as `monotone/CASE/TABLE`.

## Counter

`sta/counter.v` is a 4-bit counter whose enable gates its clock through ICGx1 (enable to ENA, the
test enable SE a port of its own, held low in use, GCLK clocking the four flops). `make
sta/counter_mapped.v` maps it with Yosys (`sta/map.ys`): `dfflibmap` onto DFFHQNx2 and `abc` onto
our combinational cells, reading only our Liberty (`LIBERTY`, by default `build/lib/tt/rudas_tt.lib`,
merged into one file first). Yosys keeps its Liberty conversion for ABC under `TMPDIR` and has been
seen here to reuse one made from other files, so each mapping runs with a fresh private `TMPDIR`
under `build/yosys/`; ABC runs its `map` mapper, as its default `&nf` has crashed here on a single
gate. `make counter-check` maps again and holds both the new and the committed netlist to our cells
and pins (`rudas/counter.py`), then simulates each with Icarus Verilog against the RTL over 200
seeded cycles of random enable, SE raised one cycle in eight, from a common seeded start, using
Verilog models written from our Liberty functions and storage groups (`rudas/cellmodels.py`). A
mismatch, an unknown start or a count never reached fails.

`make counter-paths` times the mapped counter (`rudas/pathcheck.py`, LIBERTY merged into one file).
OpenSTA (`sta/paths.tcl`) reads it with `sta/counter.sdc` (a 500 ps clock, 20 ps input transition, 1
fF on each count bit, test enable held at 0) and reports, for every flop's D pin, each edge and each
of max and min, its paths worst first, with the clock path through ICGx1 expanded. The same counter
runs at transistor level in ngspice (`rudas/counterspice.py`, deck `rudas/decks/counter.sp`): every
cell instance is the kit's subcircuit, the count starts at 0 from `.ic` on every node (each cell's
write-cycle voltages for its state, read from the same Liberty functions that give the count), and
40 rising clock edges come at the SDC's period and ramp, each enabled with a chance of 0.75 (seed
1; 31 are, so every count is left once or more). For each reported end the worst OpenSTA path that
a cycle of the run drives, every pin making its edge no earlier than the pin before it, is held to
10 % over the whole path (`rudas/paths.py`), from the clock's 50 % point at its
port to the endpoint's; an end no cycle drives, or that either side lacks, fails. Each stage of
those paths is then run on its cell alone with the delay task's deck at OpenSTA's input slew and
output load and the side levels the run had (`rudas/stages.py`), against OpenSTA's increment, to 2 %
or 0.5 ps. OpenSTA writes the counter's SDF (`sta/sdf.tcl`, conditional arcs
under `COND` from the Liberty's `sdf_cond`), and a fresh session reads it back, with no warning and
every arc annotated. The run also gives each net's share of time above half of VDD, written to
`build/stress/counter_activity.toml` with each instance's pins, for the ageing of the combinational
cells. The last run's tables are in `reports/paths_tt.md`, and reports/results.md says where
OpenSTA lies late and why. The gate is held on the whole paths, from the clock's port to each D
pin; the clock arrival is reported beside them and not gated apart.

An XOR2xp5 or XNOR2xp5 arc is written as two conditional groups of opposite sense with no default,
as the kit writes them: OpenSTA takes a `non_unate` default beside the groups, and an early run with
one put twice the delay on an XNOR2xp5 stage (reports/results.md).

## Two-stage check

Pin capacitance is written with `rise_capacitance_range` and `fall_capacitance_range`, and OpenSTA
3.1.0 takes the lower end for min analysis and the upper end for max. `make two-stage`
(`rudas/twostage.py`) checks on a small design whether that brackets a transistor-level run. In
`sta/twostage.v` the clock gate ICGx1 drives the clock pins of four DFFHQNx2, each with its own D
and a 1 fF load on QN, and `sta/twostage.sdc` gives a 500 ps clock with a 20 ps input transition,
ENA held high and SE low. OpenSTA (`sta/twostage.tcl`) prints the min and max arrival of GCLK
rising and of each QN rising and falling. The ngspice run (`rudas/decks/twostage.sp`) wires the
kit's subcircuits as the netlist does and clocks them three times. The first edge sets the flops
and each later edge flips them, two each way, so every QN rises once and falls once. The run starts
from `.ic` on every node, because the DC operating point comes out as NaN. Every min arrival must
lie at or below the run and within 10 %, and every max arrival at or above it and within 10 %. A
miss is held against the `range/two-stage` row of `signoff/pending` in the same way as the derate
check. LIBERTY is given as for the counter, for example `make two-stage
LIBERTY="build/lib/fresh/tt/DFFHQNx2_ASAP7_75t_R.lib samples/tt/ICGx1_ASAP7_75t_R.lib"`, and the
report is written to `build/reports/two_stage_tt.md`.

In the run of reports/two_stage_tt.md (CI's `make two-stage` at commit f3346d0, on the fresh
sample, whose DFFHQNx2 CLK has a rise range of 0.4646 to 0.4834 fF, and the committed ICGx1 sample) GCLK rose 19.85 ps after the clock in ngspice, against 22.10 ps for min and
22.41 ps for max in OpenSTA. GCLK therefore misses on both sides, and every QN min lies 0.03 to
1.07 % above the run, while every QN max passes.

## Aged counter and derates

The counter's combinational cells are aged by the counter itself. `rudas
counter-stress` reads `build/stress/counter_activity.toml` and takes the share of time each input
net of a combinational instance spends above half of VDD as that pin's probability, the inputs drawn
independently as the stress stage draws a cell without a clock, so each transistor gets its alpha
and delta-VT from the mission profile's BTI constants and stress time
(`build/stress/counter_aged.json`). The flops and the clock gate keep the mission profile's vector,
the one their aged Liberty is made for. Where one cell has several instances, its aged model takes
the greatest shift of each transistor over them, so no instance is stressed more than the model;
the report names the instance behind each transistor, and says where one instance holds them all.
Each cell is then characterised whole on that aged copy by the fresh tasks (`rudas characterise
CELL --counter-stress FILE`) into `build/lib/aged/tt_aged/CELL.lib`, which joins `rudas_tt_aged`.
AND2x2, OR2x2 and XOR2xp5 are not in the counter, so no activity ages them.

`make counter-aged` times the counter with the aged library (the aged flop and clock gate named by
`AGED_LIBERTY`, the aged combinational cells added) against the same ngspice run as the fresh
counter, with every instance its own aged copy of its cell (`rudas/agedpaths.py`), under the same
10 % gate and the same stage check against each cell alone at the shifts of its aged model. It
also writes two derate files with `rudas derate` from the fresh and the aged Liberty, both
`set_timing_derate -cell_delay` lines only, with a late and an early line per input edge. OpenSTA
picks a cell-delay derate by the edge at the arc's input, not its output, so a negative-unate arc's
`cell_fall` sits under the `-rise` line, and a clock edge's arcs sit under that edge.

- **The library file** (`rudas/derate.py`, `build/sdc/rudas_tt_aged_derate.sdc`) has a line per
  library cell and edge. Late is the largest aged-to-fresh ratio over the delay tables and grid
  points behind it, never below 1.0. Early is the smallest, never above 1.0. Ratios are taken only
  where the fresh delay is at least 5 ps and are rounded outward to four places; the arcs behind
  each line are named in the comment above it. It bounds every grid point, so it is loose where a
  design runs. The committed `samples/sdc/rudas_tt_aged_derate.sdc` and `reports/derate_tt.md` are
  written by `rudas derate` from the committed samples/tt and samples/tt_aged, and
  `tests/test_derate.py` checks that the SDC equals a rewrite from them line for line.
- **The design file** (`rudas derate --design sta/counter_mapped.v --design-out F`,
  `rudas/derateinstances.py`, `build/sdc/counter_tt_aged_derate.sdc`) has a line per instance and
  edge (`[get_cells {NAME}]`). Each arc's ratio is taken at the input slew and output load that the
  fresh OpenSTA run gives it (`report_dcalc` in `sta/dcalc.tcl`, max analysis for late and min for
  early), interpolated as OpenSTA interpolates; the writer stops unless each of its fresh lookups
  equals OpenSTA's own table value to 0.001 ps. Late is the largest ratio over the instance's arcs
  of that edge and early the smallest, with the library file's floors.

Constraint ageing is an additive shift per arc in the derate report, and the library file says so.
The fresh library is then timed with each file against the aged run. With the design file, a max
path must lie at or above the run and a min path at or below it (the early derates bound the
earliest arrival), each within 10 %. With the library file the paths must lie on the same sides,
at any distance.

The last run's figures are in reports/paths_aged_tt.md and reports/derate_counter_tt.md (both
derate files, the ratio behind every line), and summed up in reports/results.md. In CI's run the design file passes: every max path lies 3.17 to
9.27 % above the aged run and every min path 1.68 to 5.80 % below it, so the derate SDC is released
(`derate/sdc` is closed). The library file lies on the same sides, from -5.80 to +14.58 %.

## Sign-off and CI

`.ci/run` builds the environment, runs `make test`, `make sample`, `signoff run
signoff/sample.toml` and beside it `make counter-check` and `make counter-paths` on the cells it
has just built with the committed ICGx1 sample, `make sample-aged AGED_CUT=ci` and `signoff run
signoff/sample_aged.toml` and beside it `make counter-aged` (the committed aged ICGx1 with the aged
cells just built), and prints `signoff/pending`. CI's aged build is cut by constraint group, to keep CI within an hour on
two cores: `AGED_CUT=ci` ages delay, slew and setup of DFFHQNx2 on every vector and point and
does not run hold, which is left out of that Liberty and named as such by the arc comparison
(`--unbuilt-kinds`); its files end in `_ci`, and `samples/tt_aged_ci` holds that cut. The aged
configuration reads each cell's aged netlist (`netlist = "build/netlist/{corner}/{cell}.sp"`, the
mission-aged one of a flop, the counter-aged one of a combinational cell) and names the corner
`unlike_kit`, so its reference check against the kit's fresh tables is not applicable. The committed samples
`samples/tt/DFFHQNx2_ASAP7_75t_R.lib`, those of the eight combinational cells and
`samples/tt_aged_ci/DFFHQNx2_ASAP7_75t_R.lib` and the five aged combinational cells under
`samples/tt_aged` are made by `make sample` and `make sample-aged AGED_CUT=ci` and are compared
with the builds by signoff's `rebuilt` check.
The six aged first-set samples and the aged AND2x2, OR2x2 and XOR2xp5 under `samples/tt_aged`
are made by `make library-aged`, which CI does not run (about 14 core-hours, reports/budget.md);
`tests/test_second_recovery.py` and `tests/test_second_aged.py` replay them. The review of the
plan and what covers each finding is in `doc/design_review.rst`, and the run costs are in
`reports/budget.md`.
