Crossing drift after trim
=========================

After the trim at 27 C and 1.8 V, the unit bench read a crossing error at
slow_cold of -2.7 mV at 0.8 V rising to +2.2 mV at 1.2 V, and +1.5 mV at
every point at fast_hot (``unit`` bench, schematic). The plan allows 0.3 mV
of ramp start drift and 0.6 mV of slope drift at the 1.2 V end.

Drift by block
--------------

Each block was run at the corner and at the trim conditions with the
corner's process, and the difference was taken. The ramp figures come from
the ``ramp_drift`` bench (code 32, nominal devices), the comparator figure from
``delay_drift_ns`` of the ``offset`` bench, all on the schematic. With the ramp
at t0 at vreset + start and a slope s, the crossing error at an input v moves
by::

   -d(start) - (v - vreset - start) ds/s + s d(delay)

where s d(delay) is 0.25 mV a nanosecond. The ramp terms at 0.8 and 1.2 V
are given in the table.

Before the fix:

=========  ============  ============  =======  =======
corner     slope drift   start drift   0.8 V    1.2 V
=========  ============  ============  =======  =======
slow_cold  -1.683 %      -0.176 mV     +0.2 mV  +6.9 mV
slow_hot   -0.741 %      +0.392 mV     -0.4 mV  +2.6 mV
fast_hot   -2.849 %      -0.452 mV     +0.5 mV  +11.9 mV
=========  ============  ============  =======  =======

The slope is the block that drifts. Its error grows with the input, which
matches the shape seen at slow_cold. The comparator delay drifts by -1.39 ns
at slow_cold, -0.37 ns at slow_hot and +0.39 ns at fast_hot, which is -0.35,
-0.09 and +0.10 mV at every input. Neither the comparator nor the ramp start
accounts for the -2.7 mV at 0.8 V at slow_cold. Up to 1 mV of it can be the
offset quantization of the trim, and the rest was not found in these block
runs.

Cause
-----

The reference current is the charge that the switched capacitor takes from
the summing node each clock, about 62 fC. Any switch charge that reaches the
summing node on every cycle shifts it, and the electron charge of the LVT
NMOS switches grows with the clock swing, which is vdda.

Two paths were found, each by a trial run of the ``ramp_drift`` circuit at one
process with the supply or the temperature changed alone:

- s2 and s4 (plate b) opened on the same edges as s1 and s3 (plate a), so
  their charge crossed the capacitor while plate a was still connected. At
  ss and 27 C the slope fell by 1.43 % from 1.8 to 1.62 V, and by only 0.39 %
  with the phase generator held at 1.8 V while the rest ran at 1.62 V.
- The charge that s3 leaves on plate a as it opens was drawn from the summing
  node and is dumped into vref_bottom in the next phi1. The dummy on the
  summing node returns its own charge within the cycle, so it cannot cancel
  this. At ff and 27 C the slope fell by 1.33 % from 1.8 to 1.98 V. Changing
  the s1 and s3 dummies from 1.5 to 2.5 um moved that only from -1.38 to
  -1.31 %, and the drift was -0.08 % with the phase generator held at 1.8 V.

Fix
---

s2 and s4 now run on late copies of the phases, two inverters (the first
with a long gate) behind phi1 and phi2, and each NOR of the phase generator
waits for the other's late copy, so the phases still do not overlap.

The NMOS half of s3 sets the supply drift and the PMOS half the temperature
drift, which have opposite signs at fast_hot. The split was tried at ff
(supply 1.8 to 1.98 V at 27 C, temperature 27 to 85 C at 1.8 V):

=================  ============  =================
s3 NMOS / PMOS     supply drift  temperature drift
=================  ============  =================
4 / 1.7 um         -1.33 %       +0.27 %
2 / 3.4 um         -0.59 %
1 / 4.2 um         -0.39 %       +0.88 %
PMOS alone, 5 um   -0.28 %       +1.38 %
=================  ============  =================

At 2 / 3.4 um the corners read -0.76 % (slow_cold), -0.002 % (slow_hot) and
-0.05 % (fast_hot). s3 is now 3 / 2.55 um with half-size dummies, which
balances slow_cold against fast_hot. The ramp capacitor is 61 units instead
of 62, which brings code 32 back to 0.2508 V/us at typical.

After the fix:

=========  ============  ============  =======  =======
corner     slope drift   start drift   0.8 V    1.2 V
=========  ============  ============  =======  =======
slow_cold  -0.573 %      +0.043 mV     -0.0 mV  +2.3 mV
slow_hot   -0.049 %      +0.538 mV     -0.5 mV  -0.3 mV
fast_hot   -0.610 %      -0.021 mV     +0.0 mV  +2.5 mV
=========  ============  ============  =======  =======

Open
----

The slope drift still exceeds the 0.15 % of the plan at slow_cold and
fast_hot, and the start drift at slow_hot exceeds its 0.3 mV. Three changes
were tried (late phases for plate b, the dummy widths, the s3 split), and the
best is recorded above. What remains is the channel charge of s3, which
follows the clock swing. A clock swing held below vdda or an s3 opened
at a fixed gate level would remove it.

Mismatch adds a drift of its own to each sample, with a sigma of 0.27 % at
slow_hot and 0.19 % at slow_cold (see Ramp slope drift of each sample). Over
40 samples at slow_hot the start drift was 0.54 mV with a sigma of 0.05 mV.

The block figures predict a slope error at fast_hot before the fix, whereas
the unit bench read a flat +1.5 mV there. The unit bench must be run again on
the mended ramp to confirm the crossing error at every corner.
