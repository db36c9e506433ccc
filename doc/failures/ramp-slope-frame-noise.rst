Ramp slope read differently in each frame
=========================================

The ``ramp_drift`` deck read its slope in the frame at 5 us. Runs of the same
deck that read every frame from 1 to 9 us (schematic ramp, extracted
comparator on ``vramp``, nominal devices, runs outside CI) gave slopes that
differ between frames by up to 0.08 % after the loop had settled, and the
frame at 5 us sat at the edge of that spread.

.. list-table::
   :header-rows: 1

   * - Frame t0
     - typical (V/us)
     - slow_cold at its trim conditions (V/us)
   * - 3 us
     - 0.248522
     - 0.249174
   * - 5 us
     - 0.248400
     - 0.249284
   * - 7 us
     - 0.248608
     - 0.249103
   * - 9 us
     - 0.248608
     - 0.249103

Cause
-----

The time step, not the circuit. At slow_cold's trim conditions the frames
from 3 to 9 us agree within 0.001 % with ``reltol`` at 1e-4, and to every
printed digit with the largest step at 0.1 ns instead of 0.5 ns. Those two
settings read 0.249176 and 0.249470 V/us, so the slope itself also carries
an integration error of about 0.1 % at the default tolerances. The decks
without the comparator on ``vramp`` (``ramp_trim_step``) repeat their frames
to 1e-13 %, so it is the extracted comparator that keeps the pattern of time
steps from repeating.

Each reading of the drift rows carries this scatter, a few hundredths of a
percent against their 0.1 % sigma.

Fix
---

None in CI: ``reltol`` at 1e-4 takes 2.5 times the processor time, and the
0.1 ns step more than that. The comparisons that show the settled start of
the ramp benches equal to a full start-up were run at ``reltol`` 1e-4, where
the scatter is below 0.01 %.
