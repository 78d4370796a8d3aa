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

From the task results of `make sample` at commit 646a991 (`build/tables/tt/parts/*.json`).

| task | tables | transients | ngspice runs | per table |
|---|---|---|---|---|
| delay | cell_rise, rise_transition, cell_fall, fall_transition (two cases of 49 points) | 101 | 5 | 49 a case, and 3 for the step check |
| setup | rise_constraint, fall_constraint | 1492 | 92 | 49 relaxed and 665 probes in 14 rounds, and 32 for the step check |
| hold | rise_constraint, fall_constraint | 1492 | 92 | as setup |
| pulse | min_pulse_width rise and fall under D and !D | 968 | 277 | 7 relaxed and 91 probes in 13 rounds at each of two loads, and 46 for the step check |
| capacitance | CLK and D, rise and fall | 16 | 16 | one transient per stable state and pin |

In all, 4069 transients. The step checks bisect to 0.05 ps at 1, 5 and, where 5 ps misses, 2 ps.

## Wall time of `make sample`

| command | commit | wall | CPU (user + sys) |
|---|---|---|---|
| `taskset -c 0,1 make -j2 sample` | bd8c4da | 8 min 10 s | 740 s |
| `make -j8 sample` (all 8 cores) | 646a991 | 4 min 28 s | 723 s |

The two commits build the same Liberty file (compared byte for byte). With all cores the wall time is
that of the longest task (setup, hold or pulse), since `make` splits the sample by task only. The
`signoff run signoff/sample.toml` that follows took under a minute on the same machine.
