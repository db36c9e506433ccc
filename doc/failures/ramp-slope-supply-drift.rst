Slope drift at the low supply on the fast die
=============================================

After the trim at 27 C and 1.8 V, the unit on the fast_hot die (ff, low
resistors and capacitors) run at 1.62 V and 85 C read a crossing error of
-2.6 mV at step 0 growing to -7.0 mV at step 31, and held the wrong entry at
steps 23 and 31 of both tables (``unit`` bench, ``signoff sim
benches/crossings.toml unit --corner fast_hot_low_supply`` on the circuit
before the fix, extracted comparator and sampler): offset code 7, slope code
40, crossing error 7.01 mV (logistic) and 7.03 mV (full-scale), 3 of 5 points
on their taps in each table, held error 53.7 and 400 mV. The CI corners run
the fast die at 1.98 V only.

Cause
-----

The slope rose by 1.45 % from the trim conditions to this corner
(``ramp_drift`` deck at that corner, code 32, schematic ramp driving the
extracted comparator). Ammeters in the reference and ramp branches showed the
mirror ratio steady within 0.02 % and the reference current up by 1.5 %, so
the switched capacitor took more charge a clock at the low supply. A trial
with the phase generator held at 1.8 V while the rest ran at 1.62 V halved the
drift.

The charge that the unit takes from the summing node each clock is
``C (vref_top - vref_bottom)`` plus what the plate a switches leave on plate a
as they open. s1 (plate a to ``vref_bottom``) and s3 (plate a to the summing
node) were transmission gates of different sizes, with the s1 dummies on plate
a and the s3 dummies on the summing node. The s1 dummies cancelled s1's
charge, nothing cancelled s3's, and the electron part of that charge follows
the clock swing, which is vdda. The 3 to 2.55 um split of s3 had balanced
slow_cold against fast_hot at their own supplies only.

Fix
---

s1 and s3 are now identical PMOS devices (``pfet_01v8_lvt``, 6 um by
0.35 um) with no dummies. Their gate is low at vssa in the on state and their
well is on ``vref_top``, so their channel charge does not depend on vdda, and
the charge that s1 leaves on plate a as it opens cancels the charge that s3
leaves there. The plate b switches (s2, s4) are wider, with their PMOS wells
on ``vref_top``, which settles plate b at ss and 1.62 V. The summing capacitor
is 1.5 times larger, which makes the charge less sensitive to the instant at
which s3 samples the summing node. The reference loop's nulling resistor was
sized again (design failure note "Reference loop margin with the switched
capacitor's average at the capacitor corner").

Slope drift against the trim conditions at code 32 (``ramp_drift`` deck,
schematic ramp, extracted comparator), and the whole unit at the corner of the
fault:

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - after
   * - fast_hot_low_supply, slope drift
     - +1.45 %
     - -0.29 %
   * - fast_hot_low_supply, crossing error, taps (logistic table)
     - 7.01 mV, 3 of 5
     - 2.22 mV, 5 of 5
   * - fast_hot_low_supply, held error (logistic, full-scale)
     - 53.7 mV, 400 mV
     - 2.75 mV, 2.73 mV
   * - ff_low_supply_hot (typical passives), crossing error, taps
     - not run before the fix
     - 0.71 mV, 5 of 5
   * - fast_hot, slope drift
     - -0.65 %
     - +0.15 %
   * - slow_cold, slope drift
     - -0.56 %
     - -0.31 %
   * - slow_hot, slope drift
     - -0.18 %
     - -0.32 %

The fast_hot_low_supply figures after the fix come from the unit bench's own
ramp run and its point runs; the other drifts from ``signoff sim
signoff/spiketime.toml ramp_drift`` at each corner. Over 40 mismatch samples
at slow_hot, the ``ramp_drift`` deck's slope drift has a sigma of 0.137 %
after the fix against 0.252 % before it (``signoff sim`` with ``--samples
40``, the same seeds).

Trials
------

Each trial ran the ``ramp_drift`` circuit at ff with low passives (1.8 V and
27 C against 1.62 V and 85 C, and 1.98 V and 85 C) and at ss with high
passives (1.62 V and 0 C), from experiment decks outside CI.

.. list-table::
   :header-rows: 1

   * - trial
     - ff, 1.62 V, 85 C
     - ff, 1.98 V, 85 C
     - ss, 1.62 V, 0 C
     - kept
   * - s3 the same gate as s1, its dummies moved to plate a
     - +0.40 %
     - -0.28 %
     - -0.91 %
     - no
   * - the same, with the dummies of s1 and s3 gated by the late phases
     - -0.47 %
     - +1.53 %
     - -0.52 %
     - no
   * - s1 and s3 PMOS alone, 3 um, wells on vdda
     - -0.14 %
     - +0.07 %
     - -4.2 %, plate a unsettled
     - no
   * - s1 and s3 PMOS alone, 6 um, wells on ``vref_top``
     - -0.39 %
     - +0.15 %
     - -0.69 %
     - no
   * - the same, plate b switches widened, summing capacitor four times
     - -0.20 %
     - +0.15 %
     - -0.16 %
     - no, see below
   * - the same, summing capacitor 1.5 times
     - -0.29 %
     - +0.15 %
     - -0.31 %
     - yes

With the summing capacitor three times larger (and the Miller capacitor at
50 um and the nulling resistor at 80 um for its phase margin), the unit at
fast_hot_low_supply read 5.13 mV at step 0 while step 8 read 1.64 mV. The
reference loop had not settled from power-up by the first conversion, 5.3 us
after the supply: the summing node overshot to 1.14 V with the mirror cut off,
and relaxed through the switched capacitor alone, so the comparator's bias
moved by 5 mV at its gate between the auto-zero and the crossing. The mirror
gate settles within 0.1 mV of its final value (averaged over a clock) 2.7 to
3.9 us after a 200 ns supply rise with the 1.5 times capacitor, 4.1 to 7.5 us
with the three times capacitor, and 2.1 to 4.1 us before the fix (typical,
slow_cold, slow_hot, fast_hot, fast_hot_low_supply and ss_high_supply_cold).

What remains follows the supply through the phase timing: in a trial of the
6 um switches with the four times capacitor, the phase generator held at
1.8 V left the drift at ss within 0.04 %.

Supply current after the fix
----------------------------

With the unit's charge no longer short of C f, the reference current rose by
about 0.6 %, and the bias outputs and the buffer's output stage with it. The
clean-clone CI run at commit 489e8b1 read 600.51 uA of supply current
against 600 uA and 505.93 uA of idle current against 505 uA, and 2 of the 40
idle samples failed the bench's settling check, because the reference loop
now rings down from the settled start for about 1 us. Outside CI, the unit
held in reset drew 382.7 uA from ``vdda`` against 378.9 uA before the fix, of
which the ramp itself took 1.2 uA (39.5 against 38.3 uA); the plate b switches
at their earlier widths saved 0.6 uA of it.

Fix: the reference branch is 57.5 units (a half unit as two in series), which
brings the bias outputs back to 9.67 and 9.69 uA at typical (8.41 to
11.01 uA over the four corners) and the idle current to 503.18 uA, and the
idle windows start at 1.05 us (``signoff sim`` runs of ``idle_current`` and
``ramp_slope`` at 033a9d8; schematic ramp, ladder and buffer, extracted
comparator and sampler). The slope at code 32 is 0.248 V/us at typical, and the trim
takes about three codes more. The slope drift is unchanged within 0.02 %
(``ramp_drift``: fast_hot +0.136 %, slow_cold -0.308 %, slow_hot -0.329 %).

The clean-clone CI run at commit 033a9d8 reads 597.18 uA of supply current
and 503.18 uA of idle current, and all 40 idle samples settle. In the same
run the slope drift's sigma over 40 samples at slow_cold is 0.102 % against
0.1 %, where the run of the same bench at a4f6d82, with two devices fewer in
the reference branch and so a different mismatch draw, read 0.0865 %; the
row is on the pending list.

On the 57.5 units, the unit at fast_hot_low_supply trims to codes 7 and 40
and reads 2.26 mV of crossing error with 5 of 5 points on their taps in both
tables and held errors of 2.77 and 2.87 mV, and at ff_low_supply_hot 0.70 mV,
5 of 5 (``make crossings`` rules at 033a9d8, extracted comparator and
sampler). At fast_hot_low_supply the model then missed its 2 mV agreement
row (51.76 mV at the 11.5 uA bound, one step off at step 31). The cause was in
the ramp benches, whose ramp ran 0.8 % faster than the unit's, and its fix is
in the design failure note "Ramp slope under the comparator's load".
