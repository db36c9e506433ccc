Model sample drew its parameters from several dies
==================================================

A sample of the ``model`` bench stands for one die, but its block runs held
several copies of each block, and signoff draws the mismatch of every instance
on its own. The comparator run timed two comparators, one at 0.8 V and one at
1.2 V, so ``delay_high`` less ``delay_low`` held the offset difference of two
comparators. The hold run held three copies of the ladder, sampler and buffer,
so ``held_gain`` held the offset difference of two buffers, and the step
residue (the settled copy less the stepped one) held it too. The step residue
is applied to every table step in the model, so a residue of a few tenths of a
millivolt from mismatch moved every held value after a step.

In two mismatch samples at slow_hot (``--samples 2``, outside CI) the old
runs read a step residue of +0.48 and +0.57 mV, against -0.043 mV on nominal
devices, and ``delay_high`` less ``delay_low`` of -0.79 and -0.22 ns, against
+0.13 ns. The runs of one instance read residues of -0.059 and -0.055 mV in
the two samples of the same seeds (8.0 uA).

Fix
---

Each run now holds one instance of its block and runs its cases one after
another in one ngspice process. A case sets its input, code step and bias by
``alterparam`` and starts with ``reset``, which keeps the mismatch draw.
``reset`` also sets the header's temperature again, so every case at the trim
conditions gives ``option temp`` once more, and the bench fails a run whose
analyses ran at any other temperature than the one expected.

On nominal devices the change moved the hold figures by at most 0.008 mV and
the opening delay by 0.014 ns (typical and slow_cold, 10 uA, the old time
steps, run outside CI), because the kit buffers now drive one sampler instead
of three.

The step residue rings with the buffer: after a 0.4 V code step it read
-0.84, -0.17, -0.13, -0.008 and +0.001 mV at 9, 12, 15, 20 and 25 ns before
the trip (typical, 8.0 uA, nominal devices). The model's settling term is one
exponential, so it takes its residue at 15 ns, where it is well above the
run's resolution, and its time constant from the magnitudes at 15 and 25 ns,
each at least 0.01 mV.
