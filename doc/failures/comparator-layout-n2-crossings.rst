Comparator delay shortened by the first drawing
===============================================

In the first drawing of the comparator the delay at typical was 4.76 ns and
the offset 1.19 mV (``offset`` bench of the comparator configuration,
extracted layout), against 7.12 ns and 1.78 mV on the schematic at the same
corner. Added wiring can only slow the comparator, so a delay 2.4 ns shorter
than the schematic's pointed at coupling, not load.

Cause
-----

SW1 and SW3 were placed between SW2 and C1, so the n2 track ran past them and
their stubs crossed it. The extraction gave n2 0.70 fF to ``ramp_b``, 0.62 fF
to ``vramp``, 0.43 fF to ``sample_b`` and 0.58 fF to ``zero_dummy``. These
lines move after SW2 opens, and N2 holds the auto-zero level only on C1.

Fix
---

SW1 and SW3 were moved left of the U2 and U1 stages in both rows, so that the n2
track reaches only U1, SW2, its dummy and the C1 strap. The couplings left on
n2 are 0.52 fF to n3, 0.15 fF to ``zero`` and 0.25 fF to ``zero_dummy``. The
extracted delay is now 8.80 ns and the offset 2.20 mV at typical, 1.7 ns
slower than the schematic, as the wiring load should make it.

In the unit's configuration, at typical, the extracted comparator gives a
delay of 9.35 ns, an offset of 2.34 mV and an offset sigma of 0.265 mV over 40
samples, against 7.12 ns, 1.78 mV and 0.235 mV on the schematic.
