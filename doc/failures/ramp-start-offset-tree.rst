Ramp start lifted by its own dump current
=========================================

With the ladder's offset tree driving ``vreset`` in place of an ideal source
through 5 ohm, the ramp starts higher against ``vreset``: 23.1 mV against
17.9 mV at slow_cold and 19.7 mV against 17.8 mV at the trim conditions, so
``start_drift_mv`` of the ``ramp_drift`` deck rose from 0.06 to 3.45 mV. At
typical the start rose from 17.9 to 19.1 mV. The slopes moved by less than
0.02 %. (``ramp_drift`` deck with the settled start, schematic ramp and
ladder, extracted comparator, nominal devices, offset code 8, runs outside
CI.)

Cause
-----

While the ramp is held in reset, its steering switch dumps the ramp current,
about 0.5 uA, into ``vreset``, and the offset tree feeds ``vreset`` through
8.6 kohm at slow_cold, 3.3 kohm at the trim conditions of slow_cold,
2.6 kohm at typical and 1.9 kohm at fast_hot (code 8, 1 uA drawn from
``vreset`` in an operating point). The ramp capacitor is reset to the lifted
level, and ``vreset`` falls back when the current moves to the ramp at
clock 77. In the deck ``vreset`` stood 5.27 mV higher in the reset than
75 ns after the release at slow_cold, and 1.90 mV higher at the trim
conditions.

The plan sends the dumped current to a node of its own and gives the tree
about 3.5 kohm at slow_cold. The schematic dumps into ``vreset``
(``xsteer_dump``), and the tree is 2.4 times that resistance.

Fix
---

None in the circuit yet, because ``spice/ramp.spice`` is outside this change.
The block benches now hold the tree on ``vreset``, so the model's ramp start
and its drift between the corner and the trim conditions follow the unit,
which has always had the tree. Dumping into a node of its own, held at the
reset level by its own path from the offset segment, would remove the lift.
