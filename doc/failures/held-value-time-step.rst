Held value depended on the time step
====================================

The held output at fast_hot moved with the simulator's largest time step. With
S2 at 5 um, the ``buffer_kick`` bench read 1.2009 V for the 1.2 V case at a
0.05 ns step and 1.1938 V at 0.01 ns (schematic). With S2 at 2 um, a trial
deck of one sampler and buffer on a 1 kohm tap source read the error at the
0.8 V end as follows (fast_hot, schematic).

=========================================  ===========
largest time step                           error (mV)
=========================================  ===========
0.01 ns                                     +0.45
0.05 ns                                     -0.25
0.5 ns                                      +1.08
0.05 ns, 10 ps steps across the opening     +0.50
=========================================  ===========

Cause
-----

The S2 gate falls in about 50 ps. A coarser step integrates the channel charge
of S2 and its dummy with too few points, and the part of it left on the plate
is wrong by a few tenths of a femtocoulomb, which is several tenths of a
millivolt on 0.1 pF.

Fix
---

The ``tap_settling``, ``droop`` and ``hold_mismatch`` benches hold the step
to 10 ps for 2.5 to 3 ns around the opening with a zero-valued PWL source,
whose breakpoints the simulator must visit. Elsewhere the step stays at
0.05 ns. The ``buffer_kick`` bench compares held values that share the same
injection, and its figure moved by 0.01 mV between the two steps, so it keeps
0.05 ns. Note that the ``unit`` bench runs at a 0.5 ns step, where the same
trial deck read 0.6 mV too high at fast_hot.
