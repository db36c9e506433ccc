Switch injection varies with the corner (open)
==============================================

Injection at the 0.8 V end of the sampling switch spreads over about 2.1 mV
between the corners, and the two hold-side dummy widths cannot absorb that:
the best fit leaves about 1.1 mV against the plan's 0.7 mV (``droop`` bench,
schematic).

Tried
-----

Turning the PMOS off before the NMOS made it worse (-15 to -3 mV), because the
PMOS kick is restored through the ladder with a 0.45 ns time constant, which
needs a gap that breaks the 2 ns opening limit. A PMOS with its n-well on
vtable leaked through the forward-biased hold-side junction (23.5 mV of droop
at fast_hot). A smaller PMOS or a wider NMOS, and faster or slower gate
drivers, all left more residue.

Next
----

A structure whose injected charge does not depend on the corner, for example
a bottom-plate sampled hold capacitor or a fully differential hold, each with
a new settling check.

Flip-around sampler
-------------------

In the flip-around sampler only S2 samples, and it switches at the 0.8 V
common mode for every code, so its charge no longer depends on the tap. S1
needs no dummy. The dummy of S2 held its fit over the corners only for a small
S2. On a trial deck of one sampler and buffer with a 1 kohm tap source
(schematic, time step 0.01 ns), a half-width dummy left -5.3 mV at fast_hot
against -0.6 to +0.6 mV elsewhere with S2 at 5 um, -0.5 mV against +0.6 mV with
S2 at 3 um, and +0.4 to +0.6 mV at all four corners with S2 at 2 um. S2 is
therefore 2 um with a 1 um dummy.

Sa and Sb, which keep the buffer input off the plate in track (see Plate
current through S2 reached the buffer input), add their own residue. It is the
same at three corners and about 1 mV lower at fast_hot, which the dummy of S2
cannot follow. The held output at the two ends of the table, read against the
reference pins, is as follows (``hold_mismatch`` bench without mismatch,
schematic). The ladder current through the 5 ohm reference sources moves the
0.8 V end up and the 1.2 V end down by 0.6 mV each, and the buffer gain lowers
the 1.2 V end by a further 0.4 to 1.6 mV.

===========  ==================  ===================
corner       0.8 V end (mV)      1.2 V end (mV)
===========  ==================  ===================
typical      +2.07               +0.22
slow_cold    +1.91               +0.28
slow_hot     +1.85               +0.25
fast_hot     +0.94               -1.87
===========  ==================  ===================

The residue of S2, Sa and Sb alone is therefore +1.2 to +1.5 mV at three
corners and +0.3 mV at fast_hot, against the plan's 0.5 mV. The mismatch of the
held value is 0.151 mV sigma at slow_hot (``hold_mismatch`` bench, 40
samples).
