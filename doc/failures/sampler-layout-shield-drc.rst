Sampler shield sheet too close to the hold capacitor
====================================================

The first GDS of the sampler failed DRC in both decks, all on the metal3
vssa sheet that shields the hold node strap: 1 KLayout and 11 Magic errors of
spacing from the capm edge to unrelated metal3 (capm.2b, capm.11), 2 KLayout
and 4 Magic errors of metal3 width (m3.1), and 1 KLayout and 5 Magic errors of
metal3 spacing next to wide metal3 (m3.3cd, met3.3d). LVS matched throughout.

Cause
-----

The sheet stopped 300 nm from the bottom plate of C_h, which is 1.3 um from
the capm edge, while the kit asks 1.34 um from a MIM to any other metal3. The
sheet also left a 150 nm strip of metal3 above the holes around the via
stacks, and a sheet wider than 3 um needs 0.4 um, not 0.3 um, to other metal3,
such as the via stack pads in its holes.

Fix
---

The sheet now ends 1.4 um from the capm edge, reaches 1 um above the strap
and 1.2 um left of the first stack, and keeps a 0.4 um gap around every stack.
The sampler has had no DRC error in either deck since (sampler configuration,
drc check).
