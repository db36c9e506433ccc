Supply current stretch row not met
==================================

The stretch row asks for at most 350 uA at typical. The unit draws 596 uA
with the routed logic estimate (``current`` bench at typical, comparator and
sampler extracted), so 246 uA would have to go. The split below was made
with the synthesised logic estimate, 571 uA in all.

Where the current goes
----------------------

The split comes from a run of the ``current`` bench at typical on the
present circuit (570.75 uA, the CI figure) and from the ``buffer_ac`` bench
at typical, which gives the buffer's own supply current.

.. list-table::
   :header-rows: 1

   * - share
     - uA
   * - buffer, of which 300 in the output stage
     - 357
   * - ladder, from ``vref_top``
     - 123
   * - ramp, comparator, sampler and kit drivers, the rest of ``vdda`` and ``vddd``
     - 50
   * - logic, OpenSTA estimate
     - 42
   * - total
     - 571

The last two lines add up to 92 uA, so the buffer and the ladder together
must stay under 258 uA. The buffer's tail, bias and mirror take about 57 uA,
which leaves about 200 uA for the output stage and the ladder together,
against 423 uA today.

What would have to give
-----------------------

The ladder current is 0.4 V over the string resistance. Halving it to 60 uA
doubles every unit resistor and the source resistance of each inner tap (about
0.8 kohm at mid string today), which slows the settling of those taps onto
C_h. The output stage current sets the second-stage gm, and with it the output
pole into 2 pF. The buffer must recover from the 19 mV step that each table
step puts on ``vout`` in track before the earliest opening, and the
architecture puts that at a second-stage gm of about 1.6 mS. At equal current
density the stage has about 2.4 mS at 300 uA, 1.3 mS at 160 uA and 1 mS at 120
uA.

Trials
------

Each trial is a copy of the circuit outside the project with the change named, run
with ``signoff sim signoff/spiketime.toml BENCH --corner CORNER --samples 0``
at typical unless a corner is named. The ladder and the buffer are
schematics, and the comparator and the sampler are extracted. The ladder
trial removes the second strip of every unit resistor, so each unit is one
214 ohm strip. The buffer trials scale the widths of the output sink
(``Xsink``) and the output device (``Xdrive``) together, so the current
density stays the same.

.. list-table::
   :header-rows: 1

   * - circuit
     - supply current (uA)
     - ``buffer_kick`` (mV, at most 0.8)
     - ``tap_settling`` (mV, at most 0.8)
     - buffer phase margin (deg, at least 55)
   * - present circuit
     - 570.75
     - 0.14 (CI run)
     - 1.42, 2.98 at slow_cold
     - 76.2, 66.6 at fast_hot (CI run)
   * - ladder at 60 uA
     - 511, sum of the measured shares
     - not run, the buffer is unchanged
     - 1.42, 2.80 at slow_cold
     - not run, the buffer is unchanged
   * - output stage at 120 uA
     - 385, sum of the measured shares
     - 3.25
     - 6.36
     - 61.0, 50.1 at fast_hot
   * - ladder at 60 uA and output stage at 120 uA
     - 328.2
     - 3.25
     - 6.35
     - as above
   * - output stage at 160 uA
     - 426, sum of the measured shares
     - 1.08
     - not run
     - 66.8, 56.1 at fast_hot

The shares of the single trials are the present total less the change in
``vref_top`` current or in the ``buffer_ac`` supply current. Only the
combined trial meets the row, and it fails the track recovery row by a
factor of four and the tap settling row by a factor of eight at typical.
Almost all of the loss is the buffer's. With the buffer cut alone, the tap
itself has settled 9 ns after the code step (0.04 mV), but the plate of C_h,
which the buffer holds through S2, is still 4.5 mV away from its settled
copy. With the ladder cut alone, ``tap_settling`` reads the same 1.42 mV as
the present circuit at typical, where the residual is mostly an offset that
the settled copy holds as well (1.05 mV), and 2.80 against 2.98 mV at
slow_cold. That bench steps between tap 0 and tap 31, which sit on the
reference pins, so it does not see the string resistance at all, and the
ladder cut remains unmeasured at the inner taps. The output stage at 160 uA, about
the most that the row leaves it beside a 40 uA ladder, already misses the
track recovery row at typical (1.08 mV) and keeps 56.1 deg of phase margin at
fast_hot, 1.1 deg above its row.

Why the row stays unmet
-----------------------

A plain cut of the output stage breaks the track recovery row before it
reaches the current that the row needs, so the row stays unmet with the
present buffer, whatever the ladder does. It would need an output stage whose
current rises only while ``vout`` recovers from a table step (class AB), and
a ladder of 40 uA whose inner taps are shown to settle at slow_cold. Neither has
been tried. The 160 uA output stage with a 40 uA ladder, about 345 uA in all
from the measured shares and the ladder's resistance, was not run.
