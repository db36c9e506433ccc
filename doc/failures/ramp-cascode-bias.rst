Ramp cascode gate collapsed at the slow corners
===============================================

At ss the cascode gate of the ramp mirror fell to about 0.09 V, the cascode
went into triode, and the ramp lost linearity near 1.2 V (``ramp_slope``
bench, schematic).

Cause
-----

The cascode bias diode (w = 0.42, l = 12 um) ran at about 14 uA a square and
needed more than the 1.62 V supply.

Fix
---

The diode is now l = 4 um. The mirror keeps 0.19 to 0.24 V across it, and its
output current stays flat to 0.04 % from 0.8 to 1.25 V at every corner.
