Logic current above its budget line
===================================

The ``current`` bench at typical estimates the sequencer at 135 uA (243 uW at
1.8 V, OpenSTA on the synthesised netlist), against the plan's line of 50 uA.
With the analog part from the schematics, the whole unit draws 502 uA in the
clean-clone CI run, inside the specification's 600 uA, but the 350 uA stretch
row is missed.

Cause
-----

Most of the power is in the 160-to-5 table multiplexer, whose select changes
every two clocks. The activity comes from a unit-delay Icarus run of the
synthesised netlist, so glitches through the multiplexer tree are counted.

Tried
-----

A rotating table, shifted one entry every two clocks during a clean
conversion so that its head is the code, removed the multiplexer but clocked
the 160 flops 32 times a frame. OpenSTA, run by hand on that variant, gave
218 uW (121 uA) for it, so the
saving did not justify the extra state, and the multiplexer was kept. A
register file read through a narrower, latched multiplexer is the next
candidate.
