Hold dummies fitted against the wrong source
============================================

The first whole-unit run at typical held every point 5.5 to 8.3 mV below its
tap, although the crossings were within 0.8 mV (``unit`` bench, schematic).

Cause
-----

The hold-side dummies of the sampling switch had been fitted on a bench that
drove vtable through 1 kohm. The real ladder presents a different impedance,
so a different share of the channel charge reaches the hold capacitor. In the
ladder setting the old dummies left -3.4 to -13 mV of injection.

Fix
---

The ``droop`` bench now drives vtable through the real ladder, and the dummies
were refitted on it (NMOS dummy 1.8 to 3.7 um, PMOS dummy 9.68 to 8.54 um).
Injection is now -0.44 to +1.26 mV at the 0.8 V end and -1.09 to +0.53 mV at
the 1.2 V end over the four corners (``droop`` bench, schematic), still above
the 0.7 mV line.
