Offset bench misread the auto-zero charge at 0.1 ns steps
=========================================================

The ``offset`` bench ran at a largest step of 0.1 ns throughout. Like the
model's comparator run (see Comparator delay depended on the time step at
the auto-zero opening), it then misread the charge that SW2 leaves on N2,
and its offset and delay moved with the step. The table sets the bench
against the same deck at 0.01 ns throughout (``signoff sim``, nominal
devices, extracted comparator).

=====================  ============================  ============================
figure at 8 uA bias    typical, bench and 0.01 ns    slow_cold, bench and 0.01 ns
=====================  ============================  ============================
``offset_mv``          2.703 and 2.350               2.247 and 2.320
``delay_ns``           10.815 and 9.400              8.990 and 9.276
``delay_drift_ns``     0 and 0                       -1.550 and -0.745
=====================  ============================  ============================

Cause
-----

SW2 opens in well under a nanosecond, and at 0.1 ns the charge split is
integrated with too few points. The error differs between corners, so it
did not cancel in the drift either.

Fix
---

The bench holds the step to 20 ps across the edges of ``phi_zero``,
``phi_sample`` and ``phi_ramp`` and to 100 ps from 10 ns before the ideal
crossing to 40 ns after it, and lets it grow to 2 ns elsewhere. Every printed
figure is then within 0.003 mV and 0.01 ns of the 0.01 ns deck at both
bounds, and the bench takes about 6 s of one core instead of 12. At 10 uA the
figures moved as follows: ``offset_mv`` 2.338 to 2.005 and ``delay_ns`` 9.35
to 8.02 at typical, and ``offset_mv`` 1.925 to 1.990, ``delay_ns`` 7.697 to
7.963 and ``delay_drift_ns`` -1.391 to -0.620 at slow_cold.
