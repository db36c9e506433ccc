Model block runs at an ideal bias
=================================

The model's comparator and hold runs fed an ideal 10 uA, while in the unit
both blocks take their bias from the ramp's outputs, which ``ramp_slope`` reads
at 9.69 (typical), 10.97 (slow_cold), 11.09 (slow_hot) and 8.47 uA
(fast_hot).

Fix
---

Both runs now go through every case at 8.0 and at 11.5 uA, the bounds at which
the ramp's bias rows hold its outputs, and the model judges a sample at each
bound. A sample passes only if it passes at both, and the bench prints the
worse held error. Neither bound is the worse for every parameter (nominal
devices, run outside CI):

===============================  =================  =================
figure                           8.0 uA             11.5 uA
===============================  =================  =================
comparator delay, typical        9.36 to 9.41 ns    7.21 to 7.26 ns
held error at 1.2 V, typical     +2.60 mV           +1.56 mV
held error at 0.8 V, typical     +1.55 mV           +1.59 mV
held error at 1.2 V, slow_hot    +0.36 mV           +0.53 mV
coupling at 1.2 V, slow_hot      -0.24 mV           -0.47 mV
===============================  =================  =================
