# Run budget

Figures of the CI sample, DFFHQNx2_ASAP7_75t_R at tt, on this machine (AMD EPYC, ngspice 45, one
thread per ngspice process). Every build was made from a fresh clone with an empty cache.

## Cost per transient

One deck of 49 transients, run alone on one pinned core, median of three runs after a warm-up, from the
decks that `make sample` wrote at commit bd8c4da.

| deck | step | wall | per transient |
|---|---|---|---|
| two-edge delay deck, CLK rise to QN rise, the whole 7 x 7 grid (`delay/CLK_rise_QN_rise_s1/part0`) | 2 ps | 9.23 s | 0.19 s |
| constraint window, D rise setup, bisection round 3 over the 7 x 7 grid (`setup/D_rise_constraint_1/round3/part0`) | 5 ps | 5.29 s | 0.11 s |

The delay deck costs more per transient because its stop time grows with the load (8 ps per fF after
the edge) and it runs at 2 ps.

## Transients per table

From the task results of `make sample` at commit ef9a373 (`build/tables/tt/parts/*.json`, the build
with one job). Each task also runs one write cycle per stable state it uses (the state snapshot),
counted here as one transient. Every deck holds at most 10 transients, whatever the number of jobs.

| task | tables | transients | ngspice runs | per table |
|---|---|---|---|---|
| delay | cell_rise, rise_transition, cell_fall, fall_transition (two cases of 49 points) | 103 | 15 | 49 a case, 3 for the step check |
| setup | rise_constraint, fall_constraint | 1510 | 225 | 49 relaxed and 665 probes in 14 rounds, and the step check; rise_constraint runs at 2 ps |
| hold | rise_constraint, fall_constraint | 1494 | 208 | as setup, both at 5 ps |
| pulse | min_pulse_width rise and fall under D and !D | 972 | 287 | 7 relaxed and 91 probes in 13 rounds at each of two loads, and 46 for the step check |
| capacitance | CLK and D, rise and fall | 24 | 18 | one transient per stable state and pin |

In all, 4103 transients. The step checks bisect to 0.05 ps at 1, 5 and, where 5 ps misses, 2 ps. With
more than one job the three step-check runs of a table start together, so the 2 ps run is made even
where 5 ps passes (4147 transients with 2 or 8 jobs); the values written are the same.

A constraint point costs one relaxed run and 13.6 probes on average. The bisection floor for the
same brackets is also 13.6: both end probes (R6) and then ceil(log2(width / 0.2 ps)) steps, where the
bracket width is 250 ps plus both ramps, which gives 13 to 15 probes a point over the 7 x 7 grid.

## Wall time of `make sample`

Each from a fresh clone with an empty cache, at commit ef9a373. `make` runs one `rudas characterise`
per task; within a task the tables, the step-check runs and the decks of each bisection round run side
by side, and the lock files under `build/slots/` hold the number of ngspice processes over all tasks
to `JOBS` (by default the number of cores `nproc` reports, which `taskset` narrows).

| command | wall | CPU (user + sys) | speed-up |
|---|---|---|---|
| `taskset -c 0 make JOBS=1 sample` | 14 min 52 s (892 s) | 891 s | 1 |
| `taskset -c 1,2 make -j2 sample` | 8 min 10 s (490 s) | 967 s | 1.82 |
| `make -j8 sample` (all 8 cores, nothing else running) | 2 min 31 s (151 s) | 1037 s | 5.92 |

The three builds wrote the same Liberty file, byte for byte, as samples/tt/DFFHQNx2_ASAP7_75t_R.lib.
The one-job and two-job builds ran at the same time on separate cores. What keeps the speed-up
below the number of cores is mostly the CPU time itself, which grows as more cores are busy: by 8.5 %
with two and 16 % with eight. Dividing the CPU time by the cores gives 484 s for two and 130 s for
eight, so the cores stood idle for about 6 s and 21 s. That idle time is the serial tail, the last
bisection rounds of the widest tables, where one round is one deck.

Earlier figures, from before the decks were split across the workers (the same Liberty file as at
ef9a373 up to the state snapshot):

| command | commit | wall | CPU (user + sys) |
|---|---|---|---|
| `taskset -c 0,1 make -j2 sample` | bd8c4da | 8 min 10 s | 740 s |
| `make -j8 sample` (all 8 cores) | 646a991 | 4 min 28 s | 723 s |
| `taskset -c 0,1 make -j2 sample` | 1b41c35 | 8 min 48 s | 856 s |

## The first set at tt

Transients per cell and task of `make library` at commit 91c3078 and of SDFHx2's tables at the same
sources (the counts that `rudas characterise` prints, which include cached runs). The step check now
runs each delay arc's first table whole at 1, 2 and 5 ps, and each constraint table at its centre
and four corners, which adds to the earlier counts (DFFHQNx2: 4167 at commit 57e8b06, now 5656).

| cell | delay | setup | hold | pulse | capacitance | recovery | removal | non_seq | all |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2 | 296 | 1934 | 2018 | 1384 | 24 | 0 | 0 | 0 | 5656 |
| DLLx1 | 592 | 1934 | 1964 | 692 | 18 | 0 | 0 | 0 | 5200 |
| DHLx1 | 592 | 2018 | 1964 | 692 | 18 | 0 | 0 | 0 | 5284 |
| ICGx1 | 742 | 3739 | 3611 | 2866 | 48 | 0 | 0 | 0 | 11006 |
| SDFHx2 | 596 | 11600 | 11600 | 5585 | 160 | 0 | 0 | 0 | 29541 |
| DFFASRHQNx1 | 1682 | 2018 | 2018 | 4148 | 100 | 2018 | 1934 | 8236 | 22154 |

Every deck changed when the current tolerance went to 100 pA, so all six cells were rebuilt from an
empty cache: `make -j16 JOBS=8 library` with SDFHx2 in it, from 01:37 to 03:03 on all eight cores,
stopped and restarted twice for the step-check changes and sharing the machine with the study runs
and tests, so about 80 minutes is an upper bound.

SDFHx2 was the cell that did not finish before. One transient of its hold deck took 5.2 s at the
default 1 pA current tolerance, because Newton needed about 21 iterations a time point (21372 at
997 time points), and 0.25 s at 100 pA (819 iterations at 316 time points), with the output crossings
0.006 ps apart. On a DFFHQNx2 setup transient the same change took 4.5 iterations a time point to 3.0
and 0.20 s to 0.15 s.

## The whole tt library from an empty cache

`make -j12 JOBS=8 library` at commit 8dd1589 (bisection), the 14 cells of `rudas_tt` with the
shipped-arc comparisons, from an empty cache on all eight cores at `nice 10`, beside the
root-finding work of issue 28 (its benchmarks and one CI run on two pinned cores): 86 min 29 s of
wall time and 8.12 core-hours of user and system time (29,242 s, read from the process times of
the make that ran it). The parts give 89,428 transients in 18,031 ngspice runs:

| task | transients |
|---|---|
| delay | 12,860 |
| setup | 23,243 |
| hold | 23,175 |
| recovery | 2,018 |
| removal | 1,934 |
| non_seq | 8,236 |
| pulse | 15,318 |
| capacitance | 2,532 |
| leakage | 112 |

The five constraint tasks hold 58,606 of them, and capacitance grew with the ranges (every
stable state at every input slew of the delay grid). The last 20 minutes ran DFFASRHQNx1's
non-sequential tables on a few cores, as before.

## Constraint search: bisection against root finding

`make bench-search CELL=...` (rudas/benchsearch.py) measures one cell's setup and hold tables,
with their step checks, by both searches from empty caches of their own, and its aged setup and
hold at the corners and 160 ps at the mission vector and two fitting vectors, on the fresh parts
of the full build at 8dd1589. Root finding is the commit's default search, so these are the figures
of `make library` from that commit on. DFFHQNx2 at commit 51d655d, two jobs, beside the aged
library build (reports/bench_search_DFFHQNx2_ASAP7_75t_R_tt.md):

| tables | bisection | root finding |
|---|---|---|
| fresh setup, 2 tables of 49 points: transients, core-seconds | 1934, 423 | 914, 229 |
| fresh hold, 2 tables: transients, core-seconds | 2018, 609 | 938, 295 |
| fresh probes a point (step checks and relaxed run aside), mean and most | 13.57, 15 | 5.26 to 5.32, 11 |
| aged setup and hold, 20 figures a vector: transients a figure | 9.20 to 10.20 | 7.50 to 8.20 |
| greatest difference, fresh and aged | | 0.174 ps, 0.289 ps |

ICGx1 at the same commit (reports/bench_search_ICGx1_ASAP7_75t_R_tt.md): fresh setup 3739
transients and 723 core-seconds by bisection against 1824 and 350, hold 3608 and 709 against 2566
and 444. Root finding took 5.89 probes a point on setup and 6.44 on the hold tables it searched;
ENA's hold fall table, whose rule (the moving GCLK settles and stays) has no continuous measure,
is bisected in both runs at 13.57. The greatest fresh difference is 0.354 ps, in SE's setup rise
under !ENA, whose step checks chose 2 ps by bisection and 5 ps by root finding (both within the
check's 0.2 ps of the 1 ps run, read back from the same runs' cache at commit bd0db23); over the
tables that ran at the same step it is 0.162 ps. Aged, the greatest difference is 0.395 ps.

Fresh, the transients and core-seconds halve. The step checks are now about a third of what is
left (5 points at 3 steps a table, searched to 0.05 ps). Aged, the brackets around the fresh value
(plus or minus 2 ps and 0.8 ps a mV of the vector's largest shift) are searched from an outright
fail at their low end, and a probe near the limit runs longer, so the core-seconds hardly move.

## The combinational cells at tt

Transients per cell of the delay, capacitance and leakage tasks at the sources of bde5328 (the
counts that `rudas characterise` prints in `make library`), with the delay grid the grid study left
in config/grids. The delay task holds nearly all of them: each arc's step check runs its first
table whole at 1, 2 and 5 ps, then every case runs the table once.

| cell | grid | delay | capacitance | leakage | all |
|---|---|---|---|---|---|
| INVx1 | 9 x 12 | 650 | 4 | 2 | 656 |
| BUFx2 | 7 x 7 | 296 | 4 | 2 | 302 |
| NAND2xp5 | 9 x 12 | 1303 | 12 | 4 | 1319 |
| NOR2xp33 | 9 x 11 | 1364 | 12 | 4 | 1380 |
| AND2x2 | 7 x 7 | 591 | 12 | 4 | 607 |
| OR2x2 | 7 x 7 | 591 | 12 | 4 | 607 |
| XOR2xp5 | 9 x 11 | 1684 | 12 | 4 | 1700 |
| XNOR2xp5 | 9 x 10 | 1461 | 12 | 4 | 1477 |

In all, 8048 transients, about twice DFFHQNx2's delay, setup and hold of the earlier sample, but
short ones: AND2x2 with INVx1 took 28 s of wall and 97 core-seconds in one `make -j9 JOBS=4` from an
empty cache, beside four grid studies. CI builds all eight fresh in `make sample`.

## Direct aged runs of DFFHQNx2 at tt

`make aged-runs` runs 46 vectors: the zero vector, the 40 fitting and 4 check vectors of
config/ageing.toml, and the mission vector. Each vector costs its own write cycles (the aged
netlist changes every deck), the two CLK to QN cases at the 4 x 4 subgrid at 1 ps, and setup and
hold, both edges, at five points bisected at 0.5 ps. A sampled vector takes 256 transients. The
46 vectors take 11636 transients (`rudas aged` counts).

| command | commit | wall | CPU (user + sys) |
|---|---|---|---|
| five `rudas aged --chunk N --jobs 2` side by side on two cores (`taskset -c 2,3`), empty cache | 364c0d7 | 32 min 34 s | 65.0 min |
| `taskset -c 2-7 make -j5 JOBS=6 aged-runs` on six cores, empty cache, beside `rudas aged-pulse` | the sources of cb21dc0 | 10 min 38 s | 51.5 min |

So the aged vectors of DFFHQNx2 cost about 65 core-minutes, and 33 minutes of wall time on two
cores, as they were at 364c0d7.

One vector alone on one pinned core (`rudas aged` on fit05, fit06 and fit07 from an empty cache, at
the sources of 084de9e, where the 160 ps point of each constraint table was still bisected apart from
the four corners):

| what the vector runs | transients | wall |
|---|---|---|
| delay and slew only | 34 | 11.1 s |
| and setup | 146 | 36.9 s |
| and setup and hold | 256 | 67.2 s |

Since 9a0d4a4 the five constraint points of a table are bisected together, one deck a round, and
the gate's points at the check and mission vectors the same way (six a table). The values are the
same to the bit (reports/unseen_DFFHQNx2_ASAP7_75t_R_tt.md did not move). `make -j8 JOBS=8
sample-aged` on all eight cores after `make sample`, with the delay and pulse decks already in the
cache, took 6 min 37 s and 48.5 core-minutes at those sources.

## The aged first set at tt

Transients per cell of `make -k -j40 JOBS=8 library-aged` at commit abee2eb, counted by `rudas aged`
and `rudas aged-points` (each counts the transients its vectors take, cached or not). The regression
runs are the zero, 40 fitting, 4 check and mission vectors at the subgrid (delay and slew at 4 x 4,
every setup, hold, recovery and removal table at its corners and 160 ps); the gate runs are the
check and mission vectors off the subgrid, the ray runs 0.5 and 1.5 times the mission at one point.
`rudas aged-pulse` then measures pulse width, the non-sequential constraints, pin capacitance and
leakage on the mission-aged netlist with the fresh tasks; it records no count, so the last column
gives the same tasks' fresh count from the fresh tables' parts.

| cell | regression | gate | ray | all direct runs | mission-netlist tasks (fresh count) |
|---|---|---|---|---|---|
| DFFHQNx2 | 11636 | 1352 | 8 | 12996 | 1416 |
| DLLx1 | 12690 | 1352 | 16 | 14058 | 716 |
| DHLx1 | 12705 | 1352 | 16 | 14073 | 716 |
| ICGx1 | 24114 | 2614 | 28 | 26756 | 2926 |
| SDFHx2 | 66504 | 7952 | 32 | 74488 | 5728 |
| DFFASRHQNx1 | 34651 | 3169 | 68 | 37888 | 12504 |

SDFHx2 costs most, with six minterms of setup and hold on each of D, SI and SE. DFFASRHQNx1's
mission-netlist tasks include its non-sequential tables (8236 transients fresh), whose step checks
run down to 0.25 ps.

The whole build ran from 01:43 to 03:32 on all eight cores: 108 min 59 s of wall time and 835
core-minutes (813 user, 22.5 system). It is not a build from an empty cache: DFFHQNx2's runs were
in the cache from earlier builds, and two starts stopped within the first 14 minutes (one to
queue the spice slots behind a gate file, one to measure the non-sequential constraints on the
mission-aged netlist instead of regressing them) left their finished runs in the cache. The
last 10 minutes ran DFFASRHQNx1's non-sequential tables alone on two or three cores. Shared by
transients, the 835 core-minutes come to about 0.26 core-seconds a transient, or roughly 65
core-minutes for DLLx1 and DHLx1 each, 130 for ICGx1, 355 for SDFHx2 and 220 for DFFASRHQNx1;
this is a share by count, not a measurement per cell. A full aged tt library on eight cores is
therefore a little under two hours, about 14 core-hours.

Before the slot gate, every thread that waited for a spice slot looked at all eight slot files
every 20 ms; with 40 `rudas` processes under make that took about a fifth of the machine in
system time. Waiters now queue on one gate file and only the first looks for a free slot.

## Four aged first-set cells from an empty build folder

`make -k -j24 JOBS=8 aged-check-DFFASRHQNx1_ASAP7_75t_R aged-check-DLLx1_ASAP7_75t_R
aged-check-DHLx1_ASAP7_75t_R` at commit 2750588 in one build folder, from 22:59, with
`nice -n 19 make -k JOBS=6 aged-check-SDFHx2_ASAP7_75t_R` (later JOBS=8) in a second folder beside
it. Each target builds the cell's fresh tables first. File times of the build:

| part | done at |
|---|---|
| fresh tables: DHLx1, DLLx1, DFFASRHQNx1 | 23:27, 23:31, 23:46 |
| DHLx1 aged Liberty and gate | 23:58 |
| DLLx1 aged Liberty and gate | 00:23 |
| SDFHx2 fresh tables (second folder) | 00:40 |
| DFFASRHQNx1 aged vectors | 27 of 46 at 01:47, 35 of 46 at 02:35, when the build was stopped |

Every make was stopped once at 00:03 and started again at 00:04 (finished decks came from the
cache), and from 00:51 to 01:30 a CI run took two of the eight cores (`.ci/run` at e165539 on a
clean clone, pinned to cores 0 and 1: `make test` 1318 passed, 10 xfailed and 1 xpassed in 1871 s,
and signoff of the fresh sample passed its first five checks before the run was stopped to give
its cores back to the build). The fresh tables of the
four cells wrote Liberty equal byte for byte to samples/tt. DFFASRHQNx1's aged vectors ran beside
its `rudas aged-pulse` (the non-sequential tables on the mission-aged netlist), at about a
quarter of a vector a minute on eight cores; DHLx1 took 59 minutes and DLLx1 84 minutes (with the
stop at 00:03) from an empty folder on a shared machine.

`.ci/run` at 250eaa3 on a clean clone with an empty HOME, pinned to cores 0 and 1, with this build on
cores 2 to 7 until 02:35, ended with exit 0 in 4907 s (82 minutes, over CI's hour): tests done at
2100 s (1318 passed, 10 xfailed, 1 xpassed, 1900 s in pytest), the fresh sample signed off at 2508 s,
the aged sample built at 4632 s and signed off at 4907 s. This host was slower than the one of the
e9cb8b0 run: alone on one core, the two cases of `tests/test_icg.py::test_clock_edge_against_a_second_deck`
took 148 s, against 42 and 48 s each in that CI beside `make sample`.

`nice` alone did not hold the second folder back: each make was started under `setsid`, and the
kernel's autogroup scheduler shares the cores between sessions before it reads nice values, so
SDFHx2's nice-19 runs took about half the cores until its session's autogroup was set to 19
(`echo 19 > /proc/PID/autogroup`).

## SDFHx2 and DFFASRHQNx1 finished from the stopped folders

Both build folders of the section above were still on disk, with their ngspice caches, on
2026-12-26. `make -k -j24 JOBS=8 aged-check-DFFASRHQNx1_ASAP7_75t_R` at commit 62cb7a0 (whose
rudas sources are those of 2750588) started at 04:26 and read the decks already run from the
cache; `make -k -j24 JOBS=8 aged-check-SDFHx2_ASAP7_75t_R` started at 04:27 in the second
folder, its session's autogroup at 19 until 06:05 and at 0 after. File times:

| part | done at |
|---|---|
| DFFASRHQNx1 aged vectors (the chunks) | 04:48 to 04:59 |
| DFFASRHQNx1 model and gate (33 of 33 groups pass) | 05:02 |
| DFFASRHQNx1 `rudas aged-pulse` (its last non-sequential bisections ran one deck at a time) | 06:13 |
| DFFASRHQNx1 aged Liberty, pulse widths replayed, monotone along the ray | 06:14 |
| SDFHx2 aged vectors (the chunks) and `rudas aged-pulse` | 06:39, 06:40 |
| SDFHx2 model, gate (19 of 19 groups pass) and aged Liberty | 06:44 |

DFFASRHQNx1 took 108 minutes from the stopped folder, 60 of them with one to four decks running
while its last non-sequential tables bisected; SDFHx2's aged runs took 137 minutes beside it, at
autogroup 19 until 06:05. Starved at autogroup 19, SDFHx2's
`rudas aged-points` for check3 stopped when `ngspice -v` did not answer within 60 s
(rudas/spice.py), and make went on with `-k`; the target was made alone at 06:04 from the cache, and
`make aged-check-SDFHx2_ASAP7_75t_R` was run again at 06:45 for the gate and the checks.

## The aged sample in CI

CI builds the aged sample by its cut (`make sample-aged AGED_CUT=ci`, design review R20):
DFFHQNx2's delay, slew and setup regressed on every vector and gate point, and its pulse width,
pin capacitance and leakage on the mission-aged netlist; hold is not run and is left out of that
Liberty. The gate adds 5 vectors at 6 delay points and 6 constraint points a table, the ray 2
vectors at one point (4 transients each). With hold cut, a fitting vector costs 146 transients.
`make -j8 JOBS=6 sample-aged AGED_CUT=ci` at commit 08f9a26, from the fresh sample's cache with the
counter's aged combinational cells building beside it on three more jobs: 6 min 11 s of wall time,
1650 s of user and 61 s of system time. The whole cell, hold included, took 28.4 to 32 minutes of
wall time on two cores in the CI runs below.

The counter's five combinational cells aged from its activity (`make counter-aged-cells`) took
4 min 40 s of wall time on three jobs beside it (the five cells' nine tasks each, on their aged
copies), and `make counter-aged` (the aged counter run of one ngspice process, 24 aged stages,
two OpenSTA reports and the derates) 1 min 34 s on four jobs.

## The counter's timed paths at tt

`make counter-paths` on build/lib/tt/rudas_tt.lib at commit ed5aede, with nothing else running:
1 min 35 s of wall time and 1 min 37 s of user time, nearly all of one core: the transistor-level
counter over 40 clock edges at a 1 ps step (20.2 ns) is a single ngspice process, and the other
runs (OpenSTA for the paths and the SDF round trip, the 22 direct stage runs of one transient each)
were not timed apart. The write cycles of the states the counter starts from were in the cache
after the library build. In CI it runs on one job beside `signoff run signoff/sample.toml`.

## CI

`git clone . /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit
e9cb8b0, the first with the settled start run once at a DC iteration limit of 100000, beside
`make aged-check-CELL` of DFFASRHQNx1, DLLx1, DHLx1 and SDFHx2 with three ngspice processes on the
other six cores, ended with exit 0 in 46 min 40 s (86 core-minutes of user time). The times
`.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample`, with `make test` beside it (1291 passed, 10 xfailed, 1 xpassed, 1077 s in pytest) | 1230 s | 20 min 30 s |
| `signoff run signoff/sample.toml` (seven faults in 216 s), with the counter and the two-stage check beside it | 1459 s | 3 min 49 s |
| `make -j2 sample-aged AGED_CUT=ci` | 2620 s | 19 min 21 s |
| `signoff run signoff/sample_aged.toml` (eight faults in 171 s), with `make counter-aged JOBS=1` beside it | 2800 s | 3 min |

The aged non-sequential bisection of `tests/test_second_aged_direct.py` took 2000 s in the CI of
commit d931665: on two aged DFFASRHQNx1 states the settled operating point failed at a limit of
10000 after about 60 s of gmin and source stepping, failed again at half the time step, and then
converged at 100000 in about 8 s, in every bisection round. Run alone on two cores at 393e1af it
took 176 s.

The run before it:

`.ci/run` at commit f36b88f, the first with the constraint decks started from the operating point
(the held and the settled start) and ICGx1's falling-enable hold under the push-out rule, in a
clean clone with an empty HOME on two pinned cores, with its test and aged-signoff exits ignored
(one test and the aged sample's `rebuilt` check failed on the aged samples not yet rebuilt), beside
`make library-aged` and signoff's fresh tt run on the other six cores. The times `.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample`, with `make test` beside it (1295 tests, 1519 s in pytest) | 1793 s | 29 min 53 s |
| `signoff run signoff/sample.toml` (seven faults in 292 s), with the counter and the two-stage check beside it | 2102 s | 5 min 9 s |
| `make -j2 sample-aged AGED_CUT=ci` | 3426 s | 22 min 4 s |
| `signoff run signoff/sample_aged.toml` (eight faults in 176 s), with `make counter-aged JOBS=1` beside it | 3613 s | 3 min 7 s |

It took 60 min 13 s, past the 60 minutes of the rules, under more load than the runs below: the
run at 5bb3507 beside the fresh library build alone ended its first step at 1368 s (tests 1164 s
in pytest) and stopped there on three failing tests. The slowest tests of the run at f36b88f are
the aged non-sequential bisection (252.68 s, now searched from both release starts), ICGx1's two
clock-edge decks (115.79 and 107.26 s) and DFFHQNx2's hold replays from the operating point
(103.79 and 76.30 s). No run on two otherwise idle cores was made.

The run before it:

`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit
91484dc, the first with constraint search by root finding, on two pinned cores, beside the full
aged library build of commit 8dd1589 on all eight cores at `nice 10`. The times `.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample`, with `make test` beside it (1247 tests, 6 strict xfails) | 1049 s | 17 min 29 s |
| `signoff run signoff/sample.toml`, with the counter and the two-stage check beside it | 1353 s | 5 min 4 s |
| `make -j2 sample-aged AGED_CUT=ci` | 3033 s | 28 min 0 s |
| `signoff run signoff/sample_aged.toml`, with `make counter-aged JOBS=1` beside it | 3260 s | 3 min 47 s |

It ended with exit 0 in 54 min 20 s. Against the run at 6f7e77b below, the fresh sample and the
tests end 5 min 18 s sooner; the aged sample, whose runs are mostly delay and whose setup searches
gain little, took 3 min 12 s longer beside the aged build. The run at 61a461d, with root finding
on flop rules alone and beside the fresh library build, ended with exit 0 in 55 min 7 s.

The run before it:

`git clone . /tmp/ci2 && cd /tmp/ci2 && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit
6f7e77b, which adds the capacitance ranges, the two-stage check beside the sample's signoff and the
design derate file to the aged counter, on two pinned cores, with `make library JOBS=6` and the
ICGx1 probe runs of the ageing model (issue 27) on the other six cores. The times `.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample` (nine cells), with `make test` beside it (1163 tests, 6 strict xfails, 698 s in pytest) | 1367 s | 22 min 47 s |
| `signoff run signoff/sample.toml` (seven faults in 238 s), with `make counter-check`, `make counter-paths JOBS=1` and `make two-stage JOBS=1` beside it | 1618 s | 4 min 11 s |
| `make -j2 sample-aged AGED_CUT=ci` (DFFHQNx2 without hold, and the five aged combinational cells) | 3106 s | 24 min 48 s |
| `signoff run signoff/sample_aged.toml` (seven faults in 180 s), with `make counter-aged JOBS=1` beside it | 3293 s | 3 min 7 s |

It ended with exit 0 in 54 min 54 s (101.7 core-minutes of user time, 5.6 of system time), inside
the 60 minutes of CI and 4 min 54 s past the 50 the architecture aims at. The run below, at 4542abc
with a second CI run beside it, took 49 min 42 s.

The run before it:

`git clone . /tmp/ci2 && cd /tmp/ci2 && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit
4542abc on two pinned cores of this machine (AMD EPYC, KVM, 8 cores in all), with the same script
on a second clone on the other six cores (`taskset -c 2-7`) for its first 22 minutes. The times
`.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample` (nine cells), with `make test` beside it (1070 tests, 6 strict xfails, 655 s in pytest) | 1293 s | 21 min 33 s |
| `signoff run signoff/sample.toml` (seven faults in 208 s), with `make counter-check` and `make counter-paths JOBS=1` beside it | 1515 s | 3 min 42 s |
| `make -j2 sample-aged AGED_CUT=ci` (DFFHQNx2 without hold, and the five aged combinational cells) | 2862 s | 22 min 27 s |
| `signoff run signoff/sample_aged.toml`, with `make counter-aged JOBS=1` beside it | 2983 s | 2 min 1 s |

It ended with exit 0 in 49 min 42 s (93.1 core-minutes of user time, 4.6 of system time). The run
on six cores beside it ended with exit 0 in 21 min 38 s. The fresh sample, not the tests, now sets
the first step: pytest ended about 10 minutes before the sample build did.

The aged step took 22 min 27 s, where the run of d221c0d below took 14 min 58 s. To tell the
machine from the change, the same script ran again on two clones side by side, d221c0d on cores
2 and 3 and 4542abc on cores 4 and 5, with nothing else running:

| step | d221c0d | 4542abc |
|---|---|---|
| fresh sample with `make test` beside it | 1540 s | 1312 s |
| sample signoff with the counter beside it | 237 s | 211 s |
| aged sample | 1484 s | 1447 s |
| whole run, exit 0 | 56 min 57 s | 52 min 22 s |

So on this day d221c0d's own steps took 1.57 and 1.65 times what they took when it was recorded,
and the aged step costs the same at both commits; the machine, not the change, made the
difference. The first step is 228 s shorter at 4542abc, with 88 more tests.

Earlier:

`git clone . /tmp/ci2 && cd /tmp/ci2 && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit
d221c0d, which cuts the aged sample by constraint group (`AGED_CUT=ci`, hold not run) and adds the
counter's aged combinational cells, their signoff and the aged counter with the derate check. Work
on other cores of the machine went on beside it. The times `.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample` (nine cells), with `make test` beside it (982 tests, 5 strict xfails, 672 s in pytest) | 978 s | 16 min 18 s |
| `signoff run signoff/sample.toml` (seven faults in 151 s), with `make counter-check` and `make counter-paths JOBS=1` beside it | 1140 s | 2 min 42 s |
| `make -j2 sample-aged AGED_CUT=ci` (DFFHQNx2 without hold, and the five aged combinational cells) | 2038 s | 14 min 58 s |
| `signoff run signoff/sample_aged.toml` (six cells, six faults), with `make counter-aged JOBS=1` beside it | 2119 s | 1 min 21 s |

It ended with exit 0 in 35 min 19 s, inside the 60 minutes of CI and the 50 the architecture aims
at. The cut took the aged part from 31.5 minutes (d4c7996) to 15 minutes while adding the five aged
combinational cells to it. The aged counter cost no wall time of its own.

Earlier:

`git clone . /tmp/ci7 && cd /tmp/ci7 && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit
d4c7996, which adds the counter's timed paths beside the sample's signoff and 40 tests. The times
`.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample` (nine cells), with `make test` beside it (879 tests, 4 strict xfails, 1127 s in pytest) | 1425 s | 23 min 45 s |
| `signoff run signoff/sample.toml` (seven faults in 202 s), with `make counter-check` and `make counter-paths JOBS=1` beside it | 1640 s | 3 min 35 s |
| `make -j2 sample-aged` | 3530 s | 31 min 30 s |
| `signoff run signoff/sample_aged.toml` | 3580 s | 50 s |

It ended with exit 0 in 59 min 40 s (111.9 core-minutes of user time), inside the 60 minutes of CI
with almost nothing to spare, and nearly 10 minutes past the architecture's aim of 50. The counter
cost no wall time of its own: it ended with the signoff beside it. The run is bound by its core
time; the largest single parts are the aged sample (31.5 minutes of wall time on both cores) and,
in the tests, the 1 pA leakage runs of tests/test_tolerance.py (289 s of one core in a local run of
`pytest --durations`, 678 s in all on an otherwise idle machine). The aged sample is the part R20
allows to be cut, by cell or constraint group.

The run before it:

`git clone . /tmp/ci6 && cd /tmp/ci6 && HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run` at commit
cf6be96, which adds the eight combinational cells to the fresh sample and the counter check, and
runs `make test` beside the sample build. For its first half it shared the machine with the run at
00bec1d on two other cores. The times `.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv, `rudas idvg` and `make -j2 sample` (nine cells), with `make test` beside it (839 tests, 4 strict xfails) | 1309 s | 21 min 49 s |
| `signoff run signoff/sample.toml` (six faults) | 1470 s | 2 min 41 s |
| `make counter-check` | 1472 s | 2 s |
| `make -j2 sample-aged` | 3254 s | 29 min 42 s |
| `signoff run signoff/sample_aged.toml` | 3305 s | 51 s |

It ended with exit 0 in 55 min 5 s, inside the 60 minutes of CI and 5 minutes past the 50 the
architecture aims at.

The run before it, at 00bec1d (`taskset -c 0,1`, with signoff of the whole library on the other
cores for part of it), ended with exit 0 in 62 min 20 s, past the 60 minutes: the fresh sample and tests at
1370 s, its signoff at 1866 s, of which 486 s were the six faults, because the edge-swap fault
rebuilt all nine cells of the sample in signoff's copy; the aged sample at 3690 s and its signoff at
3740 s. Since cf6be96 that fault rebuilds DFFHQNx2's Liberty alone, and the sample's signoff took 161 s.
The aged sample, 30 of the minutes, is the part R20 allows to be cut, by cell or constraint group,
when CI must shrink again.

Earlier, before the combinational cells:


`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit a471450,
with nothing else running on the machine, ended with exit 0 in 51 min 24 s (89.8 core-minutes of
user time). The times `.ci/run` prints:

| step | ends at | takes |
|---|---|---|
| venv and `make test` (653 tests, 4 strict xfails, 438 s in pytest) | 469 s | 7 min 49 s |
| `rudas idvg` and `make -j2 sample` | 1169 s | 11 min 40 s |
| `signoff run signoff/sample.toml` (six faults in 137 s) | 1314 s | 2 min 25 s |
| `make -j2 sample-aged` (46 vectors, the gate and ray runs, the mission netlist) | 3045 s | 28 min 51 s |
| `signoff run signoff/sample_aged.toml` (two faults in 32 s) | 3084 s | 39 s |

That is inside the 60 minutes of CI but 1 min 24 s past the 50 minutes the architecture aims at
(Budgets). The aged sample is 29 of the 51 minutes. The fresh sample grew from 8 min 10 s (ef9a373) to
11 min 40 s with the leakage task and the pulse-width decks that start from the operating point. At
2a9118f, before those two, CI took 50 min 26 s while the other six cores ran SDFHx2's
characterisation.

`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit 0f9bbc4
took 13 min 14 s on two cores: the venv, `make test` (438 tests in 188 s), `make -j2 sample`, and
`signoff run signoff/sample.toml`, whose five planted faults took 111 s. The edge-swap fault rebuilds
the sample in signoff's copy, almost wholly from the ngspice cache; the two faults of the
specification run only the shipped-arc comparison. At commit 25c67ea, before the decks named the
netlist by a relative path, the copy missed the cache, and CI took 27 min 22 s.

## The slowest tests

`make test` lists its ten slowest tests (`pytest --durations=10`). In the two-core CI run above,
beside the sample build:

| test | phase | s |
|---|---|---|
| `tests/test_icg.py::test_clock_edge_against_a_second_deck[fall-combinational_fall-(!ENA * !SE)]` | call | 76.76 |
| `tests/test_activity.py::test_dffhqnx2_alpha_against_ngspice` | call | 67.12 |
| `tests/test_icg.py::test_clock_edge_against_a_second_deck[rise-combinational_rise-(ENA * !SE)]` | call | 64.89 |
| `tests/test_jobs.py::test_one_constraint_table_is_the_same_with_one_and_three_jobs` | call | 38.91 |
| `tests/test_paths.py::test_activity_against_a_hand_count` | call | 33.41 |
| `tests/test_leakage.py::test_leakage_with_clk_high_against_the_operating_point[4]` | setup | 25.97 |
| `tests/test_tolerance.py::test_tolerance_within_the_step_tolerance` | setup | 22.25 |
| `tests/test_second_aged_direct.py::test_aged_non_seq_against_finer_bisection` | call | 19.35 |
| `tests/test_second_recovery.py::test_recovery_replay[aged-past]` | call | 18.25 |
| `tests/test_crosscheck.py::test_non_seq_against_finer_bisection` | call | 16.14 |

At commit 32e5ae3 four of them were made smaller where the figure does not depend on the size. On
one core with the machine otherwise loaded by a build, before and after:

| test | before s | after s | change |
|---|---|---|---|
| `tests/test_tolerance.py` (its fixture) | 293 | 15 | eight points of SDFHx2's grid, not nine: the slowest ramp at the heaviest load is left out, as at 1 pA its one transient ran 300 s and moved by 0.008 ps |
| `tests/test_icg.py`, the three step-checked tests | 40 + 41 + 42 | 47 + 48 + 0.7 | one step check per CLK to GCLK arc, shared by the module and run on the arc's first case, as the characteriser picks the step |
| `tests/test_jobs.py::test_one_constraint_table_is_the_same_with_one_and_three_jobs` | 31.5 | 25.1 | the bisection stops at 10 ps instead of 2 ps, 7 rounds instead of 9, still two decks a round |

The alpha test of `tests/test_activity.py` is statistical (the error of D's share over 800 draws
of 400 cycles is about 0.016 against the 0.05 bound) and the activity hand count of
`tests/test_paths.py` needs six edges for every counted pulse to start and end in the window, so
both keep their size. In the two-core CI run of commit 4542abc pytest took 655 s beside the sample,
against 1124 s in a two-core CI run of commit b063777, before the change (that run stopped at the
sample's signoff, whose planted faults read pytest's output and found the test names that a
`--durations` option in pytest's own settings printed; `make test` passes the option now).
