Logic current above its budget line
===================================

The ``current`` bench at typical estimated the first sequencer at 135 uA
(243 uW at 1.8 V, OpenSTA on the synthesised netlist), against the plan's line
of 50 uA.

Cause
-----

Most of the power was in the 160-to-5 table multiplexer. Its select came from
the incremented frame count, changed every two clocks, and fanned out to the
whole multiplexer tree. The activity comes from a unit-delay Icarus run of the
synthesised netlist, so glitches through the tree are counted.

Attempts
--------

Each figure is the total of OpenSTA's ``report_power`` for one frame after the
load of the logistic table, with the activity bench in ``tb/`` and the typical
Liberty, run on the synthesised netlist.

.. list-table::
   :header-rows: 1

   * - Sequencer
     - Power
     - Current at 1.8 V
   * - first cut, 32-to-1 multiplexer selected by the incremented count
     - 243 uW
     - 135 uA
   * - rotating table, shifted one entry every two clocks
     - 218 uW
     - 121 uA
   * - count holds the coming edge, so decodes and the select are registered
       bits; rows of four entries loaded into a register on a gated clock once
       every eight clocks; a 4-to-1 multiplexer picks the entry
     - 96 uW
     - 53 uA
   * - the same, with the loaded flag decoded from the bit count instead of
       registered
     - 95 uW
     - 53 uA
   * - the same, with the row number stepped by its own 3-bit counter on the
       row clock instead of decoded from the frame count
     - 75 uW
     - 42 uA

Fix
---

The last row is the design. The 21 flops on the free-running clock now take
about 53 uW of the 75 uW, and the table and row registers only switch during a
load and once every eight clocks. Both gated clocks also run while ``rst_n`` is
low, so their counters are cleared by an edge in simulation as well. A reset
therefore shifts the table, which needs a new load after every reset in any
case.
