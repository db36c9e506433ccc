CI time over its aim (open)
===========================

CI must end within 30 minutes on 8 cores and within 240 minutes of processor
time, so that a machine with 2 cores still ends within the 120 minutes of a
landing. The clean-clone run of ``.ci/run`` at commit df3e811 (empty HOME,
this 8-core machine, shared for part of the run with two ramp runs outside CI)
took 4163 s (69 min) and 415.6 minutes of processor time (``times`` of the
script), with ``python3 -m spiketime.times`` summing 435.6 minutes over the
run folders. Both limits are missed. That run also failed on two faults of
its own, fixed after it and checked by single-bench runs only: the ramp
benches did not find the ladder's offset segment (a cell entry was missing),
and ten of the 40 idle-current samples had not settled at 0.45 us.

The clean-clone run at commit 033a9d8 (empty HOME, this 8-core machine,
shared from its 2nd to its 51st minute and from its 71st minute on with
corner-crossing runs outside CI) took 5057 s (84 min) and 608.1 minutes of
processor time (``times``), with ``python3 -m spiketime.times`` summing 655.6
minutes. It measured the rows that the run at df3e811 could not: ``startup``
took 60 processor-minutes over four corners and the 40 ``ramp_drift``
samples at slow_cold 96, and the 41 ``idle_current`` runs 25 (about 37 s each
to 1.35 us).

The landing CI of commit e5531c9 (the design of 033a9d8) ran on a machine
whose single runs were about 1.5 times slower than here, and failed after
6989 s of its 7200. ``python3 -m spiketime.times`` there summed 904 minutes of
processor time; the ``unit`` runs took up to 5342 s, against their 90-minute
time-out, and the ``startup`` run at fast_hot wrote its last line 95 s in,
then ran into signoff's default 30-minute time-out, where it takes 17 minutes
in a whole CI run here.

Changes for it: the ``startup`` and ``current`` benches have 60-minute
time-outs, the ``unit`` bench 110 and a ``model`` sample 20. The slow_cold
drift row no longer has 40 ``ramp_drift`` samples of two ramp runs (96
processor-minutes here): every slow_hot ``model`` sample runs its ramp deck a
third time at 0 C and the corner's 1.62 V, which is the slow_cold die and
conditions with the same seed, at one ramp run a sample.

The clean-clone run of ``.ci/run`` at commit 0dd21e0 (empty HOME, this 8-core
machine, shared for its first 68 minutes with two ``unit`` runs of ``make
crossings``, about 90 processor-minutes each) took 8221 s and 923.7 minutes of
processor time (``times``), with ``python3 -m spiketime.times`` summing 1001
minutes: 417 for the four ``unit`` corners, 280 for the 40 ``model`` samples
with their third ramp run, 135 for ``startup`` (38 minutes at fast_hot, which
the old 30-minute time-out would have stopped here too) and 52 for the 41
``idle_current`` runs. The shared load stretched every run, so these figures
do not give the saving of the change; they show that CI stays far over its
aims, and that a landing machine like the one of e5531c9 may not end within
its 7200 s.

Where the time goes
-------------------

.. list-table:: Processor time by bench, clean-clone run at df3e811
   :header-rows: 1

   * - Bench
     - Runs
     - Processor time (min)
   * - ``unit``, four corners
     - 4
     - 239
   * - ``model``, 40 samples at slow_hot and typical
     - 42
     - 109
   * - ``hold_mismatch`` and ``idle_current``, 40 samples each
     - 81
     - 36
   * - ``current`` with the routed logic, and ``flow``
     - 2
     - 19
   * - ``tap_settling``, ``ramp_trim_step``, ``offset`` and the rest
     - about 200
     - 32

A ``unit`` corner took about 3,600 s of processor time: 240 s of trim on the
reduced unit, two point runs of 15.2 us of the whole unit side by side (about
1,500 s each under this load, against about 800 s each on a machine loaded to
two runs), the model's block runs and the input case. The whole unit takes
about 6,500 to 7,500 time points a microsecond, set by the edges of the clock
and of the switched-capacitor reference's phases, and its ladder tree and
decode hold 266 of its about 600 MOSFETs; a static idle run of 0.75 us took
72 s with the tree and 22 s without it. The ``ramp_drift`` samples at
slow_cold did not run in this CI run; outside CI they take about 73 s each.

Attempts of this change
-----------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Kept
   * - Trim on a unit reduced to the ramp, the comparator, the offset segment,
       the sampler and the tap string (``benches/unit_reduced.spice``)
     - about 60 to 21 s of processor time a microsecond; every trim reading
       within 0.012 mV of the whole unit at typical and slow_cold, the same
       codes, ``slope_low8_error_mv`` 7.577 against 7.582 and 8.612 against
       8.615 mV; the trim took 237 s at typical on a lightly loaded machine
     - yes
   * - The planted ladder fault aimed at ``model_typical``, one nominal model
       run at typical, in place of the 40-sample yield row
     - the fault group from 1,300 s to 72 s
     - yes
   * - Sampler and buffer benches with one case at a time, short fine-step
       windows and both bias bounds (design failure note "Sampler and buffer
       benches over their time")
     - about 58 to about 26 processor-minutes for the block, bounds included
     - yes
   * - A model sample of one instance of each block, cases in sequence
       (design failure note "Model sample time")
     - comparator and hold decks from 124 to 42 s alone; the ramp deck, now
       with a second code and the offset segment, stays at about 75 s, and a
       sample took 157 s in this CI run
     - yes
   * - Ramp benches from a settled start of the reference loop (design
       failure note "Ramp benches over their time aims")
     - start-up saved, but the offset segment and the comparator as the
       ramp's neighbours took it back
     - yes
   * - ``.option reltol=2e-3`` on 2 us of the unit
     - 16 % fewer iterations, 8 % less time under load; not checked against
       every held figure
     - no
   * - ``.option reltol=1e-2`` on the ``current`` deck
     - 45 % fewer time points, but more iterations a point, no less time, and
       ``vdda`` 1.8 uA higher
     - no
   * - ``.option trtol=14`` on 2 us of the unit
     - the same time points to the digit
     - no

What would cut it further
-------------------------

The point runs are two thirds of the ``unit`` bench, and their time is the
whole unit's time points times its devices. The frames that the rows need
(five a table, two tables, four corners) and the serial load before each
table leave no run to drop. A cheaper unit needs fewer devices in the tree
that switch between code steps, or a simulator that bypasses static devices
without the errors that ``.option bypass=1`` gave in the comparator. The
``model`` samples carry their ramp run, which a lighter ramp neighbour
(the comparator's bias input and the offset tree's resistance) would cut by
about half.

Earlier runs
------------


The clean-clone run of ``.ci/run`` took 36 min 49 s before this change,
against an aim of 30 minutes on 8 cores, and the ``unit`` bench took about
35 minutes a corner (12.5 minutes of trim, then two 15.2 us point runs side by
side). The extracted comparator and sampler and the new sample rows add to it.

Earlier cause
~~~~~~~~~~~~~

Most of the time is in device evaluation. A 2 us stretch of the unit at
typical (schematic, ngspice's ``acct`` statistics, run outside CI) took 13,083
time points and 46,083 iterations, and 46 of its 72 s of analysis were spent
loading the 650 MOSFETs. The time points are set by the clock and phase edges
of the switched-capacitor reference and the logic drivers, not by the largest
step.

Tried
~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Kept
   * - Parallel ramp units that share all four terminals as one instance with
       equal ``m`` and ``mult`` (one device of the summed width falls into
       another model bin and carries a tenth of the current)
     - ramp MOSFETs 249 to 113, MIM units 69 to 4; ``ramp_slope``,
       ``ramp_trim_step`` and ``ramp_loop`` unchanged to every printed digit
       at typical and slow_cold; ``ramp_slope`` at typical from 3 min 24 s to
       1 min 17 s
     - yes
   * - Trim reads each pair of codes once
     - 11 readings to 9 or 10, the reading of the slow-ramp check included
     - yes
   * - ``.option bypass=1``
     - 18 % less analysis time on the 2 us stretch, but the ``offset`` bench
       read a delay of -47.7 ns at slow_cold against 5.9 ns without it
     - no
   * - ``.option reltol=3e-3``
     - 23 % fewer iterations on the 2 us stretch; not adopted, because it
       loosens the tolerance of sub-millivolt held values and was not
       checked against them
     - no
   * - ``.option method=gear``
     - 27 % more iterations
     - no
   * - Largest step of the unit's point runs from 0.5 to 2 ns (points run at
       typical with the clean-clone trim codes, two runs side by side)
     - 879 s against 902 s, 2.6 % less; the clock and phase edges set the
       step, not its limit
     - no
   * - ``droop`` at 0.5 ns through the 2 us hold, with 50 ps held by
       breakpoints from 140 to 250 ns and 10 ps across the opening
     - 99 s against 434 s alone at fast_hot (extracted sampler);
       ``droop_mv`` 0.3482 against 0.3454, injection -1.842 against
       -1.897 mV
     - yes
   * - The same breakpoints in ``latch_race`` around its control edges, with
       0.5 ns while it waits for the crossing
     - 125 s against 104 s alone at typical, slower, because each breakpoint
       shortens the steps after it; the openings moved from 0.471 to 0.464 ns
     - no
   * - ``tap_settling`` reference copies 100 ns ahead instead of 250 ns, and
       ``hold_mismatch`` opening 20 ns into track instead of 50 ns
     - 3 min 30 s against 4 min 48 s at slow_hot, figures within 0.003 mV;
       65 s against 74 s a sample, within 0.002 mV
     - yes

The point runs now also hold the step to 10 ps for 22 ns around each opening
(see Held value depended on the time step), which costs time.

Result
~~~~~~

The clean-clone run of ``.ci/run`` after this change took about 71 minutes
on 8 cores, within CI's limit but over the 30-minute aim. The ``unit`` bench
took 51 to 53 minutes a corner, with four corners, 40-sample rows and the
other benches sharing the cores, against 20 minutes of one core; alone at
typical it took 21.6 minutes. The longest others were ``current``
(12.7 minutes), ``tap_settling`` (11 to 13 minutes a corner), ``droop``
(9.4 minutes), ``startup`` (7 to 8 minutes a corner) and the 80 samples of
``ramp_drift`` (about 2 minutes each). This stays open.

The ``ramp_drift`` deck was timed on slow_hot sample 2 (schematic, run
outside CI). With the largest step raised from 0.5 to 1 or 2 ns the run still
took 100 s, because the clock edges set the step, and the drift moved from
0.3276 to 0.3304 and 0.3363 %, so the step stays. With ``option klu`` every
printed figure matched to the last digit, in 93 s against 96 to 100 s under
the same load. That gain is within the spread of the load and was not taken
into the deck. The ``startup`` deck took 5 min 38 s at slow_hot under load
and was not changed.

The next clean-clone run, with the shorter ``droop``, ``tap_settling`` and
``hold_mismatch`` decks, took 53 minutes from start to its last line. Its
``unit`` bench took 32 to 34 minutes a corner under the same load. That run
ended with exit 2, because the planted buffer fault no longer applied to the
buffer with the 300 uA output stage. The patch was rewritten afterwards. In
``signoff run signoff/spiketime.toml --only faults`` it applied and the
patched buffer failed ``phase_margin`` at all four corners (-28.2 to
-11.8 deg), but that run was stopped by a 15-minute time-out before its clean
comparison ended, and the whole of CI was not run again. The 30-minute aim is still missed.

The landing run of those commits passed in 2834 s (47 minutes). The model
bench then added 40 samples at slow_hot of about 4 minutes each (see Model
bench over its time budget), and its planted fault reruns them. In the next
clean-clone run the drawn cells passed and the spec group of
``signoff/spiketime.toml`` took 5958 s (99 minutes) from its start, and the
fault group then took more than 25 minutes for 14 of the fault's 40 model
samples. That run had not ended when this note was written. The 30-minute
aim is missed by a factor of four or more, and the model samples are now the
largest part of it.

Landing run over 7200 s
~~~~~~~~~~~~~~~~~~~~~~~

The landing CI of the model commits did not finish within its 7200 s. In a
clean-clone run here at commit ad4dc4c (the ``ramp_drift`` rows and the hold
run already shortened, see below), the spec group of
``signoff/spiketime.toml`` took 3860 s. The ``unit`` bench took 2282 to
2361 s a corner, its trim 700 to 831 s, and a ``model`` sample 276 to 429 s
under that load. The fault group then ran its three faults side by side, and
signoff gives each fault an equal share of the cores: two of eight. The
buffer and sequencer faults were caught in 3 and 9 s, and the ladder fault's
40 model samples then ran two at a time on an otherwise idle machine, about
12 samples in 1071 s, so that fault alone would have taken about an hour. The
run was stopped there; every ladder-fault sample it had run gave pass 0, with
held errors of 12.2 to 12.7 mV.

Changes made for it:

.. list-table::
   :header-rows: 1

   * - Change
     - Effect
   * - The slow_hot drift row reads ``slope_drift_pct`` from the ``model``
       samples, whose ramp run is the ``ramp_drift`` deck itself (frame at
       5 us, the comparator on ``vramp``)
     - 40 ``ramp_drift`` runs of 10.75 us twice fewer; the slow_cold row's
       40 runs are 6.75 us twice (108 s each under load)
   * - The hold run keeps 10 ps steps across the opening only
     - 31 % fewer iterations (see Model bench over its time budget)
   * - The model's four ngspice runs side by side
     - a sample at slow_hot alone in 54 s instead of about 3 minutes, so the
       two cores of the ladder fault carry 40 samples in about a third of the
       time

The next clean-clone run of ``.ci/run``, at commit 64c4f59 with an empty
HOME, took 89 min 54 s from start to its last line and exited 0: the spec
group 4076 s, with the ``unit`` bench at 3091 to 3125 s a corner (longer than
before, because the model samples' side-by-side runs now share the cores with
its point runs), then the fault group 1300 s, with the ladder fault's 40
samples in 1299 s. The 30-minute aim is still missed by a factor of three;
the run is within CI's 7200 s.
