Bias outputs at 2.2 uA instead of 10 uA
=======================================

The comparator and buffer bias outputs of the ramp delivered 2.2 uA
(``ramp_slope`` bench, schematic).

Cause
-----

The bias tap used wide devices against the narrow unit of the mirror gate, the
same width error as in the slope mirror. It looked right in the first draft
only because the mirror gate was overdriven.

Fix
---

The tap is 12 copies of the 0.53/4 unit (0.5 uA), which gives 10.06 uA at
typical and 8.74 uA at fast_hot.
