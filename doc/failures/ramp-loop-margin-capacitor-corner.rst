Reference loop margin with the switched capacitor's average at the capacitor corner
====================================================================================

With the switched-capacitor unit averaged as its conductance C f, the
reference loop read 51.5 deg at fast_hot against the 55 deg row (``ramp_loop``
bench, schematic, before the fix; 69.3 deg at typical, 81.7 deg at slow_cold,
78.3 deg at slow_hot). The crossing ss, 1.62 V, 85 C with low passives read
50.4 deg.

Cause
-----

The bench stood in a ``res_high_po`` strip (w 0.35, l 159) for the unit's
average. That strip follows the resistor corner, while C f follows the
capacitor corner, so at fast_hot the bench loaded the summing node with a
lower resistance than the unit's 189 kohm, and it read 63.4 deg. The loop's
nulling resistor is low at the low resistor corner, which leaves its zero
close to the crossover.

Fix
---

The bench's stand-in is now 1/(C f) with C the five MIM units of the corner
(the kit's ``sw_cap_mim_ca`` and ``sw_cap_mim_dw``), as in the settled start
of the ramp decks. The nulling resistor is 70 um instead of 40 um, and the
summing capacitor 1.5 times larger for the slope drift (design failure note
"Slope drift at the low supply on the fast die"). Candidates were swept over
the four corners and the seven crossings with the AC deck alone, and the
start-up of the mirror gate checked with the ``startup`` deck:

.. list-table::
   :header-rows: 1

   * - summing capacitor, Miller capacitor, nulling resistor
     - least phase margin, corner
     - kept
   * - 1x, 40 um, 40 um (before)
     - 50.4 deg, ss_passives_low
     - no
   * - 4x, 40 um, 40 um
     - 30.0 deg, fast_hot (the four corners alone)
     - no
   * - 4x, 60 um, 100 um
     - 71.7 deg, sf_cold
     - no, start-up 8.4 us at fast_hot
   * - 3x, 50 um, 80 um
     - 67.8 deg, ss_passives_low
     - no, the loop still settling at the unit's first conversion
   * - 1x, 40 um, 60 um
     - 62.3 deg, ss_passives_low
     - no, more slope drift at ss than 1.5x
   * - 1.5x, 40 um, 70 um
     - 59.4 deg, ss_passives_low
     - yes

With the fix, and with the reference branch at 57.5 units, ``ramp_loop``
reads 73.6 deg at typical, 84.2 deg at slow_cold, 86.7 deg at slow_hot and
59.5 deg at fast_hot (clean-clone CI run at 033a9d8), and 59.1 to 81.8 deg at
the crossings; ``startup`` reads 2.08 to 3.53 us at the four corners and 2.05
to 3.46 us at the crossings (the ``make`` rules of ``make crossings`` at the
same commit; schematic ramp, extracted comparator).
