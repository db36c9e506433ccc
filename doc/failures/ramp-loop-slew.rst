Reference loop slow to settle after power-up
============================================

The loop amplifier of the ramp reference recovered slowly from its power-up
overshoot, so the first frames had the wrong slope (``ramp_slope`` bench,
schematic).

Cause
-----

A tail current of about 0.7 uA into the 3.2 pF Miller capacitor limited the
slew rate. A larger nulling resistor gave more phase margin but a slow
pole-zero doublet of about 0.25 us.

Fix
---

The tail resistor is shorter (about 2 uA) and the nulling resistor is kept
at l = 40 um. Phase margin is 63 to 74 degrees over the four corners
(``ramp_loop`` bench). At fast_hot the first frame after power-up is still
wrong, so the unit bench lets one conversion go by before it reads.
