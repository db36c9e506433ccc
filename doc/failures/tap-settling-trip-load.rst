Tap settling bench opened late on a shared trip_n
=================================================

The ``tap_settling`` bench drove the four samplers of its cases (the two
steps and their settled copies) from one kit buffer on ``trip_n``. In the
unit ``trip_n`` drives one sampler, so the bench's openings came late and
gave the tap more time than it has in the unit.

Cause
-----

The three extra samplers load the buffer's output and slow its edge. With
one buffer for each sampler and the deck otherwise unchanged, the switch
opened 51 ps earlier at slow_cold (0.960 ns after the trip source edge,
against 1.010 ns), and the settling part moved as the table shows
(``signoff sim`` of that trial deck, nominal devices, 10 uA bias, extracted
sampler).

==================  ==============  ==================
figure, slow_cold   shared trip_n   one buffer each
==================  ==============  ==================
settling, rise      -3.556 mV       -3.758 mV
settling, fall      +0.314 mV       +0.308 mV
held error, rise    -2.984 mV       -3.189 mV
held error, fall    +1.772 mV       +1.763 mV
==================  ==============  ==================

Fix
---

Each case now runs on its own in a control-block loop, with one sampler on
``trip_n``. The ``buffer_kick``, ``hold_mismatch``, ``droop`` and
``latch_race`` benches run the same way. The new ``tap_settling`` deck,
with the same step sizes and tolerance as before, reads -3.778 and
+0.308 mV of settling at slow_cold, within 0.03 mV of the trial deck above.
