CI time over its aim (open)
===========================

The clean-clone run of ``.ci/run`` took 36 min 49 s before this change,
against an aim of 30 minutes on 8 cores, and the ``unit`` bench took about
35 minutes a corner (12.5 minutes of trim, then two 15.2 us point runs side by
side). The extracted comparator and sampler and the new sample rows add to it.

Cause
-----

Most of the time is in device evaluation. A 2 us stretch of the unit at
typical (schematic, ngspice's ``acct`` statistics, run outside CI) took 13,083
time points and 46,083 iterations, and 46 of its 72 s of analysis were spent
loading the 650 MOSFETs. The time points are set by the clock and phase edges
of the switched-capacitor reference and the logic drivers, not by the largest
step.

Tried
-----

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
------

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
-----------------------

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
