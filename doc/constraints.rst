Setup, hold, minimum pulse width and pin capacitance
====================================================

Every constraint we write is found by bisection on a time offset in ngspice, against a pass rule
that the switch-level machine sets up: it says which stored state to start from, which edges to
apply and what the output must end at. This note gives the definitions as the code in
``rudas/measure/`` applies them, and where our DFFHQNx2 values stand against the kit's tables.

Definitions
-----------

All offsets and widths are taken between the 50 % points of straight input ramps, whose 10 to 90 %
time is the table index. The output carries the lightest load of the delay grid (0.72 fF for
DFFHQNx2), because a light load gives the fastest output and so the narrowest window.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Figure
     - Stimulus
     - Pass rule
     - Search
   * - setup
     - From a stored state with the clock inactive, D moves to the new value, then the clock's
       active edge follows after the offset.
     - The output settles within 10 % of VDD of the newly captured value, and its 50 % crossing
       comes no later than 1.10 times the clock-to-output delay at a relaxed offset.
     - Bisection on the offset, passing above it, to 0.2 ps.
   * - hold
     - The clock's active edge first, then D moves away from the value being captured after the
       offset.
     - The output settles at the value that was on D at the edge (the old value), with the same
       10 % rail and 1.10 push-out bounds.
     - As setup.
   * - min_pulse_width
     - A pulse on the clock from its resting level and back; a pulse narrower than its ramp is a
       triangle that does not reach the far rail.
     - The output settles at the value that a wide pulse leaves, within the same bounds, timed from
       the pulse edge that moves the output.
     - Bisection on the width to 0.2 ps, at the lightest and the middle load of the delay grid; the
       table holds the larger.
   * - pin capacitance
     - A 20 ps ramp on the pin in every stable state.
     - Charge drawn through the pin's source from 1 ps before the ramp to 20 ps after it, over VDD.
     - The greatest over the states, per edge; ``capacitance`` is the larger of the two edges.

The relaxed offset is 200 ps plus half of both ramps, and the search starts from the bracket
between 150 ps less than its negative and the relaxed offset. Both ends are probed first (R6). The
rise_constraint table is the data pin rising, and fall_constraint the data pin falling. For a
minimum pulse width, rise_constraint is the high pulse and fall_constraint the low pulse. Each table
runs at the time step its own step check picked (R10): the figure at the grid centre bisected to
0.05 ps at 1 ps against 5 ps and then 2 ps, within 0.2 ps.

The push-out bound makes setup and hold a property of the clock-to-output delay. A capture that
succeeds only after a long metastable hang fails the rule. Latch constraints, recovery, removal and the non-sequential checks follow
the same scheme with the rules of the architecture (Decks and measurement).

Against the kit
---------------

``signoff run signoff/sample.toml`` at commit 00c9a43 (on the Liberty file that ``make sample`` builds
from commits ef9a373 onward, byte for byte the committed sample) reports the DFFHQNx2 constraints
19.8 % from the kit's at the median over 224 entries, as a note that it does not judge. The figure
is the median of \|ours - kit\| / \|kit\| over every constraint entry. Split by kind and edge from the
same run's ``models/reference.tt.csv``:

.. list-table::
   :header-rows: 1

   * - Kind and table
     - Entries
     - Median error
     - Median of ours - kit
     - Median \|kit\|
     - Range of ours - kit
   * - setup rise_constraint
     - 49
     - 15.6 %
     - -1.46 ps
     - 10.86 ps
     - -9.9 to 5.3 ps
   * - setup fall_constraint
     - 49
     - 17.5 %
     - -0.66 ps
     - 12.59 ps
     - -8.7 to 5.5 ps
   * - hold rise_constraint
     - 49
     - 60.3 %
     - -1.76 ps
     - 5.56 ps
     - -7.2 to 6.7 ps
   * - hold fall_constraint
     - 49
     - 12.6 %
     - -0.54 ps
     - 17.52 ps
     - -4.3 to 6.4 ps
   * - min_pulse_width rise_constraint
     - 14
     - 16.0 %
     - 1.05 ps
     - 50.35 ps
     - -228.6 to 8.3 ps
   * - min_pulse_width fall_constraint
     - 14
     - 12.6 %
     - -5.06 ps
     - 40.28 ps
     - -234.8 to 0.7 ps

Two rows stand apart, and neither comes from a large difference in picoseconds.

* Hold rise is 60 % off in relative terms but only 1.8 ps at the median, which is about what setup
  and the other hold edge differ by. The kit's hold rise values are small (5.6 ps at the median,
  several below 1 ps), so a picosecond is a large share of them.
* The minimum pulse width agrees within a few picoseconds up to 40 ps of slew, and is far below the
  kit's at 80, 160 and 320 ps. There the kit's values are 80.57, 161.13 and 321.05 ps in all four
  tables, the slew itself, so the kit floors the width at the input slew. We measure where the cell
  stops capturing (for example 49.6, 67.8 and 92.4 ps under ``D`` for the high pulse), which is
  narrower than the ramp, so the pulse there is a triangle. We do not floor our values, because the
  floor is a choice of the kit and not a property of the cell.

Nothing in the definitions was tuned towards the kit's values.

Pin capacitance of D
--------------------

The written D capacitance of DFFHQNx2 is 0.542 fF. Per state, from the capacitance task of
``make sample``, D draws 0.540 to 0.542 fF in the four states with CLK low and 0.447 to 0.486 fF in
the four with CLK high. With CLK low the master's transmission gate is open, so the D ramp also
charges the master storage node and the gates behind it. We keep the greatest state as the pin's
capacitance, since a driver must be timed for the load it can see. CLK draws 0.460 to 0.466 fF in
every state. The charge-over-swing runs of ``signoff`` (0.468 to 0.513 fF for D) only compare within
a factor of 1.35. Our own second measurement drives the pin through 50 kohm in a separately written
deck (tests/test_second_simulation.py, ``test_pin_capacitance_from_area``), takes the capacitance from
the area under the RC charging curve, and agrees within 5 % on CLK and D. The same curves read at the
50 % time (t50 / (R ln 2)) give 15.6 % less on D and 27 % less on CLK. That test stays as a strict
expected failure, because a pin's charge is not linear in voltage and the 50 % time only sees the
lower half of the swing.

ICGx1 hold against the kit
--------------------------

ICGx1's constraints are 12.3 % from the kit's at the median (``signoff run signoff/rudas_tt.toml``
at commit e2cf401, reports/signoff_tt.md). Setup is close: 3.6 to 7.9 % per table, within 4.4 ps
at the median. The falling ENA and SE hold (GCLK rising with CLK, under the push-out rule below)
are 13.3 and 21.0 % off, ours 5.6 and 6.3 ps more negative at the median (ENA under ``!SE`` at
10 / 20 ps: -22.74 ps, where the kit has -16.24 ps). The rising ENA and SE hold (GCLK held low)
carry the rest: 76.2 and 74.7 % per table, ours 22.9 and 24.5 ps more negative at the median
(ENA under ``!SE``: -30.62 ps at 5 ps on both slews, where the kit has -9.92 ps).

``doc/studies/icg_hold.py`` runs the ENA-rising hold transient at 5 ps slews for data offsets from
-40 to 0 ps (the data edge before the clock edge is negative) and prints GCLK's peak after the
clock edge and the least, greatest and final voltage of each latch net. Its output at commit
e2cf401, whose decks start from the write cycle's voltages held at the operating point:

.. list-table::
   :header-rows: 1

   * - ENA offset
     - GCLK peak
     - held-output rule
     - latch net 9 greatest after the edge
     - latch net 9 at the end
   * - -32 ps
     - 0.700 V
     - fail (the new value is captured)
     - 0.698 V
     - 0.698 V
   * - -30 ps
     - 0.012 V
     - pass
     - 0.528 V
     - 0.001 V
   * - -20 ps
     - 0.006 V
     - pass
     - 0.330 V
     - 0.000 V
   * - -10 ps
     - 0.005 V
     - pass
     - 0.108 V
     - 0.000 V
   * - -4 ps
     - 0.004 V
     - pass
     - 0.073 V
     - 0.000 V

The output goes from a full GCLK pulse to a clean low within 2 ps of offset, so our hold value is
where the cell stops capturing, as the held-output rule of the architecture (Decks and measurement)
defines it. At that offset the latch's stored net still swings to 0.528 V, past half of VDD, before
it falls back; the swing shrinks to 0.108 V at -10 ps, which is where the kit's value lies. The
kit's hold thus keeps the stored net near its rail, and ours keeps only the output clean. We keep
the rule as the architecture gives it and do not move it towards the kit's numbers. The swing is
a weakness of an output-only rule: at -30 ps a small shift of the threshold voltage could tip the
latch the other way, so the aged hold of ICGx1 has to be measured on the aged netlist rather than
taken from the fresh margin.

ICGx1 hold of a falling enable
------------------------------

When ENA (under ``!SE``) or SE (under ``!ENA``) falls after the rising CLK, the latch has closed on 1
and GCLK rises with CLK: the observed net moves, and its cause is the clock edge. The hold rule is
then the one of latch setup and of the flop: GCLK settles within 10 % of VDD of VDD and its last
50 % crossing comes no later than 1.1 times the CLK to GCLK delay at the relaxed offset. Where the
enable falls too early, the latch is still open and GCLK either never rises or rises late.

``tests/test_second_icg_hold.py`` replays the written fall_constraint of samples/tt/ICGx1 in a
separately written deck that starts from the operating point, and again 1 ps earlier. Its figures
on the sample built at commit e2cf401 (0.72 fF on GCLK; the limit is 1.1 times the relaxed delay):

.. list-table::
   :header-rows: 1

   * - Table, pin / CLK slew
     - Written
     - Relaxed CLK to GCLK
     - GCLK delay at the written hold
     - GCLK delay 1 ps earlier
   * - ENA ``!SE``, 10 / 20 ps
     - -22.74 ps
     - 17.19 ps (limit 18.91)
     - 18.86 ps
     - 20.11 ps
   * - ENA ``!SE``, 160 / 40 ps
     - -50.48 ps
     - 20.61 ps (limit 22.67)
     - 22.62 ps
     - 23.93 ps
   * - SE ``!ENA``, 10 / 20 ps
     - -23.24 ps
     - 17.19 ps (limit 18.91)
     - 18.77 ps
     - 19.94 ps
   * - SE ``!ENA``, 160 / 40 ps
     - -46.14 ps
     - 20.61 ps (limit 22.67)
     - 22.62 ps
     - 23.96 ps

The characteriser's decks start from the write cycle's voltages held through the operating point
and the replay's from the operating point alone; at the written hold GCLK's delay lies 0.05 to
0.14 ps inside the replay's limit at these points.
