# Fresh first set at tt against signoff

`signoff run signoff/rudas_tt.toml` at commit 85508c9, on the library that `make library` wrote from
the same sources (the same Liberty files as the samples under samples/tt): DFFHQNx2, DLLx1, DHLx1,
ICGx1, SDFHx2 and DFFASRHQNx1, all `_ASAP7_75t_R`. SDFHx2 is back in the library since its pulse-width
decks start from the operating point with every `.ic` node held (README, Measurement); its CLK low
pulse under `(D * !SE * !SI)`, which the earlier run at 0f577da failed at 27.35 ps, now reads
33.37 ps at 5 ps of slew and passes. Its output:

```
signoff 1.6c: rudas_tt (models, asap7); logs in build/signoff/rudas_tt
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  liberty      22 of 22 items passed, 1 s
PASS  reference    1 of 1 items passed, 3 s
        note: corner tt: constraints, whose definitions vary, are 16% from the kit's at the median and are not judged here
PASS  logic        6 of 6 items passed, 7 s
PASS  arcs         314 of 314 items passed, 27 s
        note: not simulated, since no allowed input sequence shows them: ICGx1_ASAP7_75t_R pulse/CLK-CLK@(!ENA&SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&!SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&SE)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN/rise and 4 more
        note: entry types that are not simulated: non_seq_setup, non_seq_hold
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance, leakage
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 248 s
SIGNOFF PASS rudas_tt: 6 passed; not applicable: spec, rebuilt, goals
```

Median error of our tables against the kit's, per cell, from the same run's
`models/reference.tt.csv`, printed by `rudas medians build/signoff/rudas_tt/models/reference.tt.csv`
(the median of |ours - kit| / |kit|; signoff's own figure is the median over the whole library, and
its bound is 25 %). Constraints are given for information; signoff does not judge them.

| cell | delay and slew entries | median error | constraint entries | median error |
|---|---|---|---|---|
| DFFHQNx2 | 168 | 3.86 % | 224 | 20.05 % |
| DLLx1 | 588 | 2.68 % | 210 | 19.01 % |
| DHLx1 | 588 | 3.06 % | 210 | 13.39 % |
| ICGx1 | 588 | 3.68 % | 833 | 28.27 % |
| SDFHx2 | 168 | 3.92 % | 1876 | 15.61 % |
| DFFASRHQNx1 | 2254 | 2.85 % | 1456 | 16.26 % |
| all | 4354 | 3.16 % | 4809 | 16.39 % |

signoff leaves out of its simulation the non-sequential setup and hold entries and the arcs it
lists as not shown by any allowed input sequence. Our own second simulations cover, each at one
point: a non-sequential setup of DFFASRHQNx1 against a 0.05 ps bisection
(tests/test_crosscheck.py), DFFASRHQNx1's four SETN to QN preset arcs under `!RESETN`
(tests/test_second_preset.py) and ICGx1's three followed CLK pulse widths (tests/test_second_icg_pulse.py),
both in separately written decks. Recovery and removal are checked against a finer bisection
(tests/test_crosscheck.py).
