Droop bench read the table step as injection
============================================

The ``droop`` bench stepped vtable at 166 ns, within 15 ns of the switch
opening, so the step disturbed the injection reading.

Fix
---

The step moved to 180 ns. Injection is read 15 ns after the opening and droop
from 45 ns after it.
