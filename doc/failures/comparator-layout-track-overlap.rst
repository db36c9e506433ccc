Comparator channel tracks overlapping
=====================================

The first GDS of the comparator failed DRC with 17 KLayout and 68 Magic
errors of metal2 spacing (m2.2), all on the channel between the two rows.

Cause
-----

The layout script gave the nets their channel tracks after the NMOS row was
drawn but before the PMOS row, so the track spans knew only the NMOS columns.
PMOS stubs then landed on tracks that other nets already used over the same
span, and their via pads sat 45 nm from a neighbouring net's track.

Fix
---

Each row now registers its columns when it is built, and the tracks are
assigned from both rows and the C1 connections before anything is drawn.
The comparator has no DRC error in either deck since.
