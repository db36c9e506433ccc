Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They read the specification and the plan, worked concrete cases through it by
hand, and reported the faults below with their failing cases. A second review
of the plan later added five cases, which follow the first table. Every figure
names the run that made it. All figures so far come from schematics with wire
load estimates; nothing has been extracted yet.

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
     - ``tap_settling`` bench, every corner: the settling part is -0.73 to +0.70 mV, but the residual with the switch's injection is 0.80 to 1.30 mV against 0.8 mV, so the row is pending. The ``unit`` bench with the full-scale table (0.4 V steps into every point) holds within 1.25 mV at every corner.
   * - 3
     - The buffer, still tracking the staircase, kicks the open hold node
       through its input capacitance.
     - serious
     - Kick budget line; small input pair against the hold capacitor.
     - ``buffer_kick`` bench, every corner: a 0.4 V step 10 and 25 ns before the opening, both directions, against one 200 ns before: 0.31 to 0.65 mV (row ``buffer_kick``, limit 0.8 mV).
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
