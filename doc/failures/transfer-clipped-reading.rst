Transfer summary lost clipped readings
======================================

``make transfer`` took the worst crossing error of each corner and table with
Python's ``max`` over values in which a reading clipped at a window edge was
NaN. ``max`` then returned NaN or skipped it, depending on where in the list
it stood, so a clipped reading could vanish from the summary.

Fix
---

A clipped reading is kept as its kind (late or early). The summary takes the
worst crossing error over the readings that were not clipped, prints "none"
when every one was, and lists each clipped reading by its step, and the CSV
file writes late or early in place of the crossing error. The tests give a
clipped reading in either order.
