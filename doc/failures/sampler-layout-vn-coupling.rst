Sampler hold node coupled to vout across its own switches
=========================================================

The ``coupling`` bench reads the extracted capacitance from the hold node to
the lines that move after sampling. In the first drawing of the sampler, with
the hold capacitor's top plate on ``vn`` and S2 drawn as two fingers on either
side of its dummy, it read 0.382 fF to ``vout`` at typical, a coupling error
of 1.43 mV against the 0.5 mV line (C_h 107 fF, extracted layout).

Cause
-----

Little of it came from the routing. The hold node has no channel track, runs
on metal4 over a vssa sheet, and showed no coupling to the S1 or latch lines.
The coupling sat in the switches. Magic adds a fringe from the li and metal1
of each contact column to the diffusion of the other net beyond the gate, and
each gate edge with the hold node on one side and ``vout`` on the other added
about 0.2 fF with full contact columns. A trial cell holding S2 and its dummy
alone gave nearly the same figure.

Fix
---

S2 is drawn as one finger mirrored by its dummy around the shared plate
column, so only one of its gate edges faces ``vout`` (0.236 fF, 0.88 mV).
Capping the hold node and ``vout`` columns at two contacts brought it to
0.088 fF, 0.35 mV at typical.

The schematic then moved the charge to the top plate ``vplate``, with Sa from
``vout`` to ``vn`` and Sb from ``vn`` to the plate, so two switches now have
``vout`` on one side and the hold node on the other, and Sb's gate is the S3
line ``gate_s3n``. With two contacts the bench read 0.156 fF to ``vout`` and
0.039 fF to ``gate_s3n``, 1.25 mV at typical. One contact per column and a
channel that starts 3 um above the NMOS row, which keeps the tracks away from
the hold node pads, bring it to 0.112 fF and 0.020 fF, that is 0.77 mV at
typical and 0.92 mV at fast_hot, where C_h is 93.4 fF.

A wider pitch around the switches, a metal1 link between the plate pads in
place of a second via stack, a lower ``vn`` via stack and a metal3 sheet over
the channel each gained less than 0.01 fF. The row is still missed. Of the
0.92 mV at fast_hot, 0.49 mV comes from ``vout`` through Sa and S2 and
0.39 mV from ``gate_s3n`` through Sb, which is part of Sb's own switching
charge and is the same for every code.
