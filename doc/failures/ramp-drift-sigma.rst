Ramp slope drift of each sample
===============================

With the same mismatch draw at the corner and at the trim conditions (27 C,
1.8 V), the slope at code 32 drifted with a sigma of 0.270 % at slow_hot
and 0.190 % at slow_cold over 40 samples, against 0.1 % (``ramp_drift``
bench, schematic). The means were -0.025 % and -0.651 %.

Cause
-----

Across the first slow_hot samples the drift fell by about 0.1 % for each 1 %
that the sample's slope stood above nominal at the trim conditions
(correlation -0.6). That is the signature of the mirror: the mirror units run
at tens of nanoamps in moderate inversion, so a threshold mismatch between
the reference and ramp groups gives a current ratio error of gm/I times the
mismatch, and gm/I falls as the temperature rises. The trim removes the
ratio error at 27 C but not its change. The loop amplifier's offset also
sets the slope of a sample, but it is a threshold offset and barely drifts.

What to try
-----------

The ratio error shrinks with the unit area and with the inversion level.
Units of 0.53/16 um instead of 0.53/4 um hold four times the area and four
times the inversion level at the same current, for an estimated factor of
about three. They need a new cascode bias for the larger saturation voltage,
and the loop, the trim settling and the start-up must be run again with the
larger gate capacitance. This was not tried.
