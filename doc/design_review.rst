Design review table
===================

This table follows the findings of the design review of the plan: R1 to R12 from the first
review, R13 to R18 from the second (also issue 6, cases 1 to 6), R19 to R22 from the review of
the amended plan, R23 from the aged counter's run, R24 to R26 from the review of its amendments, one row for the
ageing model's plane, found by a run (issue 27), R27 and R28 from the budget, and one row each for ICGx1's
falling-enable hold and the constraint decks' start, found by runs (issues 37 and 38). Each row gives the failing
case, the severity as the review gave it (as the run showed it, for R23 and the rows found by runs), the fix as the project has it
now, and what covers it now: a test, a run, or the row of ``signoff/pending`` that keeps it open.
Where a part is not built, the row states the rule the finding fixes for it.

.. list-table::
   :header-rows: 1
   :widths: 14 24 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix now
     - Covered by
   * - R1. Split conditional arcs
     - Merged into one SDFHx2 D setup arc under ``!SE``, our arcs leave the kit's
       ``(!SE * SI)``, ``(!SE * !SI)`` and default arcs unmatched.
     - high
     - One arc per sensitised minterm plus a default; a ``combinational_rise`` or ``_fall`` arc
       where only one output edge passes (``measure.delay.delay_arcs``). The comparison
       pairs defaults and matches each kit ``when`` to an OR of our minterms by truth table
       (``arccheck.compare``).
     - ``tests/test_arccheck.py::test_equal_sets_pass``, ``::test_when_dropping_a_pin_fails``,
       ``::test_flop_against_kit``, ``::test_first_set_arcs_meet_the_kit`` (all six cells pass in
       ``make test``; DFFASRHQNx1's ``non_seq`` arcs come from
       ``measure.release.non_sequential_arcs``, ``tests/test_switchlevel.py::test_non_seq_arcs``).
       Planted faults ``sdfh_when_se`` and ``dffasr_reset_sense`` in ``signoff/sample.toml``, each
       caught by ``rudas arcs`` on its cell; reports/arcs_tt.md.
   * - R2. Latch setup and hold
     - DHLx1 setup against the closing edge: Q follows D early, so bisection returns its bracket
       end.
     - high
     - Setup and hold against the closing edge from a state with the latch open
       (``measure.latch.constraint_case``). Setup passes when the data-to-output delay is no more than
       1.1 times its relaxed value and the output, once within 10 % of VDD of its new rail,
       stays there to the end of the window; hold passes when the output never leaves its held
       rail by 10 % of VDD (``measure.latch.probe_passes``). ICGx1's ENA and SE use the same code with
       GCLK, moved by the clock edge, as the observed output.
     - ``tests/test_latch.py::test_setup_delay_limit``, ``::test_final_limit``,
       ``::test_hold_glitch``, ``::test_glitch_in_ngspice``, ``::test_dip_after_arrival_in_ngspice``,
       ``::test_setup_missing_crossing_fails``, ``::test_garbled_measures_raise``,
       ``::test_constraint_against_finer_bisection`` (DLLx1 setup and hold, both edges, within
       1 ps of a 0.05 ps bisection at a 1 ps step); signoff's setup and hold items on both latches
       in ``signoff/rudas_tt.toml``.
   * - R3. Ratio derates on checks
     - DFFHQNx2 setup entries of 0.0 and 0.055 ps give a ratio of 19 or infinity for a 1 ps
       shift; a hold tightening gives an early factor below 1.
     - high
     - The SDC carries ``-cell_delay`` derates only (``rudas/derate.py``), and its header says
       that constraint ageing is an additive shift per arc, listed in the derate report and
       carried by the aged library: the aged setup and hold tables are the fresh tables plus the
       predicted shift (``agedtables.aged_timing``), never a ratio.
     - ``tests/test_derate.py::test_sdc_has_derate_lines_only_and_report_names_its_source``,
       ``tests/test_agedtables.py::test_aged_default_constraint_is_the_worst_of_its_minterms``;
       the counter timed with the fresh library and the derates against the aged ngspice run
       (``make counter-aged`` in CI, ``reports/paths_aged_tt.md``), which misses (R23)
   * - R4. ``.ic`` on one alias
     - DFFHQNx2 slave net set on one alias falls from 0.7 to 0.15 V and QN moves before any
       clock edge.
     - high
     - The reader keeps every alias; ``.ic`` goes on every alias and parasitic node of each net
       with a settled value (``Bench.initial_lines``); every deck checks each storage-loop net
       and input-decided gate net (the clock inverters) within 10 % of VDD of its value 2 ps
       before the first input moves (``Bench.simulate``).
     - ``tests/test_storage.py::test_stored_value_holds`` (both values),
       ``::test_output_moves_only_after_the_edge``, ``::test_one_alias_per_net_is_caught``;
       ``tests/test_netlist.py::test_parasitic_net_collapses`` (aliases kept); planted fault
       ``ic_one_alias`` in ``signoff/sample.toml``. Since then each state is also written by a
       real input cycle whose node voltages start the decks (``Bench.snapshot``), after the
       replay of R14 found a floating stack node left at 0 V. ``.ic`` cannot name BSIM-CMG's
       internal drain and source nodes, which ``uic`` starts at 0 V; they drained SDFHx2's
       floating net 16 from 0.74 to 0.49 V in 45 ps, and its CLK low pulse width read 25.35 ps
       where signoff found the cell failing at 27.35 ps. Pulse-width decks now start from the
       operating point with every ``.ic`` node held
       (``tests/test_characterise.py::test_pulse_decks_start_from_the_held_operating_point``;
       signoff's arcs check passes all 314 items of the six cells, reports/signoff_tt.md).
   * - R5. ``.sp`` and ``.cdl`` differ
     - DFFHQNx2 has 26 devices in the ``.sp`` and 24 in the ``.cdl``; the ``.cdl`` spells
       RESETn and SETn.
     - medium
     - Parallel fingers of one type, gate and channel merged with nfin summed, for the
       comparison only; pin names compared without case (``netlist.isomorphic``).
     - ``tests/test_netlist.py::test_first_set_layout_matches_schematic`` (all six cells),
       ``::test_schematic_with_device_removed``, ``::test_schematic_with_gate_moved`` on DFFHQNx2.
   * - R6. Bisection clipped by its bracket
     - An aged DFFHQNx2 setup moves 13 ps while the bracket spans 6.4 ps, so the answer sits at
       the bracket edge.
     - high
     - Every bisection probes both ends, widens by doubling at most 6 times and raises if they
       never straddle (``bisect.bisect_many``); a probe with no output edge fails, and a relaxed
       probe that does not switch raises. Where the machine says the output holds, the relaxed
       probe must hold and the probes are judged by the held-output rule (R13). An aged sample
       starts from the fresh value widened by 2 ps plus 0.8 ps per mV of the vector's largest
       shift (``aged.margin``), bisected at 0.5 ps, and widens from there as any bisection does.
     - ``tests/test_bisect.py::test_inside_outside_and_both_sides``, ``::test_no_answer_raises``,
       ``::test_widen_limit``; ``tests/test_characterise.py::test_probe_never_crossed``;
       ``tests/test_aged.py::test_margin_grows_with_the_largest_shift``; the direct aged runs of
       ``make aged-runs`` (reports/aged_DFFHQNx2_ASAP7_75t_R_tt.md). The gate's direct runs at
       the check and mission vectors start from the fresh table's value at their point, never
       from the prediction (``aged.run_points``, ``aged.fresh_lookup``).
   * - R7. CI sample and signoff differ
     - CI built fewer cells and corners than the configurations named, so ``signoff`` failed on
       missing files.
     - high
     - ``.ci/run`` runs ``make test``, ``make sample`` and ``signoff run signoff/sample.toml``,
       which names exactly what ``make sample`` builds (DFFHQNx2 at tt), and the project's own
       faults (``ic_one_alias``, ``written_when_skipped``, ``constraint_edge_swap``) with two of the
       specification's (``sdfh_when_se`` and ``dffasr_reset_sense``, each caught by ``rudas arcs``
       on its cell), and the path fault ``path_error_over_sta``. The arc comparison runs on all
       six cells in ``make test``. ``signoff/rudas_tt.toml`` names exactly what ``make library``
       writes (the six cells of the first set and the eight combinational cells) and plants
       ``dffasr_reset_sense`` against signoff's liberty check, built by ``make liberty``.
       ``sdfh_when_se`` planted there was caught by neither of signoff's checks (its arcs check
       passes D under ``SI``), so the shipped-arc comparison of ``signoff/sample.toml`` stands in
       (pending row ``fault/sdfh-when-se-signoff``). The specification's alpha fault
       (``master_alpha_swap``, M19 of DFFHQNx2) is in ``signoff/sample.toml`` against
       ``rudas alphacheck``, which then reports M19 at 0.70 against 0.31 in ngspice.
       ``signoff/sample_aged.toml`` names what ``make sample-aged AGED_CUT=ci`` builds, and
       ``signoff/rudas_tt_aged.toml`` what ``make library-aged`` builds.
     - ``.ci/run``; ``make signoff``; ``make signoff-aged``; ``fault/sdfh-when-se-signoff``
   * - R8. Cache key
     - Changing a ``meas`` level or an included netlist left the key unchanged, so old numbers
       came back.
     - medium
     - The key hashes the deck with its ``.control`` commands, ``.spiceinit``, the OSDI binary,
       the ngspice version and every included file, followed recursively (``Ngspice.key``).
     - ``tests/test_spice.py::test_cache_hit_and_misses`` (a ``meas`` level and an included
       file changed, each a miss); decks name the netlist from their run folder, so a copy of
       the project still hits (``tests/test_storage.py::test_copied_build_hits_the_cache``)
   * - R9. One target per cell and corner
     - ICGx1 at tt alone came to about 51 minutes on one core, which two jobs cannot split.
     - high
     - Make targets per cell, corner and task (``parts/CELL.TASK.json``). Within a task the
       tables, step-check runs and the decks of each bisection round (10 transients a deck) run
       side by side, and ``JOBS`` lock files under ``build/slots`` bound the ngspice processes
       over every task (``spice.Slots``, ``measure.common.side_by_side``). The aged runs are
       targets of 10 sampled vectors each (``chunkN.json``), and the gate and ray vectors one
       target each (``points_VECTOR.json``).
     - ``tests/test_jobs.py`` (slots, order, one table equal with 1 and 3 jobs); the speed-ups
       in ``reports/budget.md`` (1.82 times on two cores, 5.92 on eight)
   * - R10. Time step left to ngspice
     - ICGx1 aborts on "timestep too small" at a 5 ps trapezoidal step, and a 20 ps step moves a
       delay by 2.8 ps.
     - high
     - Gear with a 5 ps maximum step (``decks/transient.sp``). Each delay arc runs its first
       table whole at 5, 2 and 1 ps and takes the coarser step that is within 0.2 ps of the 1 ps
       run at every point. Each constraint, recovery, removal and non-sequential table bisects its
       centre and its four corners the same way, and each pulse-width table its centre and both
       ends of its slew axis. Where neither passes, the table runs at 1 ps if the 1 ps run is itself within
       0.2 ps of a 0.5 ps run (DHLx1 setup and hold fall_constraint), then at 0.5 ps if that is
       within 0.2 ps of a 0.25 ps run (DFFASRHQNx1's non_seq_hold of RESETN under ``!CLK``:
       29.74, 29.94 and 30.06 ps at 1, 0.5 and 0.25 ps at 320 and 5 ps of slew), else it raises
       (``measure.delay.step_check``, ``bisected_step_check``); a step abort is retried once at
       half the step, then raises (``spice.run_with_retry``). Every deck runs with a 100 pA
       current tolerance (``measure.common.ABSTOL``): at ngspice's default of 1 pA, Newton took
       about 21 iterations a time point on an SDFHx2 hold transient (5.2 s), and 2.6 at 100 pA
       (0.25 s), with the output crossings 0.006 ps apart.
     - ``tests/test_characterise.py::test_bisected_step_check_keeps_5ps_inside_tolerance``,
       ``::test_bisected_step_check_falls_back_to_2ps``,
       ``::test_bisected_step_check_raises_when_no_step_agrees``;
       ``::test_bisected_step_check_falls_back_to_1ps``, ``::test_delay_step_check_last_resort``,
       ``::test_delay_step_check_holds_a_step_at_every_point``,
       ``::test_delay_step_check_names_the_worst_point_in_both_orders``,
       ``::test_bisected_step_check_holds_a_step_at_every_corner``,
       ``::test_bisected_step_check_names_the_worst_corner_in_both_orders``,
       ``::test_bisected_step_check_fails_on_a_missing_point``,
       ``::test_bisected_step_check_falls_back_to_half_a_ps``, ``::test_each_step_runs_once``;
       ``tests/test_spice.py::test_timestep_retry``; every step check runs in ``make sample``.
       ``tests/test_icg.py::test_rise_step_holds_at_the_slowest_ramp`` passes now that the whole
       table is checked; with five check points (centre and corners) the ICGx1 CLK to GCLK fall
       still kept 2 ps while 7 of its 49 points missed the 1 ps run (worst 0.33 ps at 160 ps,
       1.44 fF). ``tests/test_tolerance.py`` compares the 100 pA tolerance with 1 pA on SDFHx2 at
       eight points (the slowest ramp at the heaviest load is left out, as its 1 pA transient ran
       300 s): within the 0.2 ps step tolerance (worst 0.157 ps, the transition at 5 ps and
       5.76 fF, and 10 pA moves it as much), and a strict xfail at a tenth of it. Checked at the centre only, DFFHQNx2's tables kept 5 ps
       where the corners missed the 1 ps run: hold fall_constraint by 2.05 ps and setup
       fall_constraint by 0.48 ps at 320 ps on both slews, hold rise_constraint by 0.45 ps
       (``doc/studies/constraint_step.py``). The 45 inner points of a constraint table are not
       checked.
   * - R11. Interpolation plus regression error
     - Cell centres can miss by 5 % and the regression adds 5 %, so an aged off-grid point could
       be 10 % off.
     - medium
     - The grid study tests axis midpoints and cell centres at 2 % or 0.8 ps and commits the
       indices (``rudas/grids.py``). The unseen-vector gate compares the aged table as OpenSTA
       interpolates it with direct runs at the check and mission vectors, on and off the
       subgrid and at two cell centres per table (``agedgate.gate_rows``), and fails CI when a
       timing group misses. On DFFHQNx2 at tt (reports/unseen_DFFHQNx2_ASAP7_75t_R_tt.md, the
       runs at f36b88f) the model alone (the subgrid points) is within 0.20 ps on delay, 0.12 ps
       on slew and 0.59 ps on constraints; with interpolation the worst is 1.67 ps of the 3 ps on
       hold fall at D 80 ps, CLK 5 ps, where the shift bends along the data slew edge that the
       five-point surface takes as straight. The other cells of the first set
       (reports/unseen_CELL_tt.md) pass on every group written: the worst constraint errors are
       1.26 ps (DLLx1) and 1.36 ps (DHLx1) from the runs at 2750588, 1.51 ps (ICGx1) from those
       at 92d0b2c, and 2.05 ps (DFFASRHQNx1, D hold fall) and 1.82 ps (SDFHx2, D setup fall under
       ``!SE * SI``) from those at 62cb7a0.
     - ``tests/test_grids.py::test_study_points``, ``::test_miss_just_past_floor``,
       ``::test_no_miss_just_inside_floor``; ``make grids``, committed as
       ``config/grids/DFFHQNx2_ASAP7_75t_R.toml`` (tt); ``tests/test_agedtables.py::test_gate_bounds_just_inside_and_past``;
       ``make sample-aged`` in CI (reports/unseen_DFFHQNx2_ASAP7_75t_R_tt.md); planted fault
       ``aged_shift_sign`` in ``signoff/sample_aged.toml`` (the shift subtracted), caught by
       ``make unseen-gate``; ``make library-aged`` for the first set, with planted fault
       ``aged_release_fresh`` in ``signoff/rudas_tt_aged.toml`` (recovery and removal written
       fresh), caught by ``make unseen-gate-DFFASRHQNx1_ASAP7_75t_R``;
       ``tests/test_agedtables.py::test_recovery_shift_off_the_subgrid_by_hand``,
       ``::test_verdict_with_a_pending_list``
   * - R12. Per-arc bounds and the path
     - Counter stage floors and slew errors use 9.7 % of the 10 % path bound before any pin
       capacitance error.
     - medium
     - Fresh at tt: each stage of each timed path is run on its cell alone at OpenSTA's input
       slew, output load and the run's side levels and held to 2 % or 0.5 ps against OpenSTA's
       increment (``rudas/stages.py``), and reports/paths_tt.md gives the path budget stage by
       stage (OpenSTA's increment against ngspice's in the counter). Pin capacitance against a
       second measurement is the RC-delay case of ``tests/test_second_simulation.py`` (the 50 %
       time gives less than the charge, a listed miss); the counter shows the same: the stages
       match their cells alone, and the paths run slower in OpenSTA than in the counter by the
       load the charge capacitance adds. Aged, the counter's stages are held the same way against
       each cell alone at the shifts of its aged model (``rudas/agedpaths.py``).
     - ``tests/test_paths.py::test_a_stage_holds_2_percent_or_half_a_picosecond``,
       ``::test_one_arrival_is_the_sum_of_our_tables``; ``make counter-paths`` in CI;
       ``make counter-aged`` in CI (the aged counter's stages against their aged cells alone)
   * - R13. Constraint with no output edge
     - ICGx1 ENA falling setup: GCLK correctly stays low, so there is no delay and a runt pulse
       would pass.
     - high
     - A capture whose correct result holds the output passes only when the output stays within
       10 % of VDD of its held rail from the first input move to the end (``measure.flop.held_case``,
       ``output_holds``, and ``measure.latch.probe_passes`` for ICGx1); the relaxed probe must hold, and
       the bracket ends must straddle. A pulse that the output follows and leaves (ICGx1's GCLK)
       must reach within 10 % of VDD of its far rail and come back (``pulse_through``). A pulse
       that moves the stored value but no output still raises ``NotBuiltError``; no cell of the
       first set has one.
     - ``tests/test_characterise.py::test_output_holds_limits``,
       ``::test_runt_that_returns_fails_the_hold_rule``, ``::test_pulse_through_far_rail_limit``,
       ``tests/test_icg.py::test_late_enable_fails_the_held_rule``; for removal and the
       non-sequential checks ``measure.probe.holds``, ``tests/test_release.py::test_held_output_limit``,
       ``::test_held_output_without_its_window_raises`` and
       ``tests/test_crosscheck.py::test_release_against_finer_bisection`` and
       ``::test_non_seq_against_finer_bisection`` (RESETN against SETN under ``!CLK`` at 20 and
       80 ps: written -17.29 ps, bisected at 0.05 ps -17.38 ps); ICGx1 ENA falling setup
       and DFFASRHQNx1 removal in ``make library``.
   * - R14. Cross-check repeats the measurement
     - A template with the wrong data edge gives the same wrong value at both resolutions.
     - high
     - One value per constraint kind and edge (setup and hold, rise and fall, at D 20 ps and
       CLK 80 ps, so a swapped axis shows) is read back from the committed sample and replayed in
       ``tests/cases/second/replay.sp``, which clocks the state in from an operating point with
       explicit waveforms: it must pass at the value plus 1 ps and fail at minus 1 ps.
     - ``tests/test_second_simulation.py::test_constraint_replay``; planted fault
       ``constraint_edge_swap`` (data edge swapped in the decks, sample rebuilt in the copy).
       The aged setup and hold of the committed aged sample are replayed the same way on a
       netlist aged by the test's own device-line edit
       (``tests/test_second_aged.py::test_aged_constraint_replay``). DFFASRHQNx1's RESETN
       recovery under ``D * SETN`` at RESETN 20 ps and CLK 80 ps is replayed, fresh and aged, in
       ``tests/cases/second/recovery.sp``, which presets the flop by a full cycle before the
       release (``tests/test_second_recovery.py::test_recovery_replay``). At c94cecf, fresh, the
       written -36.61 ps passes at plus 1 ps (QN in 81.34 ps against 1.1 times 75.45 ps relaxed)
       and fails at minus 1 ps (85.48 ps); aged (the committed aged sample on the netlist aged by
       the test's own edit), the written -37.69 ps passes at plus 1 ps (84.59 ps against 1.1
       times 78.80 ps) and fails at minus 1 ps (88.41 ps).
       The replay found hold fall 1.5 ps short and cell_fall 2.7 % fast at the lightest load,
       both from the ``.ic`` start; fixed by the state snapshot (R4).
   * - R15. Pulse width, non-sequential and leakage not aged
     - DFFHQNx2 at ss_aged with its fresh minimum width may fail to capture, yet the aged library
       carries the fresh width.
     - high
     - These figures are measured on the mission-aged netlist of each aged corner and written as
       measured. Built for DFFHQNx2's pulse width at tt (``rudas aged-pulse``, ``agedpulse.main_pulse``),
       which has no non-sequential arcs: each table is replayed at 20 ps and the aged width plus
       and minus 1 ps at every state and load. All four tables capture at the plus side and fail
       at the minus side; the widths grew by 0.77 to 2.19 ps
       (reports/aged_DFFHQNx2_ASAP7_75t_R_tt.md). Leakage of every state is measured fresh and
       aged (``aged.leakage``: a 2 us transient from the write-cycle voltages at the default 1 pA
       tolerance); ``tests/test_leakage.py`` holds it to the DC operating point of a separately
       written deck within 5 % in the four CLK-high states, and lists the CLK-low state at 7 % as
       a strict xfail. The aged Liberty of DFFHQNx2 carries these widths, with pin capacitance and
       the leakage of every state measured on the same netlist (``agedtables.aged_cell``). The
       whole first set at tt is built the same way (``make library-aged``), and DFFASRHQNx1's
       non-sequential setup and hold tables are measured whole on its mission-aged netlist and
       written as measured. Every pulse-width table of the six cells captures at the aged width
       plus 1 ps and fails at minus 1 ps; the aged widths move by -1.75 ps (DFFASRHQNx1's RESETN
       pulse at 320 ps) to +8.19 ps (DHLx1's CLK pulse at 320 ps) (reports/aged_shifts_tt.md).
     - ``rudas aged-pulse-check`` in ``make sample-aged``: the written aged widths replayed on the
       mission-aged netlist at plus and minus 1 ps. Planted fault ``aged_pulse_fresh`` in
       ``signoff/sample_aged.toml`` (fresh widths written into the aged Liberty), caught by that
       replay (two of four tables fail at plus 1 ps); signoff's arcs check does not catch it,
       because it probes 2 ps past the table, where the fresh widths still work;
       ``tests/test_agedtables.py::test_aged_cell_takes_the_mission_figures_and_leaves_out_a_missed_group``;
       ``tests/test_second_aged_direct.py`` (an aged non-sequential setup and an aged leakage
       state against a second simulation); ``aged/direct-figures`` (ff and ss)
   * - R16. Log interpolation of shifts
     - An ICGx1 ENA setup shift proportional to slew reads 29 ps at 160 ps against 20.5 ps.
     - high
     - A constraint shift is the bilinear surface through the four corners plus a correction that
       vanishes on the table's edges and meets the 160 ps point (``interpolate.edge_bubble``,
       ``agedtables.constraint_shift``); delay and slew shifts are bilinear in slew and load over
       the 4 x 4 subgrid (``agedtables.delay_shift``). The gate's constraint points include 40
       and 80 ps on each slew (``aged.constraint_gate_points``).
     - ``tests/test_agedtables.py::test_constraint_shift_of_a_slew_proportional_shift`` (the
       failing case: 20.5 ps at 160 ps), ``::test_constraint_shift_by_hand_off_the_grid``,
       ``::test_delay_shift_by_hand_in_the_last_interval``; the unseen-vector gate in CI
   * - R17. Derates near zero delay
     - A NOR2xp33 delay from -2 to +1 ps gives an early derate of -0.5; 0.5 to 3 ps gives a late
       derate of 6.
     - medium
     - Ratios only where the fresh delay is at least 5 ps, other points listed with their
       additive shifts in the report, ``-late`` at least 1.0 and rounded up, ``-early`` at most
       1.0 and rounded down, and a non-positive derate stops the writer (``rudas/derateratios.py``).
       OpenSTA picks a cell-delay derate by the edge at the arc's input, so each line gathers the
       tables its input edge drives (a negative-unate arc's ``cell_fall`` under ``-rise``).
     - ``tests/test_derate.py::test_ratio_of_099_is_written_one_late_and_101_one_early``,
       ``::test_fresh_delay_of_49_is_left_out_and_50_is_used``,
       ``::test_non_positive_derate_stops_the_writer``, ``::test_opensta_derates_by_the_input_edge``;
       planted faults ``derate_late_below_one`` and ``derate_output_edge``
   * - R18. Arcs merged by value
     - ICGx1 CLK to GCLK arcs that agree within 0.5 ps at tt were merged, dropping a kit arc at
       other corners.
     - medium
     - Every sensitised minterm is written as its own arc with a default holding the worst,
       never merged by value (``measure.delay.task_delay``, ``delay_group``); the comparison also
       runs on written Liberty files (``arccheck.compare_liberty``, ``rudas arcs --liberty``).
     - ``tests/test_arccheck.py::test_merged_written_arc_drops_kit_groups``,
       ``::test_committed_sample_meets_the_kit``, ``::test_sample_with_a_kit_group_dropped_fails``;
       ``make sample`` (target ``written-arcs`` on the built library).
   * - R19. Comparison failed on a correct discovery
     - ICGx1 CLK to GCLK ``combinational_fall`` and DFFHQNx2 CLK to QN under ``D`` and ``!D``
       compared false with true.
     - high
     - Keyed by pin, related pin, timing type and sense, with discovery splitting out the
       one-edge ``combinational_rise`` or ``_fall`` arc; the OR-equality applies only where the
       kit has conditional arcs, and our other conditional arcs are listed as extras.
     - ``tests/test_arccheck.py::test_flop_against_kit`` (DFFHQNx2 CLK to QN),
       ``tests/test_switchlevel.py::test_clock_gate_delay_arcs_keep_rise_and_fall_apart``,
       ``tests/test_arccheck.py::test_clock_gate_rise_arcs_are_the_only_extras``;
       ``rudas arcs first_set`` (ICGx1 passes with its three ``combinational_rise`` arcs listed as
       extras, reports/arcs_tt.md). The kit's other SEQ cells are not run. The combinational
       cells carry a sense on each conditional group, because the kit keys XOR2xp5 A to Y as
       ``positive_unate`` under ``!B`` and ``negative_unate`` under ``B`` while the arc as a whole
       is ``non_unate`` (``measure.delay.unateness``, ``arccheck.by_sense``): all eight pass,
       ``tests/test_combinational.py::test_every_shipped_arc_is_found``, with no unshipped arc.
       XOR2xp5 and XNOR2xp5 carried a ``non_unate`` default until the counter's timed paths
       showed OpenSTA taking it beside the two groups (31.2 against 16.1 ps on one stage); an arc
       whose groups have opposite senses now has no default, as in the kit
       (``::test_opposite_senses_leave_no_default``).
   * - R20. CI budget over 60 minutes
     - Off-subgrid checks, pulse widths, alpha and ICGx1 at 2 ps add 53 to 57 minutes on two
       cores.
     - high
     - The CI sample is sized from a timed ``make sample`` on two cores; the aged part is cut by
       cells or constraint groups, never by samples or checks, until CI ends within 50 minutes.
       CI builds the aged DFFHQNx2 with ``AGED_CUT=ci``: delay, slew and setup are aged on every
       vector and point, hold is not run and is left out of that Liberty
       (samples/tt_aged_ci holds it; samples/tt_aged the whole cell). The other five aged
       cells are not in CI: they cost about 14 core-hours, under two hours on eight cores
       (``make library-aged``).
     - Measured CI time in ``reports/budget.md`` (49 min 42 s on two cores at 4542abc);
       ``tests/test_arccheck.py::test_a_missing_arc_of_an_unbuilt_kind_does_not_fail``,
       ``tests/test_aged.py::test_missing_or_garbled_chunks_fail`` (chunks of unlike kinds)
   * - R21. No input probabilities for the counter's gates
     - INVx1, NAND2xp5, NOR2xp33 and XOR2xp5 have pins the profile does not name, so stress
       stops.
     - high
     - Each net's share of time above VDD/2 in the fresh ngspice run of the mapped counter (40
       seeded edges, the same run as the timed paths) is written to
       ``build/stress/counter_activity.toml`` (``rudas/pathcheck.py``). ``rudas counter-stress``
       takes those shares as the probabilities of each combinational instance's inputs, drawn
       independently, and each cell's aged model is made at the greatest shift of each
       transistor over its instances (``rudas/counterage.py``); the flops and the clock gate keep
       the mission profile's vector. ``rudas stress`` still stops on a pin the profile lacks.
     - ``tests/test_paths.py::test_activity_against_a_hand_count``,
       ``tests/test_counterage.py::test_inverter_by_hand``,
       ``::test_greatest_shift_of_each_transistor_in_both_orders`` (planted fault
       ``envelope_least``); the aged counter in CI, every path within 10 %
   * - R22. Subgrid named by index
     - A point added below 160 ps moves 320 ps out of "indices 0, 2, 4, 6", so its shift is
       extrapolated.
     - medium
     - The subgrid is named by value: slews 5, 20, 80 and 320 ps, and the delay grid's loads at
       positions 0, 2, 4 and 6 (``aged.subgrid``, which raises where a slew is missing).
     - ``tests/test_aged.py::test_subgrid_by_value`` (a grid refined below 160 ps keeps 320 ps),
       ``::test_subgrid_needs_its_slews_and_loads``, ``::test_delay_gate_points_lie_off_the_subgrid``;
       the unseen-vector gate at off-subgrid points in CI
   * - R23. Derates bound the counter too loosely
     - Found by the aged counter at tt (``make counter-aged``, ``reports/paths_aged_tt.md``). The
       late derates are 1.05 to 1.17, each the largest ratio over its cell's whole grid, at 320 ps
       of input slew, while the counter's stages run at 12 to 52 ps. On top of the fresh
       library's own error on those paths (+5.4 to +6.5 %), 4 of 8 max paths lie 10.28 to 13.26 %
       above the aged run. The early derates are all 1.0, and 4 of 8 min paths lie 0.73 to
       3.61 % above the aged run, on the optimistic side, because the fresh library's error
       there (+4.3 to +7.4 %) exceeds their ageing (3.6 to 3.8 %).
     - high
     - Two derate files (``rudas derate``): the library's, a line per library cell and input
       edge over its whole grid, kept as a bound and held to the pessimistic side only; and the
       design's (``rudas derate --design``, ``rudas/derateinstances.py``), a late and an early
       line per instance and input edge at the slew and load that the fresh OpenSTA run's
       ``report_dcalc`` gives each arc, the largest ratio for late and the smallest for early,
       with the same floors. Each of our lookups must equal OpenSTA's own table value there to
       0.001 ps, which catches a swapped axis or edge. Min paths are moved towards the safe side
       by the capacitance ranges (R24).
     - ``tests/test_derate_design.py::test_inverter_line_against_a_hand_interpolation_of_both_tables``,
       ``::test_written_line_reads_the_derate_of_the_hand_figure`` (which the planted
       ``design_derate_library_ratio`` fault fails on a value), ``::test_ratio_of_099_is_written_one_late``,
       ``::test_fresh_delay_of_49_is_left_out_and_listed``, ``::test_non_positive_aged_delay_stops_the_writer``;
       ``tests/test_agedpaths.py::test_library_file_is_held_to_its_side_alone``; the derate check
       of ``make counter-aged`` in CI on the design file, which passes (CI's build at f3346d0,
       the check run again at 192db02; reports/paths_aged_tt.md: every max path 3.17 to 9.27 % above the aged run, every min
       path 1.68 to 5.80 % below it; the library file on the same sides, -5.80 to +14.58 %),
       so ``derate/sdc`` has left ``signoff/pending``
   * - R24. A delay-fitted lower capacitance overcorrects min paths
     - With every pin of the counter's cells at 0.714 of its capacitance (the lumped load that
       matches ICGx1's GCLK delay into four DFFHQNx2), OpenSTA also takes the smaller slew, the
       error compounds down the path, and min to ``_23_/D`` falls 9.0 % below the fresh run.
     - high
     - The range's ends are the least and greatest charge capacitance over the pin's stable
       states and the delay grid's input slews (``measure/capacitance.summary``), written as
       ``rise_capacitance_range`` and ``fall_capacitance_range`` in the fresh and the aged
       Liberty; nothing is fitted to a delay. The ranges are narrow (DFFHQNx2 CLK rise 0.4646 to
       0.4834 fF, 0.96 of the upper end), and judged on whole paths. They put the counter's
       loads below the kit's grid of BUFx2 (from 1.44 fF), so grids now reach down to 0.36 fF
       (``grids.reach_down``).
     - ``tests/test_capacitance.py`` (least and greatest in both orders, a missing state's charge
       fails), ``tests/test_liberty.py::test_range_lower_end_above_upper_fails``; the two-stage
       run (``make two-stage`` in CI, ``range/two-stage`` in ``signoff/pending``: 10 of 18
       arrivals miss in the run at f3346d0, GCLK rise 22.10 ps in min analysis against 19.85 ps,
       +11.31 %, and 22.41 ps in max, +12.89 %; each QN min +0.03 to +1.07 % above the run)
       and the counter's min and max paths (``make counter-paths`` in CI, ``side/counter-tt``:
       every max path +3.03 to +7.72 % above the run; 5 of 8 min paths +0.59 to +2.42 % above
       it, against +2.80 to +7.41 % before the ranges, reports/paths_tt.md from the run at 6d05968)
   * - R25. CI would have judged ff and ss from committed figures
     - tt alone took 35 min 19 s of CI on two cores and the tt aged cut 14 min 58 s, so a corner
       judged by its committed report would have been the normal case.
     - high
     - CI builds and signs off, in each landing, every corner that is built: tt alone, whose fixed
       sample is the fresh DFFHQNx2 and the eight combinational cells and the aged DFFHQNx2 by
       CI's cut (``AGED_CUT=ci``). ff and ss are not built (``corner/ff``, ``corner/ss``,
       ``aged/ff_aged``, ``aged/ss_aged`` in ``signoff/pending``), so no committed figure of theirs
       stands in CI.
     - ``.ci/run``; CI on two pinned cores in ``reports/budget.md`` (54 min 20 s at 91484dc), over
       the review's 50 minutes and within the 60 of the rules; the 50 is not met
   * - R26. Probability 0.5 did not bound the cells that no design exercises
     - With the example profile, delta-VT is 9.98 mV at alpha 0.5 and 15.03 mV at alpha 0.876,
       so an AND2x2 input high 88 % of the time ages one device about 50 % more than a 0.5
       library assumes.
     - medium
     - AND2x2, OR2x2 and XOR2xp5 are aged at their worst-case vector, every transistor at the
       greatest delta-VT over alpha from 0 to 1 (``stress.worst_case``, ``rudas stress
       --worst-case``, ``make`` rules in ``library-aged``), and their aged delay is checked
       monotone by direct runs at 0, 0.5, 1 and 1.5 times that vector (``rudas worst-monotone``).
       ``reports/stress.md`` names the cells and the alpha at which each transistor peaks.
     - ``tests/test_stress.py::test_worst_case_by_hand`` (the peak alpha and its value against a
       hand maximisation), ``::test_worst_case_at_alpha_one``, ``::test_worst_case_at_alpha_zero``,
       ``::test_worst_case_against_a_dense_scan``; ``make worst-check-CELL`` at f36b88f (their
       delay rises at 0, 0.5, 1 and 1.5 times the vector on every arc checked); the signoff of
       the full aged library with them has not run, so ``aged/off-counter-cells`` stays in
       ``signoff/pending``
   * - The ageing model's plane (issue 27)
     - ICGx1's aged table understated the rising output's mission shift by 12 to 37 % (CLK to
       GCLK at 320 ps, 0.72 fF: 2.00 ps against 3.19 ps in ngspice). The cause is not shrinkage:
       cross-validation chose the smallest penalty there (0.001), so ridge and least squares
       agree. Over the sampled box of 0 to 50 mV the shift is no plane: each transistor alone is
       linear (M10 0.211 ps per mV at 10 and at 25 mV) and the single-transistor shifts add up to
       the mission shift (3.04 against 3.19 ps), but a transistor's sensitivity moves with the
       other transistors' shifts, so the plane fitted over the box takes the slopes of the box's
       centre (M10 0.241) and an intercept of -2.46 ps, and the mission vector (4 to 15 mV every
       transistor) lies in the box's low corner, where that intercept dominates.
     - high
     - The box is the profile's reach: 1.5 times the greatest delta-VT the profile gives (the
       monotonicity ray's end), rounded up to 25 mV (``config/ageing.toml``). On the same
       fitting vectors scaled to that box the intercept is -0.57 ps and the mission shift at
       320 ps, 0.72 fF is 3.13 ps against 3.19; every shift of the four points of the finding lies
       within 4 % of ngspice (``reports/ageing_study_ICGx1_ASAP7_75t_R_tt.md``). The
       figures the model still misses by its design target (falling slew at 320 ps, shifts
       of 0.2 to 1.1 ps, 0.20 to 0.56 ps off) are listed in that report.
     - ``tests/test_agedtables.py::test_one_transistor_alone_against_a_hand_built_linear_case``
       (26 transistors, 40 vectors; the planted ``ridge_fixed_penalty`` fault fails it),
       ``tests/test_ageing.py::test_box_holds_the_ray_at_the_profiles_worst_case``,
       ``tests/test_ageingstudy.py``; the study's runs (``make ageing-study
       CELL=ICGx1_ASAP7_75t_R``); the unseen-vector gate of every aged cell on the new box
   * - R27. Seeded brackets hardly moved the corner budget
     - Fresh constraints are 58,606 of 86,889 fresh transients at tt, and a bisection point costs
       1 + 13.6 transients; seeding the bisection alone would take it to 1 + 9.4 and leave the aged
       runs as they are.
     - medium
     - Root finding on the pass rule's margin, log(limit / excess) of the push-out or the held
       net's glitch (``rudas/rootfind.py``, ``measure/probe.search_points``): Illinois false
       position, a bisection step when two steps running did not halve the bracket or the search
       falls behind bisection, and past a fail without a margin the secant through the last two
       passing probes. A table is searched along its
       anti-diagonals, each point after the first from a bracket around its neighbours'
       prediction, and the step checks after the 1 ps run from brackets around its values. The
       minimum pulse widths are still bisected.
     - ``tests/test_rootfind.py`` (a smooth margin within the resolution in at most 8 probes, a
       step margin no worse than bisection plus 2, an outright fail inside the bracket, six
       doublings then a raise, a garbled margin, each margin against its pass rule at the limit);
       the bench runs ``make bench-search CELL=...`` at 51d655d (reports/bench_search_*_tt.md):
       DFFHQNx2 fresh 5.26 to 5.32 probes a point against 13.57, 1852 transients against 3952,
       every point within 0.174 ps of bisection and the aged ones within 0.289 ps; ICGx1 fresh
       setup 5.89 and hold 6.44 probes a point where searched, its ENA hold fall tables bisected,
       within 0.162 ps where both step checks chose one step and 0.354 ps where they chose 2 and
       5 ps, the aged ones within 0.395 ps. The whole tt library has not been rebuilt with it
       yet, so its wall time and core-hours against bisection are not measured
   * - R28. The path budget was worked on a path the mapping does not have
     - The plan put XOR2xp5 on a 142 ps longest path; the mapped counter has none, and its longest
       path is 162.78 ps through NOR2xp33, NAND2xp5 and two XNOR2xp5.
     - low
     - The plan names the mapped path.
     - The path report (``reports/paths_tt.md``), which lists the stages of every path
   * - ICGx1's falling-enable hold (issue 37)
     - ENA's falling hold under ``!SE`` passed a GCLK 35 ps late: a latch hold whose net moves had
       no relaxed delay.
     - high
     - Every moving latch net carries the 1.1 push-out bound (``latch.needs_reference``).
     - ``tests/test_second_icg_hold.py``, ``tests/test_latch.py::test_reference_delay_on_every_moving_net``
   * - The constraint decks' start (issue 38)
     - ``uic`` and a write-cycle start left DFFASRHQNx1's removal 5.8 ps short of a held reset and
       DFFHQNx2's hold 2.6 ps short at 320 ps.
     - high
     - Constraint decks start held at the operating point; each release also from its settled state.
     - ``tests/test_second_release_start.py``, ``tests/test_release.py::test_release_keeps_the_greater_start_at_each_point``
   * - The write cycle's history of weakly held nets
     - It leaves DFFHQNx2's nets 13 and 16 at 0.15 V; the R14 replay leaves them near 0 V, and
       its falling D setup boundary lies 1.008 ps above the aged value.
     - medium
     - Not fixed; every held start would move.
     - ``tests/test_second_aged.py``, a listed miss

Second review (issue 6)
-----------------------

1. Constraints with no output edge (R13): fixed; where the correct capture leaves the output
   where it is, the held-output rule judges the probes (``measure.flop.held_case``,
   ``output_holds``, ``holds``). A pulse that moves only a stored value still raises
   ``NotBuiltError``; no cell of the first set has one.
2. Cross-check repeating the measurement (R14): fixed; the replay deck of
   ``tests/test_second_simulation.py`` reads the written Liberty and must pass at the value plus
   1 ps and fail at minus 1 ps, and the planted ``constraint_edge_swap`` fault is caught by it.
3. Pulse width, non-sequential constraints and leakage not aged (R15): at tt they are measured on
   each cell's mission-aged netlist, the widths replayed at plus and minus 1 ps, and written in
   the aged Liberty. One aged non-sequential setup and one aged leakage state are held to a
   second simulation (``tests/test_second_aged_direct.py``: 0.14 ps from a bisection at 0.05 ps,
   and 2.1 % from the DC operating point, where the fresh figures lie 1.7 ps and 22 % off). The
   aged corners ff and ss stay on ``aged/direct-figures``.
4. Log interpolation of constraint shifts (R16): fixed; shifts are interpolated linearly in slew
   and load, and the gate judges it at points off the subgrid.
5. Derates near zero delay (R17): built, with the floor, the bounds at 1.0 and the stop on a
   non-positive derate tested just past each limit. The derate check on the counter missed
   with the library's file (R23); with the design's file (``rudas derate --design``) it passes,
   and ``derate/sdc`` is closed.
6. Arcs merged by value (R18): fixed; the writer never merges by value, and the shipped-arc
   comparison runs on written Liberty files in ``make sample``.
