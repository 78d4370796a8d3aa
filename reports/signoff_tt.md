# Fresh library at tt against signoff

`signoff run signoff/rudas_tt.toml` at commit e2cf401, on the library that `make library` wrote at
the same sources (from the cache of the run at d7fc434, whose decks of unchanged text it reused):
the first set (DFFHQNx2, DLLx1, DHLx1, ICGx1, SDFHx2 and DFFASRHQNx1) and the counter's
combinational cells (INVx1, BUFx2, NAND2xp5, NOR2xp33, AND2x2, OR2x2, XOR2xp5 and XNOR2xp5), all
`_ASAP7_75t_R`, the same Liberty files as the samples under samples/tt. The constraint decks now
start from the write cycle's voltages held at the operating point, each release table is also
searched from the stored state's own operating point, and a latch hold whose output moves carries
the push-out bound (ICGx1's falling ENA and SE). Against the run at 8dd1589 the delay and slew
medians are unchanged to the last digit; the constraint medians moved, ICGx1's from 28.27 to
12.32 %. Its output:

```
signoff 1.6c: rudas_tt (models, asap7); logs in build/signoff/rudas_tt
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  liberty      46 of 46 items passed, 2 s
PASS  reference    1 of 1 items passed, 12 s
        note: corner tt: constraints, whose definitions vary, are 15% from the kit's at the median and are not judged here
PASS  logic        14 of 14 items passed, 61 s
PASS  arcs         562 of 562 items passed, 90 s
        note: not simulated, since no allowed input sequence shows them: ICGx1_ASAP7_75t_R pulse/CLK-CLK@(!ENA&SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&!SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&SE)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN/rise and 4 more
        note: entry types that are not simulated: non_seq_setup, non_seq_hold
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance, leakage
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 1039 s
SIGNOFF PASS rudas_tt: 6 passed; not applicable: spec, rebuilt, goals
```

Median error of our tables against the kit's, per cell, from the same run's
`models/reference.tt.csv`, printed by `rudas medians build/signoff/rudas_tt/models/reference.tt.csv`
(the median of |ours - kit| / |kit|; signoff's own figure is the median over the whole library, and
its bound is 25 %). Constraints are given for information; signoff does not judge them. The
combinational cells with a grid the study refined (INVx1, NAND2xp5, NOR2xp33, XOR2xp5 and XNOR2xp5)
have more entries than their kit tables.

| cell | delay and slew entries | median error | constraint entries | median error |
|---|---|---|---|---|
| AND2x2 | 784 | 2.99 % | 0 | - |
| BUFx2 | 196 | 2.68 % | 0 | - |
| DFFASRHQNx1 | 2254 | 2.85 % | 1456 | 14.58 % |
| DFFHQNx2 | 168 | 3.86 % | 224 | 17.97 % |
| DHLx1 | 588 | 3.06 % | 210 | 13.82 % |
| DLLx1 | 588 | 2.68 % | 210 | 18.86 % |
| ICGx1 | 588 | 3.68 % | 833 | 12.32 % |
| INVx1 | 432 | 2.83 % | 0 | - |
| NAND2xp5 | 1728 | 2.88 % | 0 | - |
| NOR2xp33 | 1584 | 2.51 % | 0 | - |
| OR2x2 | 784 | 2.75 % | 0 | - |
| SDFHx2 | 168 | 3.92 % | 1876 | 15.48 % |
| XNOR2xp5 | 1440 | 2.56 % | 0 | - |
| XOR2xp5 | 1584 | 2.42 % | 0 | - |
| all | 12886 | 2.81 % | 4809 | 14.82 % |

signoff leaves out of its simulation the non-sequential setup and hold entries and the arcs it
lists as not shown by any allowed input sequence. Our own second simulations cover, each at one
point: a non-sequential setup of DFFASRHQNx1 against a 0.05 ps bisection
(tests/test_crosscheck.py), DFFASRHQNx1's four SETN to QN preset arcs under `!RESETN`
(tests/test_second_preset.py) and ICGx1's three followed CLK pulse widths (tests/test_second_icg_pulse.py),
both in separately written decks. Recovery and removal are checked against a finer bisection
(tests/test_crosscheck.py).
