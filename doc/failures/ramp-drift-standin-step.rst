Ramp run stopped by the stand-in's cut-off
==========================================

In the clean-clone CI run at commit 0dd21e0, the ramp run of slow_hot model
sample 35 stopped at its trim conditions (1.8 V, 27 C) 0.1 ns into the
transient with too small a time step, so the model yield and the two slope
drift sigma rows had 39 of their 40 values and the run ended SIGNOFF FAIL.
The same deck, run again from that sample's folder with ngspice's default
start-up, did not stop; with signoff's start-up file (``ngbehavior=hsa``) it
stopped at the same instant.

Cause
-----

The ``ramp_drift`` deck starts the reference loop from a resistor on the
summing node that stands in for the switched capacitor, and cut that
resistor off in 10 ps. On that sample's draw at the trim conditions the step
left the summing node where the solver could not follow it.

Fix
---

The resistor is cut off over 100 ps (commit c45ab2d). Run again outside CI
from the CI run's folders with signoff's start-up file (schematic ramp,
extracted comparator): sample 35 runs through all three conditions (drift
+0.0396 % at the corner, -0.4556 % at 0 C), and gives the same figures with a
1 ns cut-off; samples 1, 2 and 12 print the CI run's slopes and drifts to
their last digit. A ``signoff sim`` run of the ``model`` bench at slow_hot
with two samples at c45ab2d reads the same drifts for samples 1 and 2. The
whole of CI has not run on this fix.
