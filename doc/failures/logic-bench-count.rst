Logic bench counted comparisons as checks
=========================================

The ``logic_bench`` bench counted each comparison of an output with its
reference at every falling clock edge as one check: eight outputs an edge,
595,388 checks in all, of which 429 were held values. The figure said more
about the length of the run than about what it checked. Near a step edge it
also passed any held value between the two neighbouring taps, so a held value
stuck half way would have passed.

Fix
---

A check is now one behaviour, and the comparisons that it rests on are
gathered and counted once:

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
     - Count
   * - frame
     - every output matched the reference at every edge from clock 68 to
       clock 67 (or to a reset that cuts the frame), track and arm never
       changed on one edge, and no out_valid rose in a conversion that
       overlapped a load
     - 927
   * - reset
     - every output was at its reset value from the assertion to the release
     - 7
   * - load
     - the first clean frame after a load held the entries of the stimulus at
       every edge and raised out_valid at clocks 70 to 73; after a load cut by
       a reset, out_valid stayed low until the next load
     - 14
   * - held value
     - within 6 mV of its entry's tap; near a step edge within 6 mV of one of
       the two neighbouring taps
     - 429

The run makes 1,377 checks with no failure (``make logic_bench``). With the
planted sequencer fault (``arm`` rising on the edge where ``track`` falls) 1,317
of them fail. The bench's trim codes became 7 and 35, the model's own trim at
its default parameters, and its worst held error is 2.91 mV at step centres and
5.19 mV near step edges.
