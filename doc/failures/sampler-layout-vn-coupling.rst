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
line ``gate_s3n``. The row has been missed since.

Tried
-----

Every figure below is from the ``coupling`` bench on the extracted sampler
(``signoff sim signoff/spiketime.toml coupling``), at typical unless named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - To ``vout`` (fF)
     - To ``gate_s3n`` (fF)
     - Error (mV)
   * - Two contacts per hold node and ``vout`` column, as before the split
     - 0.156
     - 0.039
     - 1.25
   * - One contact per column, and a channel that starts 3 um above the NMOS
       row to keep the tracks away from the hold node pads
     - 0.112
     - 0.020
     - 0.77, and 0.92 at fast_hot (C_h 93.4 fF)
   * - Wider pitch around the switches
     - less than 0.01 lower
     - unchanged
     - no gain
   * - A metal1 link between the plate pads in place of a second via stack,
       and a lower ``vn`` via stack
     - less than 0.01 lower
     - unchanged
     - no gain
   * - A metal3 sheet over the channel
     - less than 0.01 lower
     - unchanged
     - no gain

The second row is the drawing in use.

Why it stays open
-----------------

Of the 0.92 mV at fast_hot, 0.49 mV comes from ``vout`` through Sa and S2 and
0.39 mV from ``gate_s3n`` through Sb. The ``vout`` part sits in the switches'
own contact fringe, which needs one column on each side of every gate, and
``vout`` must swing from ``vcm`` to the tap after the sampling instant in a
flip-around sampler. The ``gate_s3n`` part is Sb's own gate line and is the
same for every code, so it moves the held value like S2's injection does. A
larger C_h would lower both in proportion (about 0.19 pF for 0.5 mV), but it
slows the tap settling, which already misses its own row, and raises the
track kick. The row stays in the pending list with 0.92 mV as its best
figure.
