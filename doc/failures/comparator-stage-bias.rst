Comparator offset spread and delay spread
=========================================

The first comparator gave an offset sigma of 3.98 mV over 40 samples at
typical and delays from 7 to 67 ns (``offset`` bench, schematic).

Cause
-----

U1 and U2 each had a current source at both rails, so one of the two always
sat in triode. Each stage idled at whichever mirror was weaker, and the trip
point of U2 moved by tens of millivolts from the level at which U1 was
auto-zeroed.

Fix
---

The NMOS sources were removed. U1 and U2 are now identical LVT common-source
stages on a 10 uA PMOS mirror, so the trip point of U2 follows the auto-zero
level of U1. The sigma fell to 0.25 mV and the delay to 5 to 9 ns.
