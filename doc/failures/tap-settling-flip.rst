Held value 9 ns after a code step (open)
========================================

With the flip-around sampler, the held value against the final tap, for a
0.4 V code step 9 ns before the opening, misses 0.8 mV at every corner
(``tap_settling`` bench, schematic).

===========  ============  ============  ====================
corner       rise (mV)     fall (mV)     against copies (mV)
===========  ============  ============  ====================
typical      +0.68         +2.26         -0.11, +0.83
slow_cold    -1.65         +1.10         -2.39, -0.23
slow_hot     +5.43         -2.89         +4.68, -4.23
fast_hot     +0.98         -1.73         +2.28, -1.89
===========  ============  ============  ====================

The last column compares each case with a copy whose code stepped 250 ns
earlier, so it holds the settling alone.

Cause
-----

Three parts add up. The switch residue at the 0.8 V end is +1.2 to +1.5 mV at
three corners (see Switch injection varies with the corner), and the fall case
ends there. The ladder's own tap, 0.5 ns before the opening, is still 0.80 mV
short of its final value at slow_cold. The largest part is the recovery of
``vout`` from the charge that the step pushes through C_h. The ladder delivers
80 % of the step in 2 ns and the rest in a slow tail, so the charge reaches
``vout`` later than in the ``buffer_kick`` bench, and at slow_hot ``vout``
still rings 3 to 4 mV away at the opening.

Tried
-----

With the plate on the buffer input, as first planned, the residual was 19.6
and 31.6 mV at slow_cold. Moving the buffer input onto ``vout`` in track
brought it to 1.3 mV at slow_cold. Three buffer compensations (zero resistor
3.3, 4 and 6 kohm with 0.4 to 0.5 pF) left 6.3, 5.3 and 5.4 mV at slow_hot.
The best figure is the table above, with the 6 kohm and 0.5 pF network.

Next
----

A faster ladder edge at slow_cold, and a buffer whose output pole sits well
above its unity-gain frequency without a zero below it, which needs about
100 uA more in the output stage. A smaller C_h reduces the charge, but raises
the switch residue in proportion.
