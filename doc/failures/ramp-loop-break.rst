Reference loop could not be broken from a testbench
===================================================

The loop of the switched-capacitor reference had no port at which a bench
could break it, because the ramp was one flat subcircuit.

Fix
---

``ramp.spice`` holds ``ramp_core``, with the summing node and the amplifier
input as extra ports, and a ``ramp`` wrapper that closes the loop, so the
ports of ``ramp`` are unchanged. The ``ramp_loop`` bench breaks the loop at
the amplifier input with 1 GH and 1 F, and holds a closed-loop copy beside it
to show that both sit at the same operating point. Internal nodes of the unit
now read ``xramp.xcore.NODE``.
