spiketime-activator datasheet
=============================

spiketime-activator holds f(vin) for a stored 32-entry function f, once every
2 us. You load the table serially, hold the input at the pins during the
sampling phase, and read ``vout`` while ``out_valid`` is high. The unit is
trimmed once per die at 27 C and 1.8 V, and the codes are held at the trim
pins by the system.

Unless a section or a table names its own run, the figures on this page come
from the clean-clone CI run at commit 0dd21e0 of
``signoff run signoff/spiketime.toml`` at the corners typical (tt, 1.8 V,
27 C), slow_cold (ss, 1.62 V, 0 C), slow_hot (ss, 1.62 V, 85 C) and fast_hot
(ff, 1.98 V, 85 C). The comparator and the sampler are the extracted
netlists of their drawn cells, and the ramp, the ladder and the buffer are
schematics. The transfer error at all 32 step centres comes from the
real-number model.

Operation
---------

A conversion takes 80 clocks of the 40 MHz clock. The input is sampled at
clocks 69 to 73 of the previous conversion, the ramp is released at clock 77,
and clock 0 is the nominal crossing of 0.8 V. The table steps every two
clocks from clock 0, so the switch opens in step k for an input between
0.8 V + k x 12.5 mV and 0.8 V + (k + 1) x 12.5 mV. ``vout`` then holds
0.8 V + n x 0.4 V / 31, where n is entry k of the table, until clock 74,
where ``out_valid`` falls.

Interface timing
----------------

Every sequencer output, ``out_valid`` included, comes from a flop on the
rising edge of ``clk``, so clock n below is rising edge n of a conversion and
an output changes just after it. The benches drive ``clk`` and every logic
input through a kit buffer (``sky130_fd_sc_hd__buf_2``) with 100 ps edges.

.. list-table:: Clock and reset
   :header-rows: 1

   * - pin
     - requirement
   * - ``clk``
     - 40 MHz (25 ns), 80 clocks a conversion; the figures on this page use a
       50 % duty cycle
   * - ``rst_n``
     - asynchronous, active low; release it while ``clk`` is low (the benches
       release it 10.5 ns before a rising edge); the first rising edge after
       the release is clock 68

.. list-table:: One conversion
   :header-rows: 1

   * - clock
     - pin
     - event
   * - 69 to 73
     - ``vin``
     - must be held steady; the benches drive it through 5 kohm
   * - 72
     - ``vin``
     - the comparator keeps the value at this edge, where its auto-zero ends
   * - 77
     - none
     - the ramp is released, 75 ns before clock 0 of the next conversion
   * - 0 to 63
     - none
     - ramp window, entry k presented at clocks 2k and 2k + 1; the output is
       held at the comparator edge
   * - 64 to 67
     - none
     - overrun, entry 31 held
   * - 68
     - none
     - an input above range holds entry 31
   * - 70
     - ``out_valid``
     - rises, 50 ns after the last possible hold; ``vout`` is valid
   * - 74
     - ``out_valid``
     - falls; the held error figures on this page are taken at this edge
   * - 75
     - ``vout``
     - leaves the held value, because the sampler returns to track

Sample ``vout`` while ``out_valid`` is high, at clock 74 at the latest. The
value sampled from ``vin`` at clock 72 is therefore held at ``vout`` from
clock 70 of the next conversion, 78 clocks (1.95 us) later.

.. list-table:: Table load
   :header-rows: 1

   * - item
     - requirement
   * - ``load_en``, ``load_data``
     - change at the falling edge of ``clk``, as in the benches; both are
       taken at the next rising edge
   * - length
     - ``load_en`` high for exactly 160 rising edges; any other count leaves
       the table marked as not loaded
   * - order
     - entry 0 first, MSB first within each entry
   * - completion
     - at the first rising edge after ``load_en`` falls
   * - conversions during a load
     - if ``load_en`` is high at any rising edge from clock 74 before a ramp
       to clock 73 after it, that conversion gives no ``out_valid`` and the
       ladder stays at entry 0
   * - reset
     - clears the loaded flag, so you must load the table again after every
       reset

Until the first complete load, ``code`` is 0 and ``out_valid`` stays low.

.. list-table:: Static pins
   :header-rows: 1

   * - pin
     - requirement
   * - ``trim_slope[5:0]``, ``trim_offset[3:0]``
     - held static at logic levels of the ``vddd`` supply, with the codes
       found at 27 C and 1.8 V
   * - changing a trim code
     - change it between clock 68 and clock 77, while the ramp is held in
       reset. A slope code step from 32 to 23 at clock 68 settles within
       0.0004 % in the first conversion (``ramp_trim_step`` bench at typical
       and slow_cold, schematic). An offset code step has not been
       characterized.
   * - ``vref_trim``, ``vref_bottom``, ``vref_top``
     - 0.77, 0.8 and 1.2 V; the benches drive each through 5 ohm with
       100 pF, and ``vref_top`` sources the ladder current

Input and reference pins
------------------------

The comparator samples ``vin`` on its 200 fF MIM capacitor C1. SW1 joins
``vin`` to C1 at clock 69 and opens at clock 73, and the auto-zero that ends at
clock 72 fixes the value. Because U1's auto-zero moves C1's other plate with
it, ``vin`` supplies C1 times its own change since the last conversion: about
80 fC when a 1.2 V conversion is followed by a 0.8 V one. A source that
settles this charge before clock 72 holds no error, and the 5 kohm source of
the benches settles it within a few nanoseconds. A held source, such as the
hold capacitor of an upstream stage, moves by the charge over its own
capacitance and carries that error into the crossing.

.. list-table:: Input case of the ``unit`` bench: a 20 pF held source, charged and floated before clock 69, following a 1.2 V conversion, read at 0.8 V against a 5 kohm source (trim conditions, 27 C and 1.8 V, at each corner's process; clean-clone CI run, extracted comparator)
   :header-rows: 1

   * - corner process
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - crossing moved by (mV)
     - +4.75
     - +5.25
     - +5.25
     - +4.24

The error scales with the input step and inversely with the held
capacitance, so a held source needs about 80 pF for 1 mV after a full-scale
step. The reference pins carry the ladder's currents, from the ``current``
bench at typical in the same run:

.. list-table:: Reference pin currents at typical
   :header-rows: 1

   * - pin
     - current (uA)
     - direction
   * - ``vref_top``
     - 122.88
     - sourced into the tap string
   * - ``vref_bottom``
     - 116.09
     - sunk, the string's current less the offset segment's
   * - ``vref_trim``
     - 9.72
     - sunk from the offset segment

Track and hold
--------------

The hold capacitor C_h (MIM, 7 um x 7 um, 93 fF extracted at fast_hot) has
its bottom plate on ``vtop`` and its top plate on ``vplate``. In track, S1
connects the tap ``vtable`` to ``vtop``, S2 connects ``vplate`` to ``vout``,
and Sa connects the buffer's inverting input ``vn`` to ``vout``, so the buffer
follows its 0.8 V reference and the plate sits at the buffer's own offset.
The current that charges C_h on each table step flows into ``vout``, not into
the amplifier input. At the comparator edge S2 opens first, which is the
sampling instant, then S1 and Sa open, then Sb joins ``vn`` to the plate and
S3 connects ``vtop`` to ``vout``. The buffer then drives ``vout`` to the tap
voltage at the sampling instant with its offset cancelled. The buffer is a
two-stage Miller amplifier with an nfet_01v8_lvt input pair and a 300 uA
output stage (about 356 uA in all at typical), into 2 pF.

Characteristics
---------------

.. list-table:: Whole unit, after trim (``unit`` and ``current`` benches, extracted comparator and sampler)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - points on their tap, logistic table
     - 5 of 5
     - 5 of 5
     - 5 of 5
     - 5 of 5
   * - crossing error, worst of five points (mV)
     - 0.81
     - 2.75
     - 1.80
     - 0.58
   * - held error, worst of five points (mV)
     - 1.57
     - 1.94
     - 2.09
     - 3.64
   * - model against transistors, held output at the five points (mV)
     - 0.53
     - 1.37
     - 1.01
     - 1.29
   * - held error, full-scale table (mV)
     - 1.63
     - 1.55
     - 1.73
     - 3.66
   * - offset code, slope code
     - 7, 37
     - 6, 37
     - 6, 37
     - 7, 40
   * - supply current (uA)
     - 597
     -
     -
     -

The supply current is the mean over one frame after the load of ``vdda``,
``vddd`` and the references that source current (530 uA), plus the
sequencer's 67 uA, which is an estimate from OpenSTA's ``report_power`` on the
routed sequencer (the stock flow, run inside the ``current`` bench, with its
clock tree, hold buffers and extracted wires) with the activity of an Icarus
run of the same frame. The synthesised netlist gives 42 uA by the same
method; the bench prints it beside the routed figure.
The held error at fast_hot is mostly the charge that the
extracted switches leave on the hold node (see Sampler injection moved by the
extraction).

.. list-table:: Blocks (block benches)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - ramp slope at code 32 (V/us)
     - 0.2461
     - 0.2464
     - 0.2464
     - 0.2450
   * - reference loop phase margin (deg)
     - 73.6
     - 84.1
     - 86.7
     - 59.5
   * - ramp start-up, worst of two supply rises (us)
     - 3.13
     - 2.29
     - 2.08
     - 3.53
   * - comparator delay (ns, extracted)
     - 9.35
     - 7.70
     - 8.72
     - 9.32
   * - comparator delay drift against the trim conditions (ns, extracted)
     - 0
     - -1.39
     - -0.37
     - +0.39
   * - buffer phase margin, worst of track and hold (deg)
     - 76.2
     - 72.9
     - 77.4
     - 66.6
   * - buffer loop gain (dB)
     - 61.3
     - 59.6
     - 57.4
     - 56.1
   * - buffer unity-gain frequency (MHz)
     - 64
     - 75
     - 55
     - 53
   * - track disturbance, 0.4 V step (mV)
     - 0.14
     - 0.44
     - 0.43
     - 0.14
   * - held value 9 ns after a 0.4 V code step (mV)
     - 1.42
     - 2.98
     - 3.26
     - 2.45
   * - hold node coupling as held error at 1.2 V (mV, extracted)
     - 0.77
     - 0.64
     - 0.64
     - 0.92
   * - hold droop over 2 us (mV, extracted)
     -
     -
     -
     - 0.353

The ramp rows of this table come from the clean-clone CI run at 0dd21e0,
whose ramp benches load the reference pins with the ladder's tap string and
``vramp`` with the unit's route estimate, as the unit does; the comparator,
buffer, settling, coupling and droop rows from the clean-clone CI run at
64c4f59, and were not read again from the later runs.

Over 40 mismatch samples, the comparator offset after auto-zero has a sigma
of 0.28 mV at typical (extracted, worse of the two bias bounds), and the held
output at the 0.8 V and 1.2 V ends a sigma of 0.168 mV at slow_hot (extracted
sampler). Each sample's slope drift between the trim conditions and the
corner has a sigma of 0.172 % at slow_hot and 0.117 % at slow_cold (0 C and
1.62 V on the same die), read from 39 of the model's 40 samples at slow_hot
with the ramp driving the extracted comparator, against the 0.1 % line that
the model yield needs; the 40th stopped in that run and, run again outside
CI at c45ab2d, gives 0.178 and 0.118 % with the others. The comparator delay
drift has a sigma of 0.168 ns at slow_hot.

.. figure:: unit_typical.png

   ``vout`` of the unit at typical for the logistic and the full-scale
   tables, with the intended taps at clock 74 (extracted comparator and
   sampler, drawn by ``python3 -m spiketime.plots`` from the raw files of the
   unit bench in the CI run).

Transfer error at the 32 step centres
-------------------------------------

These figures come from the real-number model, not from transistors. ``make
transfer`` runs the ``model`` bench once at each corner without mismatch,
which makes the model's block runs (extracted comparator and sampler,
schematic ramp, ladder and buffer), then converts the input at every step
centre for two stored tables: the logistic table and the chaotic-neuron table
of "Nonlinear Function Generators and Chaotic Signal Generators Based on
Pulse-Phase Modulation" (Sec. 3.2, Eqs. 2 and 3, k = 0.7, alpha = 1,
a = 0.5, epsilon = 0.02), which is not monotone. "Before trim" uses the
middle codes (offset 8, slope 32); "after trim" uses the codes that the model
finds at 27 C and 1.8 V and applies at the corner. Every point of
``doc/transfer.csv`` (generated by ``make transfer``) is listed there.

.. list-table:: Worst of the 32 step centres and of the 8.0 and 11.5 uA bias bounds (``make transfer`` at commit c45ab2d, model)
   :header-rows: 1

   * - corner
     - codes after trim, 8.0 / 11.5 uA
     - held error, logistic, before / after (mV)
     - held error, chaotic, before / after (mV)
     - crossing error, before / after (mV)
   * - typical
     - 7/37, 6/38
     - 1.77 / 1.76
     - 2.27 / 2.27
     - 3.76 / 0.73
   * - slow_cold
     - 6/37, 6/36
     - 49.76 / 1.92
     - 11.60 / 1.57
     - 7.22 / 3.43
   * - slow_hot
     - 6/37, 6/36
     - 4.96 / 2.09
     - 2.17 / 1.68
     - 6.04 / 2.26
   * - fast_hot
     - 7/39, 6/40
     - 3.42 / 3.42
     - 0.96 / 0.96
     - 6.48 / 1.41

Before trim, the slow_cold ramp crosses up to 7.2 mV off, and steps 1 to 5
of the logistic table and 3 steps of the chaotic table open in a neighbouring
step, which puts the held value up to 49.8 mV off its entry. After trim,
every step centre of both tables holds its own entry at every corner and at
both bias bounds, within 3.42 mV (fast_hot, logistic).
Near the middle of the logistic table, at fast_hot, the held value sits
3.4 mV low, because the table falls from entry 31 to entry 2 over the rest of
the ramp and a part of each later step reaches the held value.

The model trims the slope to the transistor unit's codes within one code (37
and 38 against 37 at typical), and reads a 3.43 mV crossing error at
slow_cold where the unit reads 2.75 mV. Its ramp parameters come from benches
that load the ramp as the unit does, with the tap string on the reference
pins and the route estimate on ``vramp`` (see Ramp slope under the
comparator's load in the design failures).

.. figure:: transfer.png

   Held error at the 32 step centres against the step, before and after
   trim, one line a corner and bias bound (model, ``make transfer`` at
   commit c45ab2d).

Energy
------

The energy per conversion is the supply current times the supply times the
2 us conversion, and the ``current`` bench prints it as
``energy_per_conversion_nj``. The current is the mean over one conversion
after the load (comparator and sampler extracted, the ramp, the ladder and
the buffer schematics), with every pin counted at the supply, as if the
references were derived from it. The figures below come from the ``current``
bench at typical in the clean-clone CI run.

.. list-table:: Supply current and energy at typical
   :header-rows: 1

   * - source
     - current (uA)
     - energy per conversion (nJ)
   * - ``vdda`` (ramp, comparator, sampler, buffer, ladder decode, kit drivers)
     - 405.6
     - 1.46
   * - ``vddd``
     - 1.6
     - 0.01
   * - ``vref_top`` (ladder)
     - 122.9
     - 0.44
   * - logic, OpenSTA estimate on the routed sequencer
     - 67.1
     - 0.24
   * - total
     - 597.2
     - 2.150

The logic figure is OpenSTA's power of the routed sequencer with the activity
of an Icarus run of the same conversion, and it is an estimate. The
``current`` bench takes the sequencer through the stock flow in its own run
folder, beside its ngspice run, because the routed netlist with its clock
tree, hold buffers and extracted wires is the better estimate. The
synthesised netlist gives 41.7 uA (0.15 nJ) by the same method, and the bench
prints it as ``synthesised_logic_current_ua``. The total, 597 uA, is 3 uA
under the specification's 600 uA.

Mismatch spreads the supply current through the four mirror ratios from the
ramp's reference to the buffer's output stage. A frame of the whole unit
costs about two processor-minutes, so the ``idle_current`` bench reads the
analog current of the unit held in reset from a settled start of the ramp's
reference loop, on the unit without its tap tree (which carries leakage only
while the code stands), in about 37 s a sample. It averages two windows
from 1.05 to 1.35 us, which must agree within 1 uA, because the reference
loop rings down from the settled start for about 1 us. At typical with
nominal devices it reads 503.18 uA, against 530.04 uA of analog current over
a frame. Its row holds the mean plus three sigma over 40 samples to 505 uA,
the specification's 600 uA less 68 uA for the logic and 27 uA for a frame
over the idle state; the 40 samples give 543.0 uA, over the limit.

Noise
-----

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run, so none of the figures above contain noise. The figures below
are estimates from ``.noise`` at the operating point of the phase that ends
in each sample (``make noise``, which runs ``benches/noise.sp`` through
``signoff sim`` at typical, slow_hot and fast_hot, with the extracted
comparator and sampler and the schematic ladder and buffer).

For the comparator, the deck holds the whole comparator in auto-zero (SW1
and SW2 on), so U1 is in unity feedback at its trip point. The charge on C1
is frozen when ``phi_zero`` falls at clock 72, so the noise of the voltage
across C1 at that moment is an input-referred error of that conversion. For
the hold capacitor, the deck holds the ladder, the sampler and the buffer in
track at the 0.8 V and the 1.2 V tap, and takes the noise of the voltage
across C_h, which is frozen when S2 opens. Each total is integrated from
100 kHz to 100 GHz. The lower limit is there because slower noise is common
to the sample and to the crossing or the hold up to 2 us later, and cancels.
The upper limit lies far above every pole, so each total covers the whole
bandwidth of U1 and of the buffer in unity feedback. The kT/C lines come from
the same analysis on each drawn capacitor alone, charged through a resistor.

.. list-table:: Noise estimates, rms (``make noise``)
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - fast_hot
   * - U1 noise floor at 10 MHz (nV/rtHz)
     - 32.6
     - 36.8
     - 36.5
   * - U1 bandwidth in unity feedback, 3 dB below that floor (MHz)
     - 50
     - 45
     - 56
   * - comparator sample on C1, input-referred (uV)
     - 263
     - 265
     - 317
   * - kT/C of C1 alone (uV)
     - 141
     - 145
     - 165
   * - held sample on C_h, 0.8 V and 1.2 V taps (uV)
     - 344, 333
     - 344, 343
     - 376, 373
   * - kT/C of C_h alone (uV)
     - 200
     - 205
     - 235
   * - buffer noise at ``vout`` in track (uV)
     - 307
     - 357
     - 323

The sampled figures exceed kT/C because U1 and the buffer are sampled with
their capacitors. The comparator sample of 0.26 mV rms at typical is about
1.1 ns rms of crossing time, and it moves the input at which the output steps
from one table entry to the next. During the ramp U1 runs open loop, whose
bandwidth is lower than in unity feedback by about its gain, so the noise it
adds at the crossing is smaller than the sample, and the comparator total is
at most about 1.4 times the sample. At ``vout`` the frozen sample on C_h
(0.33 mV at typical) adds to the buffer's own noise in hold. The track
figure (0.31 mV) underestimates the latter, because the hold loop's feedback
factor C_h/(C_h + C_vn) is below one. Together they are about 0.45 mV rms at
typical.

Every device total in the three sampled runs is positive at each corner, and
``make noise`` fails on a negative or undefined total, because some kit
models give negative thermal noise when fully on. The switches here are
nfet_01v8_lvt and pfet_01v8_lvt devices.

Layout
------

.. figure:: layout_comparator.png

   Comparator, drawn by ``layout/comparator.py`` (1232 um2). C1 is one MIM
   plate with its bottom plate on N1, and SW2 sits beside U1 with its dummy.

.. figure:: layout_sampler.png

   Sampler, drawn by ``layout/sampler.py``. S2 and its dummy share one
   diffusion in mirror order, the hold node runs on a metal4 strap over a
   metal3 vssa shield, and C_h has its bottom plate on ``vtop``.

