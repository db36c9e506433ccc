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
     - FINDING1
   * - 2
     - Tap settling window shorter than budgeted: about 9 ns at the budgeted
       crossing error, where a regular-Vt five-level tree left 36 mV.
     - serious
     - Two-level LVT decode, stiffer ladder, settling budgeted from the
       earliest opening.
     - FINDING2
   * - 3
     - The buffer, still tracking the staircase, kicks the open hold node
       through its input capacitance.
     - serious
     - Kick budget line; small input pair against the hold capacitor.
     - FINDING3
   * - 4
     - ``arm`` rose and ``track`` fell on one edge; a skew of tens of
       picoseconds set the latch for the whole frame.
     - serious
     - ``track`` from clock 75 to 78, ``arm`` at 77; clear-dominant latch;
       every sequencer output from a flop.
     - FINDING4
   * - 5
     - Comparator delay drifts by about 25 ns at slow_cold, where regular-Vt
       inverters idle without headroom.
     - serious
     - U1 and U2 are LVT stages on a mirrored bias current.
     - FINDING5
   * - 6
     - No random budget: an untrimmed buffer offset of about 3.5 mV sigma
       passes about 20 of 40 model samples.
     - serious
     - Random budget with buffer offset sigma at most 0.8 mV.
     - FINDING6
   * - 7
     - Table undefined after reset and during a load.
     - moderate
     - Loaded flag cleared by reset; ``code`` 0 and ``out_valid`` low until
       loaded and in any conversion that overlaps ``load_en``.
     - FINDING7
   * - 8
     - Supply current measured over the load, drivers not budgeted.
     - moderate
     - Mean over one frame after the load; logic share from OpenSTA.
     - FINDING8
   * - 9
     - The current bench, with the sequencer as kit cells, was the longest run.
     - moderate
     - Logic current from OpenSTA's ``report_power`` with Icarus activity.
     - FINDING9

Cases of the second review
--------------------------

SECOND_REVIEW
