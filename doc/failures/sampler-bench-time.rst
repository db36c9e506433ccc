Sampler and buffer benches over their time
==========================================

The sampler and buffer benches took about 650 s of one core a corner at
slow_cold, and ``hold_mismatch`` and ``offset`` run 40 samples each in CI.
Most of it went into time points that nothing needed.

Cause
-----

ngspice's ``acct`` counts (``rusage``) of the decks before this change, at
slow_cold, nominal devices, one run each:

=================  ===========  ==========  =============  =====================
bench              time points  iterations  analysis (s)   what set the points
=================  ===========  ==========  =============  =====================
``tap_settling``   8,480        19,027      287            0.05 ns steps over
                                                           359 ns, four copies
``latch_race``     24,104       51,504      151            0.05 ns steps over
                                                           1.2 us, nine copies
``droop``          14,915       30,997      141            50 ps breakpoints
                                                           over 110 ns
``buffer_kick``    15,044       32,924      29             0.05 ns steps over
                                                           750 ns, six copies
``hold_mismatch``  3,711        8,451       48             0.05 ns steps, two
                                                           copies
=================  ===========  ==========  =============  =====================

The copies shared one matrix, and an iteration cost about three times as
much per copy as in a run of one copy alone. Each copy also took the small steps of
the others.

Fix
---

Each case is one subcircuit, run alone in a control-block loop with
``alterparam`` and ``reset``, which keeps a sample's mismatch draw (the same
code read twice in one ``hold_mismatch`` sample at slow_hot gave the same
held value to the microvolt). The settled copies of ``tap_settling`` and
``buffer_kick`` start at their final code, so their runs need no lead. With
reltol 1e-5 (see Held values carried integration error at the default
tolerance) the largest step is 0.5 ns, or 2 ns in the droop's hold, and
short windows of breakpoints hold finer steps where a figure needs them.
Breakpoints cost about four time points each, so the windows are kept to
the opening and to the approach of the tap.

=================  =====  ===========  ==========  ==============
bench at           runs   time points  iterations  one core (s),
slow_cold                                          before, after
=================  =====  ===========  ==========  ==============
``tap_settling``   16     16,904       47,159      286, 51
``latch_race``     9      23,308       56,335      150, 9
``droop``          4      8,032        22,117      142, 33
``buffer_kick``    12     38,119       84,860      29, 12
``hold_mismatch``  4      3,832        10,610      47, 15
``offset``         4      18,275       43,747      6, 5
=================  =====  ===========  ==========  ==============

The times are ``signoff sim`` runs on this shared machine, whose load moves
them by about a third: the counting runs of the new ``tap_settling`` and
``hold_mismatch`` decks took 71 and 17 s under a heavier load. The new runs
include both bias bounds and, in ``tap_settling``, the two inner-tap cases.
``offset`` runs twice as many conditions as before, in windows of fine
steps in place of 0.1 ns throughout (see Offset bench misread the auto-zero
charge at 0.1 ns steps).
