Sampler injection moved by the extraction
=========================================

The ``droop`` bench at fast_hot gives a held value 1.37 mV below the tap at
0.8 V and 1.90 mV below it at 1.2 V on the extracted sampler, against
+0.20 mV and -0.10 mV on the schematic at the same corner. The droop over
2 us rises from 0.20 mV to 0.35 mV. Both runs use the final sampler layout
with the real ladder and buffer (``signoff sim signoff/spiketime.toml droop
--corner fast_hot``, with and without ``--schematic``).

Cause
-----

The S2 dummy was fitted on the schematic, where the hold node carries a 1 fF
wire-load estimate. The extracted hold node (``vplate`` and ``vn``) carries
2.9 fF to vssa and the drawn junctions of S2, its dummy and Sb, about 2.6
times the junction area that the schematic gives them. Both change the share
of the S2 channel charge that the dummy takes back. The wiring from the
switch gates adds a further offset of about 0.4 mV at fast_hot: 0.020 fF from
``gate_s3n``, 0.015 fF from ``dummy_s2``, 0.013 fF from ``gate_s2`` and
0.004 fF from ``gate_sa`` (``coupling`` bench). The larger junctions also
explain the higher droop.

Fix
---

Not fixed in the layout. The droop bench now simulates the extracted sampler,
so the dummy can be refitted on it, and a change of its width flows into the
layout without a script change. The junction area on the plate is set by the
840 nm contact pitch of the drawing code; a tighter pitch for the switch group
would shrink it, but would bring the contact columns closer across the gates
and raise the coupling to ``vout``.
