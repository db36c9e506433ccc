Model bench over its time budget (open)
=======================================

The ``model`` bench should take at most 2 minutes of one core a sample. It
took about 4 minutes: 242 and 254 s for two samples run side by side at
slow_hot (``signoff sim signoff/spiketime.toml model --corner slow_hot
--samples 2``, on a copy with the planted ladder fault, which changes no run
time). The 40 samples of the model yield row therefore cost about 160 minutes
of one core, and its planted fault as much again, which adds about 20 minutes
each to CI on 8 cores.

Cause
-----

Three ngspice runs set the parameters of each sample:

.. list-table::
   :header-rows: 1

   * - Run
     - What sets its length
     - Time at typical, alone
   * - comparator, at the corner and at the trim conditions
     - two comparators over a 1.8 us ramp, twice
     - 18 s
   * - ramp, at the corner and at the trim conditions
     - the switched-capacitor reference must start up (up to 3 us) before a
       settled frame can be read, so 6.75 us twice at the clock's edges
     - 107 to 121 s
   * - hold, at the corner
     - three copies of the ladder, sampler and buffer, 10 ps steps across the
       opening and 1 us of hold for the droop
     - 151 s

Tried
-----

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Kept
   * - Ramp frames at 3 and 5 us in place of 7 and 9 us
     - the 3 us and 5 us frames differ by 0.033 % at typical; the run went
       from 10.75 us to 6.75 us a condition
     - yes
   * - Ramp without the comparator (the drift deck's 50 fF load)
     - about 10 % faster, but the slope reads 1.1 % fast (see Ramp slope under
       the comparator's load)
     - no
   * - Hold reads before the table step, 50 ps windows only after the opening
     - 151 s alone; the earlier hold run took about 260 s, but under a
       heavier load, so the gain was not measured cleanly
     - yes
   * - Hold run without the 50 ps window after the opening (10 ps across the
       opening only), slow_hot, nominal devices, two runs side by side
       outside CI
     - 10,643 transient iterations against 15,473, 84 s against 133 s; no
       held figure moved by more than 0.016 mV
     - yes
   * - Ramp run with ``.option reltol=3e-3``, slow_hot, nominal devices,
       outside CI
     - 27 % fewer iterations, but the slope at the corner read 0.36 % low
       (0.24752 against 0.24840 V/us)
     - no
   * - Ramp read in the frame at 3 us, stopping at 4.75 us; frames 1 to 9 us
       of runs to 10.75 us at typical, slow_cold, slow_hot and fast_hot,
       nominal devices, outside CI
     - at fast_hot's trim conditions the 3 us frame read 0.31 % fast and
       1.9 mV high against the frames at 7 and 9 us; the 5 us frame agreed
       within 0.08 % and 0.02 mV at every corner
     - no
   * - The comparator run, the ramp at the corner, the ramp at the trim
       conditions and the hold run as four ngspice processes side by side
       (the trim-condition ramp process repeats the loop's second pass, and
       on slow_cold sample 31 it gave the same slope and start to the last
       printed digit, so the mismatch draw is the same)
     - one sample at slow_hot, alone, outside CI: 54 s from start to end and
       2 min 39 s of processor time, against about 3 minutes before; it
       shortens the sample, not its processor time
     - yes

The ramp's start-up is the largest part, and it is needed twice, because each
sample's slope drift between the trim conditions and the corner comes from one
mismatch draw. The budget of 2 minutes of one core is still missed: a
sample costs about 2 min 40 s of processor time. Running its decks side by
side matters for CI because signoff shares the cores among its planted
faults (see CI time over its aim).
