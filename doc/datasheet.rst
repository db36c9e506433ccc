spiketime-activator datasheet
=============================

spiketime-activator holds f(vin) for a stored 32-entry function f, once every
2 us. You load the table serially, hold the input at the pins during the
sampling phase, and read ``vout`` while ``out_valid`` is high. The unit is
trimmed once per die at 27 C and 1.8 V, and the codes are held at the trim
pins by the system.

All figures on this page come from the schematics, run by
``signoff run signoff/spiketime.toml`` in CI at the corners typical (tt,
1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C), slow_hot (ss, 1.62 V, 85 C) and
fast_hot (ff, 1.98 V, 85 C). No layout has been extracted, and the transfer
error at all 32 step centres will come from the real-number model, which is
not built yet.

Operation
---------

A conversion takes 80 clocks of the 40 MHz clock. The input is sampled at
clocks 69 to 73 of the previous conversion, the ramp is released at clock 77,
and clock 0 is the nominal crossing of 0.8 V. The table steps every two
clocks from clock 0, so the switch opens in step k for an input between
0.8 V + k x 12.5 mV and 0.8 V + (k + 1) x 12.5 mV. ``vout`` then holds
0.8 V + n x 0.4 V / 31, where n is entry k of the table, until clock 74,
where ``out_valid`` falls.

.. list-table:: Timing of one conversion
   :header-rows: 1

   * - clock
     - event
   * - 0 to 63
     - ramp window, entry k presented at clocks 2k and 2k + 1
   * - 64 to 67
     - overrun, entry 31 held
   * - 68
     - an input above range holds entry 31
   * - 69 to 73
     - ``vin`` sampled
   * - 70
     - ``out_valid`` rises, 50 ns after the last possible hold
   * - 74
     - ``out_valid`` falls; sample ``vout`` before this edge
   * - 75 to 79
     - entry 0 presented while the next conversion starts

A table load takes 160 clocks with ``load_en`` high, entry 0 and MSB first.
Until a complete load, and in every conversion that overlaps ``load_en``,
``code`` is 0 and ``out_valid`` stays low. A reset clears the loaded flag, so
you must load the table again after every reset.

Track and hold
--------------

The hold capacitor C_h (MIM, 7 um x 7 um, 93 fF extracted at fast_hot) has
its bottom plate on ``vtop`` and its top plate on ``vplate``. In track, S1
connects the tap ``vtable`` to ``vtop``, S2 connects ``vplate`` to ``vout``,
and Sa connects the buffer's inverting input ``vn`` to ``vout``, so the buffer
follows its 0.8 V reference and the plate sits at the buffer's own offset.
The current that charges C_h on each table step flows into ``vout``, not into
the amplifier input. At the comparator edge S2 opens first, which is the
sampling instant, then S1 and Sa open, then Sb joins ``vn`` to the plate and
S3 connects ``vtop`` to ``vout``. The buffer then drives ``vout`` to the tap
voltage at the sampling instant with its offset cancelled. The buffer is a
two-stage Miller amplifier with an nfet_01v8_lvt input pair, 250 uA, into
2 pF.

Characteristics
---------------

.. list-table:: Whole unit, after trim (``unit`` and ``current`` benches)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - points on their tap, logistic table
     - 5 of 5
     - 5 of 5
     - 5 of 5
     - 5 of 5
   * - crossing error, worst of five points (mV)
     - 0.67
     - 2.71
     - 2.14
     - 1.57
   * - held error, worst of five points (mV)
     - 0.53
     - 0.28
     - 0.44
     - 1.24
   * - held error, full-scale table (mV)
     - 0.20
     - 0.30
     - 0.55
     - 1.25
   * - offset code, slope code
     - 6, 27
     - 6, 29
     - 6, 29
     - 6, 24
   * - supply current (uA)
     - 502
     -
     -
     -

The supply current is the mean over one frame after the load of ``vdda``,
``vddd`` and the references that source current, plus the sequencer's
135 uA, which is an estimate from OpenSTA's ``report_power`` on the
synthesised netlist with the activity of an Icarus run of the same frame.

.. list-table:: Blocks (block benches)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - ramp slope at code 32 (V/us)
     - 0.2518
     - 0.2499
     - 0.2520
     - 0.2531
   * - slope trim range (%)
     - -8.6 / +8.2
     - -8.6 / +8.2
     - -8.6 / +8.3
     - -8.6 / +8.0
   * - reference loop phase margin (deg)
     - 69.6
     - 74.6
     - 68.9
     - 63.4
   * - comparator delay (ns)
     - 8.2
     - 7.2
     - 7.4
     - 8.5
   * - buffer phase margin, worst input (deg)
     - 74.3
     - 81.3
     - 79.1
     - 65.1
   * - buffer kick, 0.4 V step (mV)
     - 0.45
     - 0.31
     - 0.42
     - 0.65
   * - switch injection, 0.8 / 1.2 V end (mV)
     -
     -
     -
     - -0.44 / -1.09
   * - hold droop over 2 us (mV)
     -
     -
     -
     - 0.027

The comparator offset sigma after auto-zero is 0.25 mV over 40 samples at
typical. The buffer's offset sigma is 9.2 mV over 40 samples at slow_hot,
from a run outside CI, and is the largest open item for the model yield.

.. figure:: unit_typical.png

   ``vout`` of the unit at typical for the logistic and the full-scale
   tables, with the intended taps at clock 74 (schematic, drawn by
   ``python3 -m spiketime.plots`` from the unit bench's raw files).
