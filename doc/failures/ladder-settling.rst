Ladder too slow at slow_cold
============================

With the first switch sizes the ladder and sampler left +2.0 mV of settling
error 9 ns after a 0.4 V code step at slow_cold (``tap_settling`` bench,
schematic).

Cause
-----

At the 0.8 V end the LVT NMOS switches of the tree lose gate drive to the
body effect, so the time constant with the hold capacitor was about 1.45 ns
against the plan's 1.3 ns.

Fix
---

The tap-level switches are doubled to 16 um and the group-level switches to
32 um. The settling error is now +0.23 and -0.13 mV, measured against copies
whose code stepped 250 ns before the opening.
