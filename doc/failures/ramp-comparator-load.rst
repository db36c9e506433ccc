Ramp slope under the comparator's load
======================================

The first model bench took the ramp's slope from the ramp drift deck, which
loads the ramp with 50 fF in place of the comparator. With those parameters
the model trimmed the slope to code 31 at typical, while the unit trims to
code 37. The unit reads the 1.2 V crossing about 6 mV later than that slope
predicts, because its ramp is slower over 0.8 to 1.2 V.

A run of the same deck with the real comparator on ``vramp`` (its phases at
the frame's clocks and a 1.0 V input) gave 0.2481 V/us at typical against
0.2509 V/us with the 50 fF estimate, 1.1 % slower. The comparator's delay is
not the cause: the model's comparator run gave 8.70 ns at 0.8 V and 8.71 ns at
1.2 V.

The model's ramp run now drives the real comparator, and read the slope over
the whole range from 0.8 to 1.2 V. The model then trimmed to code 35 at typical
(model bench at typical, schematic ramp, extracted comparator). The remaining
two codes, about 0.5 % of slope, are not explained. The ``ramp_slope`` row
still uses the 50 fF estimate, so its slope reads about 1 % fast against the
ramp in the unit; the trim absorbs that. The ``ramp_drift`` deck is now the
model's ramp run itself, with the comparator on ``vramp``.

Readings compared
-----------------

The unit's trim readings at typical (clean-clone CI run of this change,
``unit`` bench) were set beside the model's readings with the same codes and
the trim-condition parameters of a ``model`` bench run at typical (outside
CI). Both are crossing errors in mV.

.. list-table::
   :header-rows: 1

   * - offset, slope, input
     - unit
     - model
   * - 7, 32, 0.8 V
     - -0.615
     - +0.355
   * - 6, 32, 0.8 V
     - +1.478
     - +2.371
   * - 7, 32, 1.2 V
     - +5.527
     - +3.420
   * - 7, 36, 1.2 V
     - +0.585
     - -0.893
   * - 7, 37, 1.2 V
     - -0.272
     - -1.957
   * - 7, 38, 1.2 V
     - -1.064
     - -3.015

Three things show in it:

- The offset step agrees: 2.09 mV a code in the unit, 2.02 mV in the model.
- The slope code moves the 1.2 V reading by 0.82 mV a code in the unit and by
  1.06 mV in the model. The model takes the ideal law of the mirror, 10.5
  units plus code/32 of a unit, so one code is 1/368 of the slope; in the unit
  it is about 1/490. At fast_hot's trim conditions the unit read 2.57 mV
  between codes 39 and 40, where four trim bits change at once, so the trim
  units also carry their own mismatch of width. The model has neither.
- At code 32 the span from the 0.8 V to the 1.2 V reading is 6.14 mV in the
  unit and 3.07 mV in the model, so the unit's ramp is about 0.8 % slower than
  the model's between those two crossings, or its comparator is slower at
  1.2 V by about 12 ns. This part is not traced.

Runs of the model's ramp deck at typical with the comparator input at 0.6,
1.0 and 1.3 V (outside CI) gave 0.248365, 0.2481 and 0.248384 V/us: the
comparator's trip in the middle of the ramp kicks it by about 0.4 mV, so the
1.0 V input reads the slope 0.11 % low against a ramp that does not trip in
the window, as in the trim readings. That is a fifth of the gap. The deck's
comparator input is now 1.3 V.

The read over 0.8 to 1.2 V failed on one sample: in a clean-clone CI run,
``ramp_drift`` slow_cold sample 31 reached 1.2 V 0.3 ns after the limit of its
window, because the ramp is reset at clock 68, 1.70 us after t0, and that
sample's ramp is about 5 % slow at code 32. The deck now reads the slope from
0.8 to 1.15 V. On the same sample (run outside CI) the slope to 1.15 V was
0.236649 V/us and the slope to 1.2 V 0.236974 V/us at the corner, 0.238945
and 0.238871 V/us at the trim conditions, so the shorter read moves the
slope by at most 0.14 %.

The rest of the gap: reference pins and route
---------------------------------------------

The 0.8 % left between the unit's ramp and the model's was in the ramp
benches, not in the ramp. In the unit, the ladder's tap string (31 sections of
107 ohm, about 120 uA) runs from ``vref_top`` to ``vref_bottom``, and each pin
comes through 5 ohm, so the span that the switched capacitor takes its charge
from is about 1.2 mV short of 0.4 V, and the reference current 0.3 % lower.
The unit also puts its 10 fF route estimate on ``vramp``, 0.5 % of the ramp
capacitor. The ramp benches had neither.

At fast_hot_low_supply the gap showed in the model agreement row. The unit
trims to codes 7 and 40 there and opens the five points of the logistic
table 2.26 to 1.49 mV early, where the model with the same codes opened them
2.66 to 5.83 mV early at 8.0 uA and 3.19 to 6.36 mV early at 11.5 uA. Step 31
then opened at the edge of its step, and the model held a value 4.33 mV
(8.0 uA) and 51.76 mV (11.5 uA, the neighbouring step) from the transistors'
(``make crossings`` rule at commit 033a9d8, extracted comparator and sampler).

Fix: ``ramp_drift``, ``ramp_slope``, ``ramp_loop``, ``startup`` and
``ramp_trim_step`` now load the reference pins with the ladder's tap string
(the ``ladder_string`` subcircuit), and those with the comparator on
``vramp`` carry the unit's 10 fF route estimate. At typical the ``ramp_drift``
deck reads 0.246072 V/us at code 32 and 0.251686 V/us at code 40, against
0.248026 and 0.25371 V/us before (``signoff sim`` at typical, schematic ramp,
extracted comparator). With the unit's codes at typical (7 and 37), the model
now opens the five points 0.73 to 0.07 mV early against the transistors' 0.81
mV early to 0.02 mV late, where it opened them 0.90 to 3.32 mV early before
(the model's block runs of this change on the unit folder of the clean-clone
CI run at 033a9d8, outside CI); its held values agree within 0.523 mV, as
before. At fast_hot_low_supply the model with the unit's codes now opens the
five points 2.47 to 2.10 mV early at 8.0 uA and 3.00 to 2.63 mV early at
11.5 uA, and agrees with the transistors within 1.196 and 0.612 mV; at
ff_low_supply_hot within 0.826 mV (``make crossings`` rules at commit
0dd21e0, extracted comparator and sampler).
