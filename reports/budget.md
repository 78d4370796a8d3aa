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

Transients per cell and task of `make library` at commit 57e8b06 (the task results in
`build/tables/tt/parts/`). DFFHQNx2 is counted with more than one job, so its 2 ps step-check runs
are included.

| cell | delay | setup | hold | pulse | capacitance | recovery | removal | non_seq | all |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2 | 103 | 1526 | 1526 | 988 | 24 | 0 | 0 | 0 | 4167 |
| DLLx1 | 206 | 1526 | 1422 | 494 | 18 | 0 | 0 | 0 | 3666 |
| DHLx1 | 206 | 1542 | 1437 | 494 | 18 | 0 | 0 | 0 | 3697 |
| ICGx1 | 356 | 2947 | 2843 | 1876 | 48 | 0 | 0 | 0 | 8070 |
| DFFASRHQNx1 | 910 | 1526 | 1526 | 2960 | 100 | 1526 | 1526 | 6100 | 16174 |
| SDFHx2 | 403 | not built | not built | not built | 160 | 0 | 0 | 0 | |

The builds shared the machine, so their wall times are upper bounds. DLLx1, DHLx1 and ICGx1 from
an empty cache took 14 min 36 s of wall time and 3235 s of CPU on four cores (`taskset -c 0,3,4,7
make -j4 JOBS=6` on their 15 task parts), 0.21 s of CPU a transient. DFFASRHQNx1 took 20 min 56 s
and 6369 s of CPU (`make -j8 JOBS=8`, with the DFFHQNx2 rebuild beside it), 0.39 s a transient.

SDFHx2 has 24 setup and hold tables (D, SE and SI, each under two side states, both edges) and 16
pulse-width tables. One transient of its relaxed setup deck at 2 ps ran 2.8 s with every core busy
(2180 Newton iterations at 322 time points). At that rate its tables need several core-hours, and a
run of 95 minutes on two to six jobs took 13 of the 24 constraint tables to round 2 of 14, so it
was stopped. Its write cycle did not end within 10 minutes at the default 1 pA current tolerance,
and ran once 100 pA was set for the write cycle alone (it then takes 2.5 Newton iterations a time
point instead of 20 to 30).

## CI

`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit 0f9bbc4
took 13 min 14 s on two cores: the venv, `make test` (438 tests in 188 s), `make -j2 sample`, and
`signoff run signoff/sample.toml`, whose five planted faults took 111 s. The edge-swap fault rebuilds
the sample in signoff's copy, almost wholly from the ngspice cache; the two faults of the
specification run only the shipped-arc comparison. At commit 25c67ea, before the decks named the
netlist by a relative path, the copy missed the cache, and CI took 27 min 22 s.
