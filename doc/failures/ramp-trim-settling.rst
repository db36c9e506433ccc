Trim readings taken before the slope settled
============================================

In the whole unit at typical the trim search read the 1.2 V crossing at
slope codes 32, 23, 21 and 22 as -8.5, -1.7, +3.8 and -0.3 mV, which is not
monotonic in the code. A run that stepped the code from 32 to 23 at clock 68
read +7.4 mV in the next frame and +9.5 mV in the frame after, with the slope
still moving by about 0.1 % a frame (whole unit, schematic).

Cause
-----

A trim bit that is off is opened at its drain, so the internal nodes of its
series stack, which carries nanoamps, drift to the rail and take tens of
microseconds to return when the bit is turned on again.

Fix
---

Each bit is now steered either into the ramp or into a dump branch that copies the ramp branch, so every bit always conducts and its drain moves by only a few millivolts. Bits 1 and 0 share one unit split 32 ways by w = 0.42, l = 1 um devices. A step from code 32 to 23 and from 23 to 41 now settles within 0.0004 % in the first frame (``ramp_trim_step`` bench at typical and slow_cold, schematic), and the trim no longer waits after a code change.
