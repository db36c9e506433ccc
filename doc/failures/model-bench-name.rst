Model bench stopped on a shadowed module name
=============================================

After the deck helpers moved into their own module, ``blocks.py`` still
defined a function named ``deck``, which hid the module of that name. Every
``model`` and ``unit`` run then stopped before its first simulation with
``AttributeError: 'function' object has no attribute 'kit_cells'``. No test ran
the block runs, so the suite passed.

Fix
---

The function is ``deck_text``, and a test runs a stand-in ramp deck through
the same ``run`` that the block runs use.
