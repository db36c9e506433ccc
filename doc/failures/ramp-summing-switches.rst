Ramp slope 31 % low at the slow corners
=======================================

At slow_cold and slow_hot the slope was about 0.17 V/us and no ramp reached
1.15 V before clock 68 (``ramp_slope`` bench, schematic).

Cause
-----

The switches on the summing-node plate of the switched capacitor were LVT
NMOS devices alone. At ss and 1.62 V their body effect left them near
20 kohm a micron at 0.8 V, so the plate ended phi1 at 0.94 V instead of 0.8 V
and the summing node sat 70 to 220 mV below vref_bottom.

Fix
---

Both switches are transmission gates with half-size dummies, and the switches
on the other plate are wider. Code 32 is now within 1 % of 0.25 V/us at every
corner. The NMOS ramp reset switch had the same fault (the ramp stopped at
0.797 V) and is now a transmission gate too.
