spiketime-activator datasheet
=============================

spiketime-activator holds f(vin) for a stored 32-entry function f, once every
2 us. You load the table serially, hold the input at the pins during the
sampling phase, and read ``vout`` while ``out_valid`` is high. The unit is
trimmed once per die at 27 C and 1.8 V, and the codes are held at the trim
pins by the system.

All figures on this page come from the clean-clone CI run of
``signoff run signoff/spiketime.toml`` at the corners typical (tt, 1.8 V,
27 C), slow_cold (ss, 1.62 V, 0 C), slow_hot (ss, 1.62 V, 85 C) and fast_hot
(ff, 1.98 V, 85 C). The comparator and the sampler are the extracted
netlists of their drawn cells, and the ramp, the ladder and the buffer are
schematics. The transfer error at all 32 step centres will come from the
real-number model, which is not built yet.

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
two-stage Miller amplifier with an nfet_01v8_lvt input pair and a 300 uA
output stage (about 356 uA in all at typical), into 2 pF.

Characteristics
---------------

.. list-table:: Whole unit, after trim (``unit`` and ``current`` benches, extracted comparator and sampler)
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
     - 0.83
     - 2.45
     - 1.80
     - 0.34
   * - held error, worst of five points (mV)
     - 1.57
     - 1.94
     - 2.05
     - 3.58
   * - held error, full-scale table (mV)
     - 1.62
     - 1.90
     - 1.68
     - 3.62
   * - offset code, slope code
     - 7, 37
     - 6, 36
     - 6, 36
     - 7, 40
   * - supply current (uA)
     - 571
     -
     -
     -

The supply current is the mean over one frame after the load of ``vdda``,
``vddd`` and the references that source current (529 uA), plus the
sequencer's 42 uA, which is an estimate from OpenSTA's ``report_power`` on the
synthesised netlist with the activity of an Icarus run of the same frame.
The energy per conversion is therefore about 571 uA x 1.8 V x 2 us = 2.1 nJ
at typical. The held error at fast_hot is mostly the charge that the
extracted switches leave on the hold node (see Sampler injection moved by the
extraction).

.. list-table:: Blocks (block benches)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - ramp slope at code 32 (V/us)
     - 0.2508
     - 0.2496
     - 0.2510
     - 0.2472
   * - reference loop phase margin (deg)
     - 69.6
     - 74.6
     - 68.9
     - 63.4
   * - ramp start-up, worst of two supply rises (us)
     - 2.11
     - 1.74
     - 1.61
     - 3.03
   * - comparator delay (ns, extracted)
     - 9.35
     - 7.70
     - 8.72
     - 9.32
   * - comparator delay drift against the trim conditions (ns, extracted)
     - 0
     - -1.39
     - -0.37
     - +0.39
   * - buffer phase margin, worst of track and hold (deg)
     - 76.2
     - 72.9
     - 77.4
     - 66.6
   * - buffer loop gain (dB)
     - 61.3
     - 59.6
     - 57.4
     - 56.1
   * - buffer unity-gain frequency (MHz)
     - 64
     - 75
     - 55
     - 53
   * - track disturbance, 0.4 V step (mV)
     - 0.14
     - 0.44
     - 0.43
     - 0.14
   * - held value 9 ns after a 0.4 V code step (mV)
     - 1.42
     - 2.98
     - 3.26
     - 2.45
   * - hold node coupling as held error at 1.2 V (mV, extracted)
     - 0.77
     - 0.64
     - 0.64
     - 0.92
   * - hold droop over 2 us (mV, extracted)
     -
     -
     -
     - 0.353

Over 40 mismatch samples, the comparator offset after auto-zero has a sigma
of 0.265 mV at typical (extracted), and the held output at the 0.8 V and
1.2 V ends a sigma of 0.168 mV at slow_hot (extracted sampler). Each
sample's slope drift between the trim conditions and the corner has a sigma
of 0.270 % at slow_hot and 0.190 % at slow_cold, against the 0.1 % line
that the model yield needs, and its comparator delay drift 0.240 ns
at slow_hot.

.. figure:: unit_typical.png

   ``vout`` of the unit at typical for the logistic and the full-scale
   tables, with the intended taps at clock 74 (extracted comparator and
   sampler, drawn by ``python3 -m spiketime.plots`` from the raw files of the
   unit bench in the CI run).

Layout
------

.. figure:: layout_comparator.png

   Comparator, drawn by ``layout/comparator.py`` (1232 um2). C1 is one MIM
   plate with its bottom plate on N1, and SW2 sits beside U1 with its dummy.

.. figure:: layout_sampler.png

   Sampler, drawn by ``layout/sampler.py``. S2 and its dummy share one
   diffusion in mirror order, the hold node runs on a metal4 strap over a
   metal3 vssa shield, and C_h has its bottom plate on ``vtop``.

