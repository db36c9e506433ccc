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

Flip-around sampler
-------------------

The buffer input is no longer on an open hold node, so the kick of the first
cut is gone. A table step now disturbs the held value in another way. In
track it charges C_h, the charge reaches ``vout``, and the buffer must
restore ``vout`` before the sampling instant. The bench reads this from the
held ``vout`` after the flip. With the plate on the buffer input this left 5.5
to 14 mV at the slow corners (see Plate current through S2 reached the buffer
input). With the buffer input on ``vout`` in track and the final buffer
(40 uA first stage, 200 uA output stage, 0.5 pF and 6 kohm), the figure is as
follows (``buffer_kick`` bench, extracted sampler with its capacitance,
schematic buffer).

===========  ==============
corner       kick_mv (mV)
===========  ==============
typical      0.428
slow_cold    0.065
slow_hot     0.627
fast_hot     0.232
===========  ==============
