# Fresh first set at tt against signoff

`signoff run signoff/rudas_tt.toml` with the configuration of commit 1fe7955, on the library that
`make library` wrote at commit 57e8b06 (the same Liberty files as the samples under samples/tt; DFFHQNx2, DLLx1, DHLx1, ICGx1 and DFFASRHQNx1, all `_ASAP7_75t_R`; SDFHx2 is not in it, see
`signoff/pending`). Its output:

```
signoff 1.6c: rudas_tt (models, asap7); logs in build/signoff/rudas_tt
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  liberty      19 of 19 items passed, 1 s
PASS  reference    1 of 1 items passed, 3 s
        note: corner tt: constraints, whose definitions vary, are 17% from the kit's at the median and are not judged here
PASS  logic        5 of 5 items passed, 7 s
PASS  arcs         229 of 229 items passed, 14 s
        note: not simulated, since no allowed input sequence shows them: ICGx1_ASAP7_75t_R pulse/CLK-CLK@(!ENA&SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&!SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&SE)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN/rise and 4 more
        note: entry types that are not simulated: non_seq_setup, non_seq_hold
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 176 s
SIGNOFF PASS rudas_tt: 6 passed; not applicable: spec, rebuilt, goals
```

Median error of our delay and slew tables against the kit's, per cell, from the same run's
`models/reference.tt.csv` (the median of |ours - kit| / |kit|; signoff's own figure is the
median over the whole library, and its bound is 25 %). Constraints are given for information;
signoff does not judge them.

| cell | delay and slew entries | median error | constraint entries | median error |
|---|---|---|---|---|
| DFFHQNx2 | 168 | 4.09 % | 224 | 19.8 % |
| DLLx1 | 588 | 3.02 % | 210 | 18.1 % |
| DHLx1 | 588 | 3.34 % | 210 | 13.6 % |
| ICGx1 | 588 | 3.89 % | 833 | 28.3 % |
| DFFASRHQNx1 | 2254 | 3.09 % | 1456 | 16.5 % |
| all five | 4186 | 3.37 % | 2933 | 17.0 % |

signoff leaves out of its simulation the non-sequential setup and hold entries and the arcs it
lists as not shown by any allowed input sequence. Of those, our own second simulations cover none
yet; recovery and removal are checked against a finer bisection (tests/test_crosscheck.py).
