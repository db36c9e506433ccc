Corner crossings
================

The four CI corners hold slow transistors with slow passives and fast
transistors with fast passives at one supply each. The corners below cross
those choices within the specification's ranges, and the shortest bench of
each block runs once at each of them, outside CI. The whole unit runs at
fast_hot_low_supply, the fast_hot die at the low supply, and at
ff_low_supply_hot, where its rows are held as at the CI corners. You run them
with ``make -j4 crossings``, which calls ``signoff sim benches/crossings.toml
BENCH --corner CORNER --samples 0`` for each pair and keeps one log a pair in
``build/crossings/``. The references and the trim conditions are those of the
CI corners.

.. list-table:: Crossing corners
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ff_low_supply_hot
     - ff
     - 1.62 V
     - 85 C
     - typical
   * - ss_high_supply_cold
     - ss
     - 1.98 V
     - 0 C
     - typical
   * - ss_passives_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf_cold
     - sf
     - 1.62 V
     - 0 C
     - typical
   * - fs_cold
     - fs
     - 1.62 V
     - 0 C
     - typical
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low

Whole unit
----------

The ``unit`` bench trims at 27 C and 1.8 V on the corner's die and then
converts both tables at the corner (extracted comparator and sampler, the
other blocks as schematics). The figures come from ``signoff sim
benches/crossings.toml unit --corner CORNER --samples 0`` (the ``make``
rules of ``make crossings``), one run each, at commit 0dd21e0.

.. list-table:: Whole unit at the crossings, crossing error at most 5 mV, 5 of 5 points on their taps, held error at most 5 mV
   :header-rows: 1

   * - corner
     - offset, slope code
     - crossing error (mV)
     - taps, logistic and full-scale
     - held error, logistic and full-scale (mV)
     - model against transistors (mV)
   * - fast_hot_low_supply
     - 7, 40
     - 2.26
     - 5 and 5
     - 2.77, 2.87
     - 1.20
   * - ff_low_supply_hot
     - 6, 38
     - 0.70
     - 5 and 5
     - 2.31, 2.27
     - 0.83

At fast_hot_low_supply the model, with the unit's codes, opens the five
points 2.47 to 2.10 mV early at 8.0 uA and 3.00 to 2.63 mV early at 11.5 uA,
where the transistors open them 2.26 to 1.49 mV early. The ramp benches that
give its parameters load the reference pins with the ladder's tap string and
``vramp`` with the unit's route estimate, as the unit does (design failure
note "Ramp slope under the comparator's load").

Blocks
------

The block figures below come from the ``signoff sim`` call of ``make
crossings`` for each pair, with the comparator and the sampler extracted and
the other blocks as schematics. The ``ramp_loop`` and ``startup`` tables come
from the ``make`` rules of those pairs at commit 033a9d8, on the present
ramp, before those benches took the tap string on the reference pins and the
route estimate on ``vramp`` (``ramp_loop`` at fast_hot reads 59.53 deg with
them and 59.5 deg without). The other benches hold no ramp: their fast_hot_low_supply rows come
from single ``signoff sim`` runs when that corner was added, and their other
rows from one ``make -j3 crossings`` run after the buffer's output stage went
to 300 uA. signoff
labels these rows "on the schematic" because the kit cells and the other
blocks stay schematics.

.. list-table:: Ramp reference loop (``ramp_loop``), phase margin, at least 55 deg
   :header-rows: 1

   * - corner
     - phase margin (deg)
     - unity gain (kHz)
   * - ff_low_supply_hot
     - 74.2
     - 1026
   * - ss_high_supply_cold
     - 75.2
     - 1092
   * - ss_passives_low
     - 59.1
     - 943
   * - ff_passives_high
     - 81.8
     - 1078
   * - sf_cold
     - 69.1
     - 1334
   * - fs_cold
     - 76.7
     - 1103
   * - fast_hot_low_supply
     - 59.7
     - 1065

.. list-table:: Ramp start-up (``startup``), worst of the 200 ns and 100 us supply rises, at most 10 us
   :header-rows: 1

   * - corner
     - start-up (us)
   * - ff_low_supply_hot
     - 2.54
   * - ss_high_supply_cold
     - 3.46
   * - ss_passives_low
     - 2.63
   * - ff_passives_high
     - 2.90
   * - sf_cold
     - 2.05
   * - fs_cold
     - 2.75
   * - fast_hot_low_supply
     - 3.10

.. list-table:: Comparator (``offset``, extracted), delay at most 25 ns, drift against the trim conditions within 4 ns
   :header-rows: 1

   * - corner
     - delay (ns)
     - drift (ns)
     - offset (mV)
   * - ff_low_supply_hot
     - 8.69
     - -0.26
     - 2.17
   * - ss_high_supply_cold
     - 10.46
     - +1.56
     - 2.62
   * - ss_passives_low
     - 8.10
     - -0.58
     - 2.03
   * - ff_passives_high
     - 9.41
     - +0.44
     - 2.35
   * - sf_cold
     - 6.78
     - -2.62
     - 1.70
   * - fs_cold
     - 7.16
     - -1.44
     - 1.79
   * - fast_hot_low_supply
     - 8.84
     - -0.28
     - 2.21

The offset is the systematic offset of the bench before trim, which the
offset trim removes.

.. list-table:: Buffer (``buffer_ac``, extracted sampler), phase margin at least 55 deg, worst of track and hold
   :header-rows: 1

   * - corner
     - track (deg)
     - hold (deg)
     - gain (dB)
     - unity gain (MHz)
   * - ff_low_supply_hot
     - 74.0
     - 75.4
     - 52.5
     - 53.0
   * - ss_high_supply_cold
     - 78.3
     - 78.5
     - 63.0
     - 70.4
   * - ss_passives_low
     - 64.7
     - 63.0
     - 57.4
     - 53.7
   * - ff_passives_high
     - 81.7
     - 83.8
     - 56.1
     - 55.6
   * - sf_cold
     - 79.2
     - 79.3
     - 59.4
     - 74.5
   * - fs_cold
     - 68.4
     - 64.6
     - 57.6
     - 63.7
   * - fast_hot_low_supply
     - 64.2
     - 66.5
     - 51.7
     - 45.1

The buffer's gain at ff_low_supply_hot, 52.5 dB, is the lowest seen, against
the plan's 70 dB (see Buffer gain below 70 dB). It adds to the held error at
the 1.2 V end through the finite-gain term.

.. list-table:: Ladder, sampler and buffer (``droop``, extracted sampler), droop at most 2 mV over 2 us
   :header-rows: 1

   * - corner
     - droop (mV)
     - held value against the tap, 0.8 V end (mV)
     - held value against the tap, 1.2 V end (mV)
   * - ff_low_supply_hot
     - 0.341
     - +1.61
     - +3.10
   * - ss_high_supply_cold
     - 0.227
     - +0.05
     - +0.82
   * - ss_passives_low
     - 0.335
     - +1.87
     - +3.30
   * - ff_passives_high
     - 0.462
     - -0.98
     - -1.25
   * - sf_cold
     - 0.208
     - +1.36
     - +2.03
   * - fs_cold
     - 0.227
     - +1.64
     - +2.56
   * - fast_hot_low_supply
     - 0.345
     - +1.89
     - +0.56

The droop row is met at every crossing. The tables above come from the
``make crossings`` run with the 300 uA buffer output stage. With the earlier
200 uA stage, the held value at the 1.2 V end at ff_passives_high read
-4.52 mV in this bench, and the whole unit was run at that crossing
(``signoff sim benches/crossings.toml unit --corner ff_passives_high
--samples 0``, extracted comparator and sampler): all five taps correct for
both tables, crossing error 1.085 mV, held error 2.938 mV for the logistic
table and 2.913 mV for the full-scale table, with offset code 7 and slope
code 34. With the 300 uA stage that end reads -1.25 mV, and the unit was not
run there again.

.. list-table:: Sampler latch (``latch_race``, extracted sampler), no early set with track and arm skewed by 200 ps
   :header-rows: 1

   * - corner
     - early sets in 9 cases
     - opening delay (ns)
   * - ff_low_supply_hot
     - 0
     - 0.4
   * - ss_high_supply_cold
     - 0
     - 0.4
   * - ss_passives_low
     - 0
     - 0.7
   * - ff_passives_high
     - 0
     - 0.4
   * - sf_cold
     - 0
     - 0.6
   * - fs_cold
     - 0
     - 0.5
   * - fast_hot_low_supply
     - 0
     - 0.4

No block stopped working at these crossings, and no block row was missed.
The whole unit has run at fast_hot_low_supply and ff_low_supply_hot alone;
its transistors and its model meet every row at both (see Whole unit).
