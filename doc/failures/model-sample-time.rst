Model sample time
=================

A sample of the ``model`` bench at slow_hot took 263 s of processor time in
the bench's command (nominal devices, on a machine loaded to about 10 runs on
8 cores). Run alone one after the other, its comparator deck took 15 s and its
hold deck 109 s, and most of the rest went to the two ramp processes. The
hold run's three copies of the ladder, sampler and buffer made a matrix whose
iterations cost about 10 ms each, against under 1 ms for one copy.

Profile
-------

With one instance of each block and both bias bounds, before the changes below
(``acct`` statistics of runs outside CI, nominal devices, typical):

.. list-table::
   :header-rows: 1

   * - Run
     - Time (s)
     - What sets it
   * - comparator
     - 19.7
     - 0.1 ns steps over eight ramps of up to 2 us
   * - hold
     - 98.2
     - 10 ps steps across each opening, 0.5 ns steps through the 1 us droop
       reads, 16 cases

The guard across the opening took three quarters of the time points of a short
hold case, because every breakpoint cuts the step after it.

Changes
-------

Each change was checked at typical and slow_cold (and slow_hot) against the
run before it, nominal devices, outside CI.

.. list-table::
   :header-rows: 1

   * - Change
     - Time (s)
     - Figures
   * - hold run with ``.option klu``
     - 98.2 to 64.8
     - every printed digit the same
   * - hold guard steps from 10 to 20 ps, and one case at the trim conditions
       (the trim reads only the opening, and the opening delay does not depend
       on the buffer's bias)
     - 64.8 to 40.3
     - held values within 0.032 mV (slow_cold, 1.2 V); the trim set takes its
       held-value parameters from the corner
   * - comparator steps of 2 ns, 0.1 ns around the crossing and 0.02 ns across
       SW2's opening
     - 19.7 to 5.7
     - within 0.03 ns of a run at 0.02 ns throughout (see Comparator delay
       depended on the time step at the auto-zero opening)

Result
------

The droop is now read at 8.0 uA only: between the bounds it moved by at most
0.011 mV/us at typical, slow_cold, slow_hot and fast_hot, and the held values
that the bench prints moved by at most 0.002 mV. That cut the hold run's time
points from 17,750 to 13,710.

Without the ramp run, a sample (both runs at both bias bounds, two trims and
two point runs in the model) now takes 50 s of processor time at slow_hot,
49 s at typical and 47 s at slow_cold (the bench's command alone, on a machine
loaded to about 10 runs on 8 cores). Run alone one after the other, its decks
took 6.7 s (comparator) and 35 s (hold) at slow_hot, against 15 s and 109 s
for the old decks at one bias. The ramp run is the ``ramp_drift`` deck, timed
with its own bench.

Tried and not taken: a largest hold step of 2 ns moved held values by up to
0.18 mV; guard steps of 40 ps moved them by up to 0.063 mV; a droop read over
300 ns instead of 1 us moved the droop at 1.2 V from 0.117 to 0.093 mV/us
(slow_hot, 8.0 uA).
