Ramp slope 6 % high at fast_hot
===============================

With transmission gates in the switched capacitor, fast_hot gave 0.2657 V/us
against 0.2558 V/us at typical (``ramp_slope`` bench, schematic).

Cause
-----

The first gates (NMOS w = 2, PMOS w = 4, l = 0.35) held about four times more
hole charge than electron charge, so their dummies could not cancel the charge
released as they opened.

Fix
---

The gates are charge-matched (NMOS w = 4, PMOS w = 1.7, l = 0.35, dummies at
half size), which brought fast_hot to 0.2513 V/us.
