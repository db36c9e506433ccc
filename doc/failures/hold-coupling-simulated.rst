Hold node coupling read from a simulation (open)
================================================

The ``coupling`` bench turned the extracted capacitances of the hold node
into a held error by hand, counting ``vout`` and ``vtable`` at the 0.4 V
swing and the S1, S3 and latch lines at the supply, and it left out
``gate_s2``, ``dummy_s2`` and ``gate_sa``. It now simulates the extracted
sampler with its buffer, held at 0.8 V and at 1.2 V, beside a copy of the
same netlist in which every capacitor from the hold node (``vplate`` and
``vn``) to another net is moved onto vssa. The supplies and ``vtop``, which
is C_h's own bottom plate, keep their capacitors. The held values differ by
the error of the couplings alone, with every coupling the extraction holds,
and the table moves to the other end 30 ns after the opening. The row reads
the error at the 1.2 V tap, the worse of the two bias bounds.

=========  ============  ============  ==============
corner     1.2 V tap     0.8 V tap     sum by hand
=========  ============  ============  ==============
typical    -0.702 mV     -0.300 mV     1.302 mV
slow_cold  -0.585 mV     -0.233 mV     1.067 mV
slow_hot   -0.584 mV     -0.233 mV     1.067 mV
fast_hot   -0.853 mV     -0.391 mV     1.593 mV
=========  ============  ============  ==============

(``signoff sim`` of the bench at each corner, nominal devices, extracted
sampler, schematic buffer. The sum by hand counts every line at its full
swing, the old way, with the three lines that were left out.)

Cause
-----

The 0.8 V figure holds the part that is the same at every tap: Sb's own gate
line ``gate_s3n`` rises with S3, and the ``gate_s2`` and ``dummy_s2``
couplings nearly cancel. The 1.2 V figure adds the coupling to ``vout``
(0.112 fF), which moves by 0.4 V after the opening. The sum by hand is about
twice the simulated error because the gate lines move in both directions,
and part of each switch edge arrives while that switch still conducts.

Fix
---

Not fixed. The row stays missed at every corner. The capacitances are still
printed as a breakdown (``c_*_ff``, ``hold_ff`` and ``coupling_estimate_mv``),
and the layout note on the hold node's coupling to ``vout`` gives the
drawing's options.
