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
