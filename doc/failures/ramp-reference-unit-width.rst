Ramp slope three times too high
===============================

The first ramp netlist gave 0.81 V/us instead of 0.25 V/us at typical
(``ramp_slope`` bench, schematic).

Cause
-----

The reference branch was drawn as w = 2.12 um devices, each counted as four
of the w = 0.53 um units of the ramp mirror. In weak inversion a narrow SKY130
device carries much more than its width share, so the mirror ratio was far
from the count ratio.

Fix
---

Every branch of the slope mirror (reference, ramp base, trim) is now built
from the same 0.53/4 unit cell, 60 units in the reference. The slope then came
to 0.2567 V/us.
