Sequencer place and route
=========================

The sequencer goes through the stock OpenROAD flow in ``$FLOW_HOME`` on the
sky130hd platform, from ``rtl/sequencer.sv`` unchanged to a routed layout. You
run it with ``make flow``, which calls ``flow/flow.sh`` with ``build/flow`` as
the flow's work folder and then times the routed result at each corner. The
flow's own folders are never written. The ``flow`` bench of
``signoff/spiketime.toml`` runs the same module in its run folder and prints
``route_violations``, ``worst_slack_slow_ns`` and ``worst_slack_fast_ns``.

Constraints
-----------

``flow/sequencer.sdc`` holds the 40 MHz clock and a 5 % derate, early and
late, on cells and nets. The inputs change on the falling clock edge, as the
unit benches drive them, and every port is timed against 20 % of the period.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - Liberty
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``

The flow repairs both corners in one session, with a hold margin of 0.1 ns.
The bench then reads the routed database and its extracted SPEF in one
OpenROAD session for each corner, with only that corner's Liberty loaded. The
SPEF comes from the platform's single set of extraction rules, so both corners
use the same wire parasitics.

Clock gates
-----------

Synthesis merges each AND gate of the two clock gates with its reset term into
one ``a21boi`` cell, on which OpenSTA infers no clock gating check. The SDC
finds each gate from its gated clock net (``table_clock``, ``row_clock``) and
puts data checks on its enable pins: an enable must settle before the rising
edge at the gate and hold until the falling edge. The latch of ``load_en``
opens on the edge that launches ``load_en``, so it always borrows time, and
OpenSTA gives its D pin a slack of exactly zero. The setup figure skips such a
latch end, because the borrowed time is checked at the gate.

The stock clock tree used ``clkbuf_16`` throughout and padded the free-running
branch with seven delay buffers to match the gated table tree. The flow
therefore builds the tree from ``clkbuf_2`` to ``clkbuf_8`` without insertion
delay.

Results
-------

These come from one ``signoff sim signoff/spiketime.toml flow`` run on the
extracted routed layout, which took 251 s on two cores.

.. list-table:: Routed sequencer
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack
     - 5.36 ns
     - 6.52 ns
   * - worst hold slack
     - 0.499 ns
     - 0.103 ns
   * - router violations
     - 0
     -

Power
-----

``python3 -m spiketime.routed_power build/flow`` runs the activity bench of
``tb/`` on the routed netlist (one frame after a load of the logistic table,
unit delay in Icarus) and OpenSTA's ``report_power`` with the typical Liberty
and the extracted SPEF. You run it after ``make flow``.

.. list-table:: Logic power at 1.8 V, typical Liberty
   :header-rows: 1

   * - netlist
     - clock
     - total
     - current
   * - synthesised (``current`` bench)
     - 1.5 uW
     - 75.0 uW
     - 41.7 uA
   * - routed, with extracted wires
     - 27.6 uW
     - 120.9 uW
     - 67.1 uA

The routed figure counts the clock tree, the hold buffers and the wire
capacitance, which the synthesised netlist lacks. The ``current`` bench still
uses the synthesised netlist, because it would have to run the whole flow
within its own run to use the routed one.
