Ramp slope under the comparator's load
======================================

The first model bench took the ramp's slope from the ramp drift deck, which
loads the ramp with 50 fF in place of the comparator. With those parameters
the model trimmed the slope to code 31 at typical, while the unit trims to
code 37. The unit reads the 1.2 V crossing about 6 mV later than that slope
predicts, because its ramp is slower over 0.8 to 1.2 V.

A run of the same deck with the real comparator on ``vramp`` (its phases at
the frame's clocks and a 1.0 V input) gave 0.2481 V/us at typical against
0.2509 V/us with the 50 fF estimate, 1.1 % slower. The comparator's delay is
not the cause: the model's comparator run gave 8.70 ns at 0.8 V and 8.71 ns at
1.2 V.

The model's ramp run now drives the real comparator, and reads the slope over
the whole range from 0.8 to 1.2 V. The model then trims to code 35 at typical
(model bench at typical, schematic ramp, extracted comparator). The remaining
two codes, about 0.5 % of slope, are not explained. The ``ramp_slope`` and
``ramp_drift`` rows still use the 50 fF estimate, so their slopes read about
1 % fast against the ramp in the unit; the trim absorbs that, and the drift
between the trim conditions and the corner is a ratio of two runs with one load.
