Ramp benches over their time aims
=================================

The ramp benches were to run in at most 25 s a sample (``ramp_drift``),
30 s (``ramp_slope``), 40 s (``ramp_trim_step``) and 120 s (``startup``) of
processor time at slow_cold. Before this change they took 71, 67, 123 and
272 s, and after it 73, 57, 67 and 354 s, with the ramp's neighbours now real
blocks. All four aims are missed.

Cause
-----

The clock and phase edges of the switched-capacitor reference set the time
step: a ramp block takes about 4,150 time points a microsecond, at any
largest step from 0.5 to 2 ns. The time of a run is its simulated time times
the devices it evaluates. Start-up from power-up took 5 to 9 us of every run
that reads a settled slope, and the neighbours add devices: in a 1.5 us run
of the ``ramp_drift`` deck at slow_cold the offset tree added 66 % to the
analysis time and the comparator 52 %, at the same time points.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Change
     - Effect
   * - Settled start: an operating point with a resistor of 1.02/(C f) on the
       summing node in place of the switched-capacitor unit, cut off at 10 ps,
       and the first ramp released 0.925 us later
     - frames from 0.925 us on read as after a full start-up (within 0.01 %
       at ``reltol`` 1e-4, see Ramp slope read differently in each frame)
   * - ``ramp_drift``: two frames at each condition, code 32 then code 40,
       4.7 us instead of 6.75 us
     - the added code-40 frame, the offset tree and the buffer's own bias
       devices took back what the settled start saved
   * - ``ramp_slope``: one block reads codes 32, 63 and 0 in three frames,
       6.7 us, instead of three blocks over 4.75 us
     - 67 to 57 s at slow_cold with the comparator and the offset tree added
   * - ``ramp_trim_step``: four blocks over 2.7 us, two stepped before
       frame 0 and two held at the new codes, instead of two blocks over
       14.75 us
     - 123 to 67 s at slow_cold
   * - ``startup``: the run ends 6 us after the supply when every averaged
       current moved by less than 0.01 % between its last two microseconds,
       and runs on to 15 us otherwise
     - 15.2 to 6.2 us and 115 to 106 us; 272 to 154 s at slow_cold before
       the neighbours, 354 s with them
   * - Static trim and reset levels from a kit tie cell instead of buffers
     - 12 fewer transistors, every figure unchanged

Tried
-----

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Kept
   * - Operating point without a stand-in
     - the loop sits in its zero-current state, because the
       switched-capacitor unit is open at DC
     - no
   * - Stand-in of 1/(C f), ramp released at 0.225, 0.525 and 0.925 us
       (slow_cold)
     - slope low by 0.18, 0.066 and 0.01 %
     - 0.925 us, with 1.02/(C f)
   * - ``ramp_drift`` with the ramp reset from rest before frame 0
     - start 0.12 mV low at slow_cold against later frames; the ramp now
       starts in its rise at 1.05 V
     - no
   * - ``ramp_trim_step`` as one block, steps after frames 0 and 2
     - 47 to 50 s, but the first and second frames after a step differed by
       up to 0.047 % at typical, the scatter of the time step
     - no
   * - ``.option klu``
     - same time points, 74.9 against 74.2 s
     - no
   * - ``startup`` with the largest step at 2 ns
     - 237 against 240 s, ``settle_fast_us`` moved by 2 ns
     - no
   * - ``startup`` run to 11 us after the supply instead of 15 us
     - a stand-in current with a 3 us time constant, which settles about
       15 us after the supply, read 9.9 us, because its final value was taken
       too early
     - no

All runs were made outside CI on the schematic ramp and ladder with the
extracted comparator and nominal devices, two at a time on a shared machine,
so processor times vary by about 20 % between runs.

What to try
-----------

The offset tree is the costliest neighbour and is static in every ramp bench.
In ``startup`` the neighbours moved ``settle_us`` by less than 0.001 us, so
a bench that holds only the comparator's bias input and the buffer's bias
devices, as before, would take about 160 s. The early end itself moved
``settle_fast_us`` at slow_cold from 1.739 to 1.715 us, one clock period,
because the band test takes the last crossing of a current that still
carries clock ripple.
