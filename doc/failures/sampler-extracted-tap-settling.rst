Tap settling slower on the extracted sampler
============================================

The ``tap_settling`` bench at slow_cold leaves 2.65 mV of residual on the
extracted sampler (rise -2.65 mV, fall +1.80 mV), against 1.45 mV on the
schematic (rise -1.45 mV, fall +1.21 mV), with the switch opening 9.33 ns and
8.87 ns after the code edge. Both miss the 0.8 mV line (``signoff sim
signoff/spiketime.toml tap_settling --corner slow_cold``, with and without
``--schematic``, final sampler layout).

Cause
-----

The residual falls off exponentially with the time constant of the ladder,
tree and S1 into C_h, so a few per cent more capacitance on that path shows
strongly in it. The extraction gives ``vtop`` 14.5 fF in all, against the
3 fF wire-load estimate that the schematic carried before the layout: 4.4 fF
to vssa from the bottom plate of C_h, its via2 extension and the long channel
track, and 1.2 fF to ``dummy_s2``, 0.9 fF to ``vout`` and 0.7 fF to
``vtable`` from tracks that run beside it. The hold node adds 2.9 fF to vssa
and the drawn junctions of its switches. A time constant about 10 % longer
roughly doubles the residual left after 9 ns, which is consistent with the change seen.
The later opening, from the 10.4 fF that the extraction puts on ``gate_s2``,
gives the tap 0.46 ns more but does not make up for it.

Fix
---

Not fixed. The layout cannot remove the bottom plate's own parasitic, which
the plan places on ``vtop`` on purpose. Moving the ``vtop`` track to the
bottom of the channel, next to the plate, would shorten its run and its
neighbours. The schematic already misses the line at slow_cold, so the tap
path itself needs more speed (ladder and tree impedance, or S1) before the
layout margin matters.
