Comparator delay drift at fast_hot
==================================

After the bias fix the delay at fast_hot drifted by +4.6 to +6.4 ns from the
trim point, against a plan budget of 4 ns (``offset`` bench, schematic).

Cause
-----

The residue that SW2 leaves on N2 when it opens depends on the supply
(-0.8 mV at 1.98 V against 0 at 1.8 V). At 0.25 V/us that is about 4 ns.

Fix
---

C1 was raised from about 100 fF to about 200 fF (10 x 10 um MIM), which
halves the residue. The drift is now +2.4 ns at fast_hot.
