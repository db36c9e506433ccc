Inner taps settle far slower than the reference pins (open)
===========================================================

The ``tap_settling`` bench stepped only between taps 0 and 31, which sit on
the reference pins. It now also steps from tap 0 to tap 16 and from tap 31
to tap 8, and runs every case at both bias bounds (8 and 11.5 uA). The table
gives the settling part of the held value, the held value against a copy
that sat at the final code from the start, worst of the two bounds
(``signoff sim`` of the bench at each corner, nominal devices, extracted
sampler).

=========  =========  =========  =========  =========
corner     0 to 31    31 to 0    0 to 16    31 to 8
=========  =========  =========  =========  =========
typical    +1.23 mV   -0.79 mV   -0.59 mV   -1.07 mV
slow_cold  -4.09 mV   -0.91 mV   -9.65 mV   +7.64 mV
slow_hot   +3.86 mV   -3.89 mV   -6.54 mV   +3.63 mV
fast_hot   +2.89 mV   -2.70 mV   +1.72 mV   -2.37 mV
=========  =========  =========  =========  =========

Every case misses the 0.8 mV line at the slow corners, and the inner steps
miss it by a factor of up to 12.

Cause
-----

A tap on a reference pin is held by the pin's 5 ohm and 100 pF. An inner tap
sees the string's own resistance, about 830 ohm at tap 16 and 640 ohm at
tap 8, and the charge for C_h and the tree must come through it. At
slow_cold ``vtable`` itself is still 5.2 mV short of tap 16 and 3.8 mV past
tap 8 when S2 opens, against 0.8 mV for tap 31. At slow_hot the inner taps
are as slow, and the buffer's recovery adds to the pin cases. At typical and
fast_hot the bias sets most of the figure: at fast_hot the settling part of
the step from 0 to 31 is 2.89 mV at 8 uA and 0.48 mV at 11.5 uA.

Fix
---

Not fixed. The string and tree need a lower impedance at the middle taps
(more string current, or a buffered tap), or the opening must wait for a
settled window as the row of channels does. The ``tap_settling`` row reads
``settling_mv``, the worst settling part over the four cases and both
bounds, and the switch residue is printed apart as ``switch_residue_mv``.
