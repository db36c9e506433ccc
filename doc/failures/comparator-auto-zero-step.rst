Comparator delay depended on the time step at the auto-zero opening
===================================================================

The model's comparator run read its delays with a largest step of 0.1 ns, as
the ``offset`` bench does. The delay then moved with the time step by more than
a nanosecond (typical, 8.0 uA, one comparator at 0.8 V, nominal devices,
extracted comparator, run outside CI):

================================================  ==========
time step                                          delay (ns)
================================================  ==========
largest step 0.1 ns                                 10.82
largest step 2 ns, 0.1 ns across SW2's opening       8.64
largest step 2 ns, 0.05 ns across SW2's opening      9.39
largest step 2 ns, 0.02 ns across SW2's opening      9.37
largest step 2 ns, 0.01 ns across SW2's opening      9.37
largest step 0.01 ns                                 9.37
================================================  ==========

With 0.1 ns steps the two-comparator deck read 8.70 ns at 10 uA and a deck
of one comparator 9.36 ns, so the old figures also moved with the rest of the
circuit.

Cause
-----

SW2 opens in well under a nanosecond at 150 ns, and the charge that it leaves
on N2 is the comparator's offset after auto-zero. At 0.1 ns steps that charge
split is integrated with too few points, as for S2 of the sampler (see Held
value depended on the time step). 1 ns of delay is 0.25 mV of crossing.

Fix
---

The model's comparator run holds the step to 0.02 ns from 149.5 to 152 ns
with a zero-valued PWL source, and to 0.1 ns from 10 ns before the ideal
crossing to 40 ns after it, and lets it grow to 2 ns elsewhere. Its eight
delays agree with a run at 0.02 ns throughout within 0.03 ns at typical,
slow_cold and slow_hot, and the run takes 6 s instead of 19 s.

The ``offset`` bench and the unit's runs (largest step 0.5 ns) do not resolve
this opening either; they were not changed here.
