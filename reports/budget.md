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

From the task results of `make sample` at commit 1b41c35 (`build/tables/tt/parts/*.json`). Each task
also runs one write cycle per stable state it uses (the state snapshot), counted here as one transient.

| task | tables | transients | ngspice runs | per table |
|---|---|---|---|---|
| delay | cell_rise, rise_transition, cell_fall, fall_transition (two cases of 49 points) | 103 | 7 | 49 a case, 3 for the step check |
| setup | rise_constraint, fall_constraint | 1510 | 109 | 49 relaxed and 665 probes in 14 rounds, and the step check; rise_constraint runs at 2 ps |
| hold | rise_constraint, fall_constraint | 1494 | 92 | as setup, both at 5 ps |
| pulse | min_pulse_width rise and fall under D and !D | 972 | 278 | 7 relaxed and 91 probes in 13 rounds at each of two loads, and 46 for the step check |
| capacitance | CLK and D, rise and fall | 24 | 19 | one transient per stable state and pin |

In all, 4103 transients. The step checks bisect to 0.05 ps at 1, 5 and, where 5 ps misses, 2 ps.

## Wall time of `make sample`

| command | commit | wall | CPU (user + sys) |
|---|---|---|---|
| `taskset -c 0,1 make -j2 sample` | bd8c4da | 8 min 10 s | 740 s |
| `make -j8 sample` (all 8 cores) | 646a991 | 4 min 28 s | 723 s |
| `taskset -c 0,1 make -j2 sample` | 1b41c35 | 8 min 48 s | 856 s |

Commits bd8c4da and 646a991 build the same Liberty file (compared byte for byte); 1b41c35 adds the
state snapshot, which moves the tables and sends the setup rise_constraint to a 2 ps step. With all cores the wall time is
that of the longest task (setup, hold or pulse), since `make` splits the sample by task only. The
`signoff run signoff/sample.toml` that follows took under a minute on the same machine.

## CI

`git clone . /tmp/x && cd /tmp/x && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at commit 25c67ea
took 12 min 0 s on two cores: the venv and `make test` (271 tests in 85 s), `make -j2 sample`, and
`signoff run signoff/sample.toml`, whose three planted faults took 76 s (the data-edge swap rebuilds
the sample in signoff's copy, almost wholly from the ngspice cache). Before the decks named the netlist
by a relative path the copy missed the cache, and the same run at commit 0afb04c took 27 min 22 s.
