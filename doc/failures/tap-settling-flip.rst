Held value 9 ns after a code step (open)
========================================

With the flip-around sampler, the held value against the final tap, for a
0.4 V code step 9 ns before the opening, misses 0.8 mV at every corner. The
table gives the ``tap_settling`` bench on the extracted sampler with the
300 uA buffer output stage (attempt 1 under Tried).

===========  =========  =========  ===================
corner       rise (mV)  fall (mV)  ``residual_mv``
===========  =========  =========  ===================
typical      +0.14      +1.42      1.42
slow_cold    -2.98      +1.77      2.98
slow_hot     +3.26      -0.80      3.26
fast_hot     -1.87      -2.45      2.45
===========  =========  =========  ===================

Split of the residual
---------------------

The bench runs a second copy of each case whose code stepped 100 ns earlier.
The held value against that copy is the settling part. The copy's own held
value against the tap is the switch residue, which contains the injection of
S2, Sa and Sb and the code-dependent coupling and finite gain. The settling
part divides at the opening into the voltage across C_h against the settled
copy (``cap_rise_mv``, ``cap_fall_mv``) and the rest, which is the charge
that ``vn`` brings to the hold node when Sa opens.

At the slow corners a run with more probes divided the voltage across C_h
once more. The bottom plate against its copy is the tap side. The top plate
against its copy is ``vout`` against its copy (the buffer's recovery) plus the
drop across S2 from the current that still charges C_h. In the table each
part is given as it adds to the held value, rise and fall, in mV, before any
change (200 uA output stage, extracted sampler, ``signoff sim
signoff/spiketime.toml tap_settling`` at each corner).

==============  ===============  ===============  ===============  ===============
part            typical          slow_cold        slow_hot         fast_hot
==============  ===============  ===============  ===============  ===============
residual        -0.06, +2.09     -2.65, +1.80     +4.90, -2.28     -0.89, -3.15
switch residue  +0.19, +1.07     +0.57, +1.47     +0.58, +1.47     -3.17, -1.33
settling        -0.25, +1.02     -3.22, +0.33     +4.32, -3.75     +2.28, -1.82
across C_h      -0.10, +0.73     -3.34, +0.00     +3.47, -3.23     +1.71, -1.37
bottom plate                     -0.81, -0.26     +0.07, -0.26
``vout``                         +1.46, +1.28     +2.46, -1.20
drop in S2                       -3.98, -1.01     +0.94, -1.77
``vn`` rest     -0.15, +0.30     +0.11, +0.33     +0.85, -0.52     +0.57, -0.46
==============  ===============  ===============  ===============  ===============

Cause
-----

At slow_hot the buffer's recovery is the largest part. ``vout`` is still
2.5 mV from its settled value at the opening, and ``vn``, which follows it,
adds 0.85 mV through the charge that it brings to the hold node. At
slow_cold the drop across S2 dominates. The tap is still 0.8 mV short and
moving, and the current that charges C_h through the 2 um S2 leaves up to
4 mV across the switch. The switch residue alone misses 0.8 mV at every
corner. It runs from +1.47 mV at the 0.8 V end of the slow corners to
-3.17 mV at the 1.2 V end of fast_hot, so no single dummy width centres it.
The step from the 0.8 V end to the 1.2 V end is -0.9 mV at three corners and
-1.8 mV at fast_hot, which matches the extracted coupling of the hold node
(``hold_coupling``) together with the buffer's finite gain of 56 to 61 dB.

Tried
-----

With the plate on the buffer input, as first planned, the residual was 19.6
and 31.6 mV at slow_cold. Moving the buffer input onto ``vout`` in track
brought it to 1.3 mV at slow_cold. Three buffer compensations (zero resistor
3.3, 4 and 6 kohm with 0.4 to 0.5 pF) left 6.3, 5.3 and 5.4 mV at slow_hot on
the schematic. The 6 kohm and 0.5 pF network was kept until the attempts
below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Reason
     - ``residual_mv`` at typical, slow_cold, slow_hot, fast_hot
     - Kept
   * - 1. Buffer output stage from 200 to 300 uA (sink 240 um, driver
       90/0.5 um, same current density), zero resistor from 6 to 4 kohm,
       0.5 pF kept
     - The output pole moves well above the unity-gain frequency, so the
       zero no longer needs to sit below it, and ``vout`` recovers without
       the slow tail of the pole-zero pair
     - 1.42, 2.98, 3.26, 2.45 (extracted), against 2.09, 2.65, 4.90, 3.15
       before
     - yes
   * - 2. Attempt 1 with S2 from 2 to 3 um and its dummy from 1 to 1.5 um
     - A wider S2 cuts the drop across it at slow_cold
     - 1.56, 2.02, 3.32, 2.32 (schematic). The drop across S2 at slow_cold
       falls from 3.6 to 1.1 mV of settling, but the switch residue moves
       with the dummy fit, and the layout was not redrawn for it
     - no

Trials on a reduced deck (the bench without the ref copies, on the extracted
sampler) showed the other directions. A driver of 90/0.35 um gave 2.1 mV at
slow_hot, but the buffer's gain fell to 37.6 dB at fast_hot and the residual
there rose to 6.7 mV. A 60 uA tail gained 0.13 mV at slow_hot and lowered the
gain to 51.5 dB at fast_hot, and a 0.4 pF Miller capacitor left 4.8 mV at
slow_hot. Drivers of 3 um instead of 1 um on the Sa and S2 gates moved the
switch residue at fast_hot from -3.07 and -1.22 mV to -2.03 and -0.21 mV,
while slow_hot moved by less than 0.1 mV, so sharper opening edges narrow the
spread between the corners.

Next
----

The switch residue has to come down at every corner before the settling
matters. The charge that Sa leaves on ``vn`` and that Sb takes from the hold
node changes sign between the slow corners and fast_hot (finding R1 of the
fourth design review), so the planned dummies on Sa and Sb come first,
fitted on the extracted sampler at all four corners. A wider S2 (about 3 um)
then removes the drop across it at slow_cold, with its dummy refitted in the
same runs. The buffer's recovery still leaves about 2.7 mV at slow_hot, and
more speed there needs more first-stage current than the supply budget
holds.
