# Aged library at tt against signoff

`make signoff-aged` at commit 8f2d2aa: `make library-aged` (every step from the ngspice cache of
the runs in reports/budget.md) and then `signoff run signoff/rudas_tt_aged.toml` on
build/lib/tt_aged/rudas_tt_aged.lib, the mission-aged first set at tt (DFFHQNx2, DLLx1, DHLx1,
ICGx1, SDFHx2 and DFFASRHQNx1, all `_ASAP7_75t_R`, the same Liberty files as samples/tt_aged).
Signoff simulates each cell's mission-aged netlist (`rudas aged-netlist`). DFFASRHQNx1's D setup
and hold and its RESETN removal miss the unseen-vector gate and are left out, each listed in
signoff/pending with its error (reports/unseen_DFFASRHQNx1_ASAP7_75t_R_tt.md); signoff's liberty
check notes the first two as missing. The planted fault `aged_release_fresh` (recovery and removal
written fresh) is caught by the unseen-vector gate of DFFASRHQNx1. Its output:

```
signoff 1.6c: rudas_tt_aged (models, asap7); logs in build/signoff/rudas_tt_aged
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   reference    corner tt_aged was not compared: aged by the mission profile's BTI threshold shifts, so the kit's fresh tables do not describe it; no table was compared with the kit's
PASS  lock         2 of 2 items passed, 0 s
PASS  liberty      22 of 22 items passed, 0 s
        note: arcs that the library leaves out: DFFASRHQNx1_ASAP7_75t_R (setup of D, hold of D)
PASS  logic        6 of 6 items passed, 6 s
        note: run with the configured netlist: DFFHQNx2_ASAP7_75t_R, DLLx1_ASAP7_75t_R, DHLx1_ASAP7_75t_R, ICGx1_ASAP7_75t_R, SDFHx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R
PASS  arcs         307 of 307 items passed, 24 s
        note: not simulated, since no allowed input sequence shows them: ICGx1_ASAP7_75t_R pulse/CLK-CLK@(!ENA&SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&!SE)/rise, ICGx1_ASAP7_75t_R pulse/CLK-CLK@(ENA&SE)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(!CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&!D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN@(CLK&D&!RESETN)/rise, DFFASRHQNx1_ASAP7_75t_R SETN-QN/rise and 4 more
        note: entry types that are not simulated: non_seq_setup, non_seq_hold
        note: compared only roughly, so a tighter bound is the project's to prove: setup, hold, recovery, removal, pulse, capacitance, leakage
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 221 s
SIGNOFF PASS rudas_tt_aged: 5 passed; not applicable: reference, spec, rebuilt, goals
```

The mission shifts of every cell and kind are in reports/aged_shifts_tt.md, the unseen-vector
gate of each cell in reports/unseen_CELL_tt.md.
