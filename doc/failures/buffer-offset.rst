Buffer offset against its kick (closed)
=======================================

With the kick inside its 0.8 mV line, the buffer's offset sigma is 9.2 mV at
slow_hot over 40 samples (``buffer_ac`` bench, schematic, seed 1), against
the plan's 0.8 mV.

Cause
-----

The kick grows with the width of the input pair while the offset falls only
with the square root of its area. A 0.4 V step 10 ns before the opening is
still slewing when the switch opens, because the Miller capacitor sees only
the tail current and the output falls at the sink current into 2 pF.

Tried
-----

A large weak-inversion pair (sigma 1.8 mV) kicked 7 to 11 mV. Split tails
joined by a resistor cut the kick fivefold but raised the sigma to 2.2 to
2.7 mV and cost the phase margin. Source degeneration gave 4.2 mV, and long
narrow pairs starved the tail. A regular-Vt pair was kept for its lower
mismatch coefficient, at the cost of 1.3 to 1.9 mV of systematic offset at a
0.8 V input, where its tail node sits near ground.

Flip-around sampler
-------------------

The sampler now holds the buffer's offset on the hold capacitor in track and
flips the capacitor around the buffer in hold, so the offset cancels and the
pair no longer sits on an open hold node. The held output at the 0.8 V and
1.2 V ends of the table has a sigma of 0.151 mV at slow_hot over 40 samples
(``hold_mismatch`` bench, schematic, seeds 1 to 40), against 9.2 mV for the first
cut's buffer. The pair is now nfet_01v8_lvt, 6/1 um. What is left is the
mismatch of the switch charges and of the ladder's end switches.
