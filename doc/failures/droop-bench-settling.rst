Droop bench read the hold loop's settling as droop
==================================================

The ``droop`` bench read its injection 28 ns after the opening, stepped the
table to the other end 30 ns after ``trip_n``, and read the droop from 45 ns
to 2045 ns after the opening. At the 1.2 V end the hold loop had not settled
by then. A trial run of the bench's high case at typical (nominal devices,
extracted sampler, reltol 1e-5, run with ngspice on the deck that signoff
wrote) gave ``vout`` less 1.2 V as follows.

==================  =============  =============
after the opening   8 uA bias      11.5 uA bias
==================  =============  =============
28 ns               +2.320 mV      +1.284 mV
45 ns               +0.389 mV      -0.001 mV
100 ns              -0.270 mV      -0.271 mV
200 ns              -0.270 mV      -0.267 mV
2045 ns             -0.186 mV      -0.183 mV
==================  =============  =============

Cause
-----

After the flip the hold loop moves ``vout`` by 0.4 V, and at the 1.2 V end
its last few millivolts take 50 to 100 ns. The reading at 28 ns was mostly
this tail, and the droop from 45 ns held another 0.27 to 0.66 mV of it. At
10 uA the bench printed an injection of 2.15 to 2.22 mV and a droop of
0.30 mV at the 1.2 V end, where the settled injection is 0.32 mV and the
droop over 2 us is 0.09 mV. The 0.8 V end moves little in the flip, so its
readings changed by 0.03 mV at most.

Fix
---

The bench reads the injection 100 ns after the opening, steps the table
110 ns after ``trip_n``, and reads the droop over 2 us from 200 ns after the
opening, with steps of up to 2 ns in the hold (every figure within
0.001 mV of 0.5 ns steps). The figures at 10 uA bias moved as below (``signoff sim`` of the
deck before and after, nominal devices, extracted sampler, reltol 1e-5 in
both). The droop row holds at fast_hot with either reading.

=======================  ================  ================
figure                   typical           slow_cold
=======================  ================  ================
``injection_high_mv``    2.228 to 0.321    1.548 to 0.614
``injection_low_mv``     1.028 to 1.047    1.438 to 1.451
``droop_high_mv``        0.300 to 0.090    0.311 to 0.079
``droop_low_mv``         0.098 to 0.090    0.110 to 0.079
=======================  ================  ================
