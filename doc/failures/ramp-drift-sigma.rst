Ramp slope drift of each sample
===============================

With the same mismatch draw at the corner and at the trim conditions (27 C,
1.8 V), the slope at code 32 drifted with a sigma of 0.270 % at slow_hot
and 0.190 % at slow_cold over 40 samples, against 0.1 % (``ramp_drift``
bench, schematic). The means were -0.025 % and -0.651 %.

The deck now reads the frame at 5 us, from 0.8 to 1.15 V, with the ramp
driving the extracted comparator in place of a 50 fF load, and the slow_hot
row takes its 40 samples from the ``model`` bench, whose ramp run is that
deck. In the clean-clone CI run at commit 64c4f59 the sigma was 0.238 % at
slow_hot (mean -0.187 %) and 0.168 % at slow_cold (mean -0.677 %), still
against 0.1 %.

Cause
-----

Across the first slow_hot samples the drift fell by about 0.1 % for each 1 %
that the sample's slope stood above nominal at the trim conditions
(correlation -0.6). The mirror was suspected first, because its units run at
tens of nanoamps in moderate inversion. Split runs show that the per-sample
part comes from the reference current instead. In slow_hot samples 1 and 3
(``ramp_drift`` deck with ammeters in the reference and ramp branches,
schematic, same seeds as the bench) the ramp-to-reference current ratio
drifted by -0.037 % and -0.045 %, while the reference current itself drifted
by +0.254 % and -0.405 %. The average summing-node offset moved by less than
0.1 mV in both.

.. list-table::
   :header-rows: 1

   * - Split run, slow_hot
     - Sample 1
     - Sample 3
   * - Design as is
     - +0.182 %
     - -0.480 %
   * - Switched-capacitor switches without mismatch
     - +0.143 %
     - -0.468 %
   * - Phase generator without mismatch
     - -0.015 %
     - -0.315 %

The mismatch was removed by copies of the kit models whose draw is
multiplied by zero, so every other device keeps its draw. The phase
generator's mismatch carries about half of the spread between the two
samples. The rest was not traced. The kit clock buffer of the testbench also
has mismatch and was not split out.

Tried
-----

Every figure is from ``ramp_drift`` at slow_hot with 10 samples (seeds 1 to
10, schematic). The same seeds gave 0.29 % over the first 6 samples of the
design as is, and the clean-clone CI run gave 0.270 % over 40.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reason
     - Sigma
     - Mean
   * - Mirror units 0.53/16 um instead of 0.53/4 um, cascode diode l = 6 um
       instead of 4 um, nulling resistor l = 100 um instead of 40 um
     - four times the area and the inversion level of each unit
     - 0.205 %
     - -0.176 %
   * - Summing capacitor 60 x 60 um instead of 30 x 30 um
     - a quarter of the summing-node ripple, in case the phase timing acted
       through it
     - 0.250 %
     - +0.354 %
   * - Long-gate phase inverters four times as wide (1.68 and 3.36 um)
     - sharper and better matched edges on the complementary phases
     - 0.527 %
     - -0.142 %

None of the three meets 0.1 %, so none was kept and the netlist is unchanged.
The best figure is 0.205 % (first attempt), and it costs loop phase margin,
which fell from 68.9 to 46.7 deg at slow_hot (``ramp_loop``, schematic), and
start-up, which rose from 1.61 to 3.88 us at slow_hot (``startup``, with the
nulling resistor at 40 um). The 40-sample runs were not made, and the other
ramp rows were not run on any attempt at the four corners.

What to try
-----------

The summing capacitor does not set the spread, and the mirror sets only a
small part of it. Look next at how each switch's channel charge splits
between its terminals and its dummy, which depends on the timing of each
phase against its complement. Both come from the weak long-gate inverters.
Run the split with only the final inverters or only the long-gate inverters
free of mismatch before the next change.
