Track disturbance over its line at the low bias bound (open)
============================================================

The ``buffer_kick`` bench fed the buffer an ideal 10 uA. It now runs at both
bounds of the ramp's bias output row, 8 and 11.5 uA, and prints the larger
disturbance. At 8 uA the held value moves by more than 0.8 mV at the hot
corners (``signoff sim`` of the bench, nominal devices, extracted sampler,
schematic buffer; the 10 uA column is the same deck with both bounds set to
10 uA).

=========  ==========  ==========  ===========
corner     8 uA        10 uA       11.5 uA
=========  ==========  ==========  ===========
typical    0.235 mV    0.124 mV    0.374 mV
slow_cold  0.576 mV    0.415 mV    0.623 mV
slow_hot   1.517 mV    0.467 mV    0.081 mV
fast_hot   1.227 mV    0.163 mV    0.215 mV
=========  ==========  ==========  ===========

The worst case is the 0.4 V step 10 ns before the opening. With the bias
that the ramp itself gives at the corner (``ramp_slope``, nominal devices),
the same deck reads 0.907 mV at fast_hot (8.47 uA) and 0.159 mV at slow_hot
(11.09 uA), so the line is missed at fast_hot at the chip's own bias.

Cause
-----

The tail and the output stage mirror the bias, so at 8 uA the buffer has
20 % less current in both stages. Its unity-gain frequency in track falls
from 64 to 53 MHz at typical and to 45 MHz at slow_hot (``buffer_ac``), and
10 ns after a 0.4 V step the recovery is not finished. The residue is the
tail of a damped response, so it does not fall steadily with more bias; at
typical and slow_cold both bounds read more than 10 uA.

Fix
---

Not fixed. The buffer needs its recovery at the low end of the bias range,
or the ramp's bias output a narrower spread. At fast_hot the ramp gives
8.47 uA, close to the lower bound.
