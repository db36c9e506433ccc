Plate current through S2 reached the buffer input
==================================================

In the first wiring of the flip-around sampler, the top plate of C_h was the
buffer's inverting input, and S2 joined it to ``vout`` in track. A 0.4 V code
step 9 ns before the opening left residual_mv of 19.6 and 31.6 mV at
slow_cold (``tap_settling`` bench, schematic, S2 2 um, C_h 0.1 pF). With a
0.4 V step 10 ns before the opening, the held value moved by 5.5 to 14 mV at
slow_cold and slow_hot with the first buffer sizes (``buffer_kick`` bench,
schematic), against 0.8 mV.

Cause
-----

Each table step charges C_h, and in track that charge (40 fC for 0.4 V)
returns to ``vout`` through S2. S2 passes 0.8 V with its body at ground, so
its resistance is about 19 kohm um at slow_cold, 13 kohm um at slow_hot and
2.4 kohm um at typical (one LVT device at 0.8 V and full gate drive,
schematic), well above the 3 kohm for 1 um of the design review. The drop
across S2 sits on the amplifier input, and the Miller capacitor integrates it.
At slow_cold the plate rose 0.2 V, ``vout`` was driven 100 mV the other way,
and the loop took longer than the 9 ns window to return. The error scales with
the charge times the resistance of S2, so a larger S2 helps only in
proportion, and S2 at 3 and 5 um lost its dummy fit at fast_hot (see
Switch injection varies with the corner). The best buffer sizes still left
2.6 mV at slow_cold and 2.5 mV at slow_hot.

Fix
---

The buffer input ``vn`` is no longer the plate. In track, Sa ties ``vn`` to
``vout``, so the buffer is in unity gain around its own output, while S2 still
ties the plate (``vplate``) to ``vout``. At the latch edge S2 opens first, so
the plate charge is fixed at the sampling instant, then Sa opens with S1, and
Sb joins ``vn`` to the plate as S3 closes. The buffer's offset is still held on
the plate, because the plate sits at ``vout`` in track. The plate current now
reaches only the 2 pF on ``vout``, and neither S2 nor Sa sits in the track loop
as a low pole. With the same S2, the ``tap_settling`` residual at slow_cold
fell to 1.3 mV and the ``buffer_kick`` figure at slow_hot to 1.9 mV, before
the buffer was retuned (schematic). Sb is half of Sa, so it takes back the
charge that Sa leaves on ``vn``, and both switch at the 0.8 V common mode, so
their residue does not depend on the code.
