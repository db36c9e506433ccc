Buffer kicked the open hold node by 182 mV
==========================================

The first buffer, with a 36/4 um input pair sized for offset, kicked the hold
node by 182 mV and left 138 mV of settling residual (``buffer_kick`` bench,
schematic).

Cause
-----

The gate charge of the pair was about three times that of the hold
capacitor, and the buffer was still slewing when the switch opened 10 ns
after a 0.4 V step.

Fix
---

A small pair (now regular-Vt, 1.2/0.5 um, with a 40 uA tail) brings the kick
to 0.31 to 0.65 mV over the four corners.
