Ramp slope 2.7 % high after the unit fix
========================================

With matched mirror units the slope was 0.2567 V/us at typical
(``ramp_slope`` bench, schematic).

Cause
-----

The ramp node carries the reset switch, the steering switch, the wiring and
about 50 fF of comparator input beside the MIM units, while the reference
side has no such load.

Fix
---

The ramp capacitor has 62 units instead of 60, which gave 0.2488 V/us. The
remaining error is taken out by the slope trim.
