Ramp nonlinearity overstated by the bench
=========================================

The ``ramp_slope`` bench (schematic) read up to 0.854 mV of nonlinearity where the ramp
deviated from its line by 0.094 mV.

Cause
-----

The line fit averaged raw time times voltage, and the subtraction that
follows cancels to about one part in seventy, which magnified the small error
of ``meas avg`` at the ends of the window.

Fix
---

Time and voltage are centred before they are averaged. The earlier figures of
0.34 to 0.86 mV were mostly this error.
