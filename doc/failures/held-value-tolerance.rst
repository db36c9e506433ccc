Held values carried integration error at the default tolerance
==============================================================

A held value at the 1.2 V end moved by about 0.1 mV with the simulator's
tolerances, more than the 0.05 mV to which the block benches are compared.
The table gives ``vout`` less 1.2 V, 100 ns after the opening, for one
ladder, sampler and buffer held at code 31 from the operating point
(typical, nominal devices, extracted sampler, 10 uA bias, trial deck run
with ngspice outside signoff). Every run held the step to 10 ps across the
opening.

=========  ==================  ================
reltol     largest step 0.05   largest step 0.5
           ns (mV)             ns (mV)
=========  ==================  ================
1e-3       -0.409              -0.334
1e-4       -0.333              -0.308
1e-5       -0.302              -0.288
=========  ==================  ================

At the same settings the held value at the 0.8 V end moved by less than
0.01 mV.

Cause
-----

Runs with 0.05 ns and 0.5 ns steps agreed to the microvolt until the end of
the 10 ps window and parted during the flip, while ``vout`` slews by 0.4 V.
The plate voltage then agreed again, so the difference is charge across C_h.
The hold node floats from the opening, and at reltol 1e-3 each time point is
accepted with a current residue that leaves a little charge on it. Over the
flip this adds up to tens of microvolts on 0.1 pF, and it depends on how
many points the flip takes.

Fix
---

The decks that read a held value (``tap_settling``, ``hold_mismatch``,
``droop``, ``buffer_kick``) and the simulation of the ``coupling`` bench set
``.option reltol=1e-5``. At that tolerance a largest step of 0.5 ns outside
the opening moves no figure by more than 0.03 mV against 0.05 ns steps, so
the benches now run at 0.5 ns with short windows of finer steps. The
figures that moved with the tolerance, at 10 uA bias, are below, each at
reltol 1e-3 and then at 1e-5 with the same or finer steps (trial decks at
typical and slow_cold, run through ``signoff sim`` or with ngspice on the
deck that it wrote).

====================================  ================  ================
figure                                typical           slow_cold
====================================  ================  ================
``tap_settling``, residue at code 31  0.191 to 0.298    0.558 to 0.588
``hold_mismatch``, ``held_high_mv``   -0.421 to -0.297  0.030 to 0.060
``droop``, ``injection_high_mv``      2.152 to 2.215    1.535 to 1.542
``buffer_kick``, ``kick_mv``          0.1240 to 0.1205  0.4131 to 0.4145
====================================  ================  ================

Note that the ``unit`` bench and the model's hold run keep the default
tolerance, so their held values at 1.2 V may carry the same error. They were
not checked here.
