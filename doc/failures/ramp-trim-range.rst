Slope trim range short at its high end
======================================

Code 63 raised the slope by only +7.6 to +7.9 %, short of the +8 % in the
plan (``ramp_slope`` bench, schematic).

Cause
-----

With an 11-unit base and 12 units at code 32, code 63 could reach +8.07 % at
best, before any loss.

Fix
---

The base is 10.5 units (a two-unit stack gives the half), so code 32 is 11.5
units, and the reference went from 60 to 57 units to keep the slope. The range
is now -8.6 to +8.05 % or more at every corner. The bias tap went from 12 to
11 units at the same time, because the bias currents follow the capacitor
corner.
