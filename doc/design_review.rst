Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They read the specification and the plan, worked concrete cases through it by
hand, and reported the faults below with their failing cases. A second review
of the plan added five cases. A third review covered the change from the
first cut's follower to the offset-cancelling track-and-hold (findings 10 to
13), and a fourth the split of the hold capacitor's top plate from the
buffer input that the design then needed (findings R1 to R4). Every figure
names the run that made it and whether it comes from the schematic or the
extracted layout. The comparator and the sampler are drawn and extracted; the
other blocks are schematics with wire load estimates.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A 1.2 V input was due at clock 64, where ``arm`` fell and forced the
       hold, so the trim could not see a ramp 2 % slow and kept the middle
       code.
     - serious
     - Ramp and ``arm`` run to clock 68 with table[31] held; ``arm`` rises at
       clock 77; SC and ramp capacitors share one MIM unit cell; search on the
       signed error; a reading at a window edge fails the trim only if the
       final code still reads there; offset and slope searched once more.
     - ``unit`` bench, every corner: the reading with the slope code 8 below its trim is a late crossing inside the window, +9.3 to +10.6 mV (row ``trim_reads_slow_ramp``), and the trim recovers to codes 24 to 29 with crossing errors of at most 2.7 mV. ``tests/test_trim.py`` gives the search clipped readings (no trip, trip at ``arm``) and checks that it goes on past them and fails only when the final code is clipped. The trim at fast_hot completed (slope code 24).
   * - 2
     - Tap settling window shorter than budgeted: about 9 ns at the budgeted
       crossing error, where a regular-Vt five-level tree left 36 mV.
     - serious
     - Two-level LVT decode, stiffer ladder, settling budgeted from the
       earliest opening.
     - ``tap_settling`` bench, every corner, with inner-tap steps (0 to 16 and 31 to 8) beside the end taps and both bias bounds: the settling part is 1.23 (typical) to 9.65 mV (slow_cold, step 0 to 16) against 0.8 mV, so the row is pending (clean-clone CI run at df3e811, extracted sampler). The ``unit`` bench with the full-scale table (0.4 V steps into every point) holds within 3.62 mV at every corner in the same run.
   * - 3
     - The buffer, still tracking the staircase, kicks the open hold node
       through its input capacitance.
     - serious
     - Kick budget line; small input pair against the hold capacitor.
     - ``buffer_kick`` bench, every corner, at both bias bounds: a 0.4 V step 10 and 25 ns before the opening, both directions, against a copy settled at the final value: 0.37 (typical) to 1.52 mV (slow_hot, 8.0 uA) against 0.8 mV, so the row is pending (clean-clone CI run at df3e811, extracted sampler).
   * - 4
     - ``arm`` rose and ``track`` fell on one edge; a skew of tens of
       picoseconds set the latch for the whole frame.
     - serious
     - ``track`` from clock 75 to 78, ``arm`` at 77; clear-dominant latch;
       every sequencer output from a flop.
     - ``latch_race`` bench, every corner: ``track`` and ``arm`` skewed by -200, 0 and +200 ps in 9 cases; the latch was never set before ``trip_n`` fell (row ``latch_race``). The logic-bench assertion is not built yet.
   * - 5
     - Comparator delay drifts by about 25 ns at slow_cold, where regular-Vt
       inverters idle without headroom.
     - serious
     - U1 and U2 are LVT stages on a mirrored bias current.
     - ``offset`` bench, every corner: delay 7.2 to 8.5 ns, drift against the trim point -0.24 to +2.38 ns (rows ``comparator_delay`` and ``comparator_delay_drift_*``). ``unit`` at slow_cold: crossing error 2.7 mV.
   * - 6
     - No random budget: an untrimmed buffer offset of about 3.5 mV sigma
       passes about 20 of 40 model samples.
     - serious
     - Random budget with buffer offset sigma at most 0.8 mV.
     - Not run in full. ``buffer_ac`` with 40 samples at slow_hot, outside CI: offset sigma 9.2 mV against the 0.8 mV line, because the kick limits the input pair. The ramp per sample and the ``model`` bench are not built. Open.
   * - 7
     - Table undefined after reset and during a load.
     - moderate
     - Loaded flag cleared by reset; ``code`` 0 and ``out_valid`` low until
       loaded and in any conversion that overlaps ``load_en``.
     - The logic bench and the Icarus reset test are not built yet. The ``unit`` bench covers the first conversion after a load: with entry 0 at 31 the first valid output holds 1.2 V at every corner.
   * - 8
     - Supply current measured over the load, drivers not budgeted.
     - moderate
     - Mean over one frame after the load; logic share from OpenSTA.
     - ``current`` bench at typical: 367 uA of analog supply and references over one frame after the load, and 135 uA of logic from OpenSTA, 502 uA in all (limit 600 uA).
   * - 9
     - The current bench, with the sequencer as kit cells, was the longest run.
     - moderate
     - Logic current from OpenSTA's ``report_power`` with Icarus activity.
     - ``.ci/run`` prints each bench's longest run, taken from the file times of its run folders. The ``unit`` bench takes about 31 minutes at each corner with both tables, against 15 minutes in the plan.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - The kick was budgeted for the logistic table's small steps, while any
       stored function must work: a full-scale table step just before the
       opening.
     - serious
     - The buffer and the ``buffer_kick`` row take a 0.4 V step in both
       directions; the ``unit`` bench also holds an alternating full-scale
       table.
     - ``buffer_kick`` at every corner, and the ``unit`` rows
       ``fullscale_function`` and ``fullscale_held_error``. Figures in the
       table of the third review below (finding 10).
   * - 2
     - The last offset search could undo the slope trim at 1.2 V by up to one
       offset code.
     - moderate
     - The trim searches the slope once more after the offset.
     - ``tests/test_trim.py`` checks the order of the searches; the ``unit``
       bench trims at every corner.
   * - 3
     - A table load that ended at clock 40 could leave ``code`` at 0 through
       clocks 75 to 79 of the next conversion.
     - moderate
     - The sequencer marks a conversion dirty from clock 75 to the next
       clock 74 and presents table[0] from clock 75.
     - The ``unit`` bench's full-scale table, with entry 0 at 31, must hold
       1.2 V in the first conversion after its load (row
       ``fullscale_function``). The logic-bench case is not built yet.
   * - 4
     - Trimming each model sample at the corner would cancel its drift.
     - serious
     - Block runs also at the trim conditions with the same mismatch draw;
       codes found there are applied at the corner.
     - Per-sample drift benches ``ramp_drift`` and ``offset``
       (``delay_drift_ns``) with rows of their own. The model bench is not
       built yet (pending row ``model_trim_conditions``).
   * - 5
     - A die 7 % slow read no trip at the middle code and was rejected.
     - serious
     - A reading with no trip counts as late and one at ``arm`` as early; the
       search fails only if its final code is clipped.
     - ``tests/test_trim.py`` gives the search clipped readings.

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 10
     - In track every table step reaches ``vout`` and ``vn`` through C_h. The
       first cut's follower left 4.6 mV of a 0.4 V step at 14 ns with
       C_h = 0.1 pF, and that residue goes one to one into the held value.
     - serious
     - C_h about 0.1 pF (MIM 7 um x 7 um, 93 fF extracted at fast_hot); a
       250 uA two-stage buffer with a unity-gain frequency of 57 to 98 MHz;
       the plate current kept off the buffer input (fourth review).
     - ``buffer_kick``, every corner, extracted sampler: 0.065 to 0.627 mV
       (slow_hot) against 0.8 mV (``signoff sim signoff/spiketime.toml
       buffer_kick`` at each corner). The ``unit`` bench's full-scale table
       holds the rows ``fullscale_function`` and ``fullscale_held_error``.
   * - 11
     - S2 sits in the tap path and in the buffer's track loop. A 1 um S2 at
       slow_cold was taken as 3 kohm; the pole it makes with ``vn`` costs 18
       to 21 deg at 75 to 90 MHz.
     - serious
     - S2 no longer closes the buffer loop: Sa does, and S2 joins the plate
       to ``vout``. Measured S2 resistance at 0.8 V is about 19 kohm um at
       slow_cold, 13 at slow_hot and 2.4 at typical.
     - ``buffer_ac`` in track and in hold, every corner, extracted sampler:
       worst phase margin 61.2 deg (slow_cold) against 55 deg.
       ``tap_settling`` with S2 in place: 1.65 to 5.43 mV against 0.8 mV on
       the schematic and 4.90 mV at slow_hot extracted, so the row is open
       (pending list).
   * - 12
     - In hold C_h is the only path from ``vout`` to ``vn``, so an AC deck
       broken with a large L has no operating point on ``vn``.
     - moderate
     - The hold deck breaks the loop in S3's path and biases ``vn`` through a
       large L from ``vout`` in series with the held value minus vcm.
     - ``buffer_ac`` hold case at held values of 0.8 and 1.2 V: 64.0 to
       76.2 deg over the corners.
   * - 13
     - A coupling C_x from the hold node to a node that moves after sampling
       gives C_x (tap - vcm)/C_h of error, 0.4 mV per 0.1 fF at the 1.2 V tap.
     - moderate
     - The hold node runs on a metal4 strap over a metal3 vssa shield, off
       the routing channel, with one contact on each switch column.
     - ``coupling`` bench on the extracted sampler, row ``hold_coupling``:
       0.64 to 0.92 mV (fast_hot) against 0.5 mV, so the row is open. Of the
       0.92 mV, 0.49 mV comes from 0.112 fF to ``vout`` at the gates of S2
       and Sa, and 0.39 mV from 0.020 fF to Sb's own gate line.

Findings of the fourth review
-----------------------------

With the plan's wiring, the current that charges C_h in track returned
through S2 into the buffer's input node, and a 0.4 V code step 9 ns before
the opening left 19.6 and 31.6 mV at slow_cold (``tap_settling``, schematic).
The top plate (``vplate``) was therefore split from the buffer input
(``vn``). S2 joins the plate to ``vout``, Sa joins ``vn`` to ``vout`` in
track, and Sb joins ``vn`` to the plate in hold. After the change had been
built, one reviewer who had no part in the design read only the specification, the plan and a
description of the change, and worked the cases below by hand and with a
reduced deck of its own (ideal one-pole buffer, 3 kohm tap source).

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Sb (half of Sa) is meant to take back the charge that Sa leaves on
       ``vn``, but Sa opens between 2 pF on ``vout`` and 3 fF on ``vn``, so at
       fast_hot most of its charge goes to ``vout`` while Sb takes its whole
       channel charge from the hold node: -4.0 mV from Sa and Sb in the
       reduced deck.
     - serious
     - Not fixed. The planned fix is a dummy the size of Sb that opens as
       Sb closes and a dummy for Sa on ``vn``, fitted on the extracted
       sampler at all four corners. The split of the tap settling residual
       shows a switch residue of +1.47 mV at the 0.8 V end of the slow
       corners and -3.17 mV at the 1.2 V end of fast_hot, of opposite signs,
       so one dummy width cannot centre it.
     - ``held_error`` of the ``unit`` bench at every corner (extracted
       sampler) and ``hold_mismatch``. With the real buffer the held value at
       the ends reads +0.94 and -1.87 mV at fast_hot on the schematic, and the
       ``droop`` bench reads -1.37 and -1.90 mV on the extracted sampler
       (``signoff sim signoff/spiketime.toml droop --corner fast_hot``).
   * - R2
     - S2 at 2 um is about 6.8 kohm at slow_cold, so a late table step leaves
       the voltage across C_h 4.1 mV short at the opening (reduced deck).
     - serious
     - Not fixed. A wider S2 (about 6 um, 0.8 mV in the reduced deck)
       needs a new dummy fit, which was lost at 5 um at fast_hot in an
       earlier trial (-5.3 mV). S2 at 3 um with a 1.5 um dummy, on the
       schematic with the 300 uA buffer output stage, gave 2.02 mV at
       slow_cold against 2.98 mV, but 1.56 mV at typical against 1.42 mV,
       so it was not drawn (see Held value 9 ns after a code step).
     - ``tap_settling``, open in the pending list with 1.42 to 3.26 mV on
       the extracted sampler with the 300 uA output stage (``signoff sim
       signoff/spiketime.toml tap_settling`` at each corner); ``buffer_kick``
       meets 0.8 mV, because its steps are 10 and 25 ns before the opening
       through a stiffer source.
   * - R3
     - The coupling line counts ``vout`` only, while Sb's gate line swings
       the full supply after sampling: 0.02 fF x 1.98 V / 93 fF = 0.43 mV,
       0.90 mV in all.
     - minor
     - The ``coupling`` bench counts every gate line that moves after S2
       opens.
     - Row ``hold_coupling``, open at 0.92 mV (fast_hot, extracted).
   * - R4
     - The mismatch line leaves out Sa and Sb: 0.19 mV from Sb's threshold
       and 0.13 mV from Sa's charge on ``vn``, 0.46 mV per sample in all.
     - minor
     - The random held error is measured with every switch in place.
     - ``hold_mismatch``, 40 samples at slow_hot on the extracted sampler in
       the clean-clone CI run: sigma 0.169 mV against 0.5 mV (0.151 mV on the
       schematic sampler).

The reviewer found sound: the buffer's offset still cancels (a 5 mV offset
moved the held value by at most 0.06 mV), the poles of Sa, Sb and S3 cost
under 4 deg at 75 MHz, break-before-make holds at slow_cold, no junction
forward-biases, and the leakage of S2 and Sa over the longest hold at
fast_hot is far below 0.3 mV.

Faults found after the corners were closed
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 40

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - F1
     - fast_hot die at 1.62 V, 85 C: slope 1.45 % high, 7.0 mV crossing
       error, two wrong taps.
     - serious
     - Identical PMOS s1 and s3, wells on ``vref_top``; summing capacitor
       1.5 times.
     - ``unit`` at fast_hot_low_supply (``make crossings``, at 0dd21e0):
       2.26 mV, 5 of 5; model within 1.20 mV.
   * - F2
     - ``ramp_loop`` averaged the unit as a poly resistor; as C f, 51.5 deg at
       fast_hot.
     - moderate
     - Stand-in 1/(C f); nulling resistor 70 um.
     - ``ramp_loop``: 59.1 deg or more, corners and crossings.
