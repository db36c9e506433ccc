Buffer gain below 70 dB (open)
==============================

The first sizes of the two-stage buffer gave a loop gain of 46 dB at typical
(``buffer_ac`` bench, schematic), against the plan's 70 dB. The buffer now
reaches 56 to 61 dB over the four corners.

Cause
-----

The held value depends on the gain through the change of ``vout`` between
track (0.8 V) and hold (the tap), divided by the gain and scaled by
(1 + C_vn/C_h). With 0.35 um loads and output device, both stages had about
20 dB each. The LVT input pair also has a low output resistance at short
lengths.

Tried
-----

A 1 um pair and a 2 um mirror load raised the first stage to about 37 dB. A
longer output device raises the second stage but loads ``stage1`` with its gate,
which pulls the output pole under the unity-gain frequency that the track
disturbance needs. A cascoded first stage would need bias voltages that the
10 uA bias input does not provide.

Effect
------

The held value at the 1.2 V end is 0.4 to 1.6 mV lower than at the 0.8 V end,
once the drop of the reference sources is taken out (``hold_mismatch`` bench
without mismatch, schematic).
This is a gain error of the transfer, the same for every die at a corner.
