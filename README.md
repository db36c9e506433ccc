# spiketime-activator

spiketime-activator is a pulse-phase-modulated activation unit for analog in-memory compute, drawn at transistor level in SKY130. It maps a held input voltage `vin` (0.8 to 1.2 V) onto any stored 32-entry function, also a non-monotone one, at 500 kS/s.

An auto-zeroed comparator times the input against a linear ramp. While the ramp rises, the sequencer steps the stored table every two clocks and a string DAC turns each entry into a tap voltage. A bottom-plate track-and-hold follows that staircase onto a hold capacitor and opens at the comparator edge, then flips the capacitor around the output buffer, so the held output is f(vin) with the buffer's offset cancelled. One comparator serves any function shape, because the table holds the function itself. The technique follows the function generators of "Nonlinear Function Generators and Chaotic Signal Generators Based on Pulse-Phase Modulation" (Sec. 2 and Fig. 4).

```
 vin ──► comparator ──trip_n──► sampler ◄──vn, vout──► buffer ──► vout (2 pF)
            ▲ vramp  ▲ ibias      ▲ vtable              ▲ vref_bottom, ibias
 clk ─► ramp: SC reference, bias outputs, trim_slope[5:0]
            ▲ vreset          ladder: 32-tap string, two-level switch tree ◄── code[4:0]
            └──────────────── ladder: 16-level offset segment ◄── trim_offset[3:0]
 sequencer (SystemVerilog): clk, rst_n, load_en, load_data ─► phases, code[4:0], out_valid
```

## Interface

| port | direction | description |
|---|---|---|
| `vdda`, `vssa` | supply | analog supply, 1.62 to 1.98 V |
| `vddd`, `vssd` | supply | logic and driver supply, same voltage as `vdda` |
| `clk` | input | 40 MHz clock, 80 clocks a conversion |
| `rst_n` | input | asynchronous reset of the sequencer, active low; load the table again after a reset |
| `load_en`, `load_data` | input | serial table load, 160 clocks, entry 0 and MSB first |
| `vin` | input | held input, 0.8 to 1.2 V, sampled at clocks 69 to 73 |
| `vref_trim`, `vref_bottom`, `vref_top` | input | references, 0.77, 0.8 and 1.2 V |
| `trim_slope[5:0]`, `trim_offset[3:0]` | input | static trim codes, held by the system |
| `vout` | output | held output into 2 pF, valid from clock 70 to clock 74 |
| `out_valid` | output | high while `vout` holds a valid conversion |

The input and reference pins load their sources as follows, from the `unit` bench at the four corners' processes and the `current` bench at typical, clean-clone CI run at 033a9d8 (extracted comparator and sampler, schematic ramp, ladder and buffer).

| pin | load on its source |
|---|---|
| `vin` | the comparator's C1 (200 fF) is switched onto `vin` at clock 69 and released at clock 73. It takes C1 times the change of the input since the last conversion, about 80 fC for a 0.4 V change, because U1's auto-zero moves C1's other plate with it. Drive `vin` from a source that settles that charge before clock 72, as the 5 kohm source of the benches does in a few nanoseconds. A held source moves by the charge over its capacitance: a 20 pF held source that follows a 1.2 V conversion with a 0.8 V one reads 4.3 to 5.3 mV late (`held_input_error_mv`, trim conditions). |
| `vref_top` | sources 122.9 uA into the tap string |
| `vref_bottom` | sinks 116.1 uA, the string's current less the offset segment's |
| `vref_trim` | sinks 9.7 uA from the offset segment |

## Getting started

You need these tools on your PATH, at these versions or later, and the SKY130 PDK (sky130A, built by open_pdks 1.0.493) under `$PDK_ROOT`:

| tool | version | used for |
|---|---|---|
| ngspice | 45 | every bench, with the sequencer in d_cosim |
| Icarus Verilog | 13.0 | the sequencer in d_cosim, the real-number model, the sequencer bench and reset test, and the activity of the logic power estimates |
| Verilator | 5.046 | not needed by any target |
| Yosys | 0.69, with `read_slang` built in | synthesis of the sequencer |
| OpenSTA (`sta`) | 3.1.0 | the logic power estimate |
| OpenROAD and its flow (`$FLOW_HOME`) | 26Q2 | the sequencer's place, route and timing (`flow` bench) |
| Magic | 8.3 | layout generators, extraction, DRC |
| Netgen | 1.5 | LVS |
| KLayout | 0.30 | DRC and the layout pictures |
| xschem | 3.4 | viewing netlists, optional |
| Python | 3.11, with numpy, scipy, matplotlib and pytest | measurement, trim search and command benches |
| `signoff` | 1.6 | the project's sign-off |

`signoff` is the project's sign-off command, and the project needs it. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is still on the list in `signoff/pending`.

Run the whole circuit at the typical corner (trim at 27 C and 1.8 V, then the five held outputs against their taps):

```
make install unit
```

Run the tests and the whole sign-off:

```
make install check
```

`make check` runs the pytest suite of the measurement, trim and layout code, then `signoff run` on every configuration in `signoff/`, side by side: the unit (`spiketime.toml`), which runs every bench at every corner of the specification and holds each figure to its limit, and each drawn cell (`comparator.toml`, `sampler.toml`), which adds DRC, LVS and its planted layout fault. Each run's output goes to `build/signoff-NAME.log` and is printed whole when all have ended. `.ci/run` does the same on a fresh machine and prints `signoff/pending`, then each bench's runs and processor time (`python3 -m spiketime.times`) and the processor time of the whole run. One bench at one corner is `make bench BENCH=offset CORNER=slow_cold`. `make layout` draws the comparator and the sampler into `build/layout/`, and `make -j4 crossings` runs the shortest bench of each block at the corner crossings of `doc/crossings.rst`, and the whole unit on the fast_hot die at 1.62 V and at ff, 1.62 V, 85 C, outside CI (about 50 processor-minutes for each unit run). At 0dd21e0 the unit's transistors and its model meet every row at both (model within 1.20 mV on the fast_hot die at 1.62 V; `doc/crossings.rst`). Outside CI too, `make -j4 transfer` gives the model's transfer error at all 32 step centres at every corner (`doc/transfer.csv` and `doc/transfer.png`), and `make noise` the noise estimate of the datasheet. `make logic_bench`, `make logic_reset` and `make flow` run the sequencer's benches and its flow alone.

## Results

The comparator and the sampler (switches, latch and hold capacitor) are drawn by the scripts in `layout/` and extracted by signoff's Magic run, with zero DRC errors and an LVS match (`signoff run signoff/comparator.toml` and `signoff/sampler.toml`, both SIGNOFF PASS). Every bench of `signoff/spiketime.toml` that holds either cell simulates its extracted netlist; the ramp, the ladder and the buffer are schematics with junction areas and marked wire-load estimates. The figures below come from the clean-clone CI run of `.ci/run` at commit 0dd21e0, worst over the corners typical, slow_cold, slow_hot and fast_hot unless a corner is named. That run ended SIGNOFF FAIL for the unit: every row it missed is on the pending list, but one of the 40 model samples at slow_hot (sample 35) stopped in its ramp run at the trim conditions with too small a time step, so the model yield and the two slope-drift sigma rows had 39 values. The next commit, c45ab2d, cuts the ramp deck's start-up stand-in off over 100 ps instead of 10 ps; run again outside CI, sample 35 then ran through, and samples 1, 2 and 12 gave the CI run's figures to their last digit. CI has not been run on c45ab2d. The block benches run at both bounds of the ramp's bias outputs (8.0 and 11.5 uA) and print the worse.

| row | limit | worst | corner | view | status |
|---|---|---|---|---|---|
| held output on the intended tap, five logistic points | 5 of 5 | 5 of 5 | every corner | extracted core | met |
| crossing error after trim, five points | at most 5 mV | 2.75 mV | slow_cold | extracted core | met |
| crossing error after trim (stretch) | at most 3 mV | 0.81 mV | typical | extracted core | met |
| held error after trim, five points | at most 5 mV | 3.64 mV | fast_hot | extracted core | met |
| comparator offset sigma after auto-zero, 40 samples | at most 1.5 mV | 0.28 mV (11.5 uA) | typical | extracted | met |
| buffer phase margin into 2 pF, track and hold | at least 55 deg | 65.1 deg | fast_hot | extracted sampler | met |
| hold droop over 2 us | at most 2 mV | 0.345 mV | fast_hot | extracted | met |
| supply current, ladder and logic included | at most 600 uA | 597.2 uA | typical | extracted core | met |
| supply current (stretch) | at most 350 uA | 597.2 uA | typical | extracted core | missed |
| model against transistors, held output, five points, worse bias bound | at most 2 mV | 1.05 mV | fast_hot | model and extracted core | met |
| model yield, 40 samples, both bias bounds | at least 38 of 40 | 39 of 39 (sample 35 gave no value) | slow_hot | model | met in 39, no figure from CI |
| sequencer bench: failures, distinct checks | 0, at least 200 | 0 in 1377 | none | RTL and model | met |
| outputs unknown after reset, Icarus | 0 | 0 | none | RTL and model | met |
| router violations, stock OpenROAD flow | 0 | 0 | none | routed | met |
| worst slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.499 ns (slow), 0.103 ns (fast) | none | routed, extracted | met |
| ramp reference loop phase margin | at least 55 deg | 59.5 deg | fast_hot | schematic | met |
| ramp start-up, 200 ns and 100 us supply rises | at most 10 us | 3.53 us | fast_hot | schematic | met |

The project's own rows, from the same run:

| row | limit | worst | corner | status |
|---|---|---|---|---|
| full-scale table on its taps, and its held error | 5 of 5, at most 5 mV | 5 of 5, 3.66 mV | fast_hot | met |
| slow ramp read inside the window, slope code 8 below the trim | at least 2 mV | 7.89 mV | typical | met |
| track disturbance, 0.4 V table step 10 and 25 ns before the opening | at most 0.8 mV | 1.52 mV (8.0 uA) | slow_hot | missed, pending |
| settling part of the held value, 0.4 V code steps into end and inner taps | at most 0.8 mV | 9.65 mV (step 0 to 16) | slow_cold | missed, pending |
| hold-node coupling as held error at the 1.2 V tap, simulated | at most 0.5 mV | 0.853 mV | fast_hot | missed, pending |
| held error mismatch, 40 samples, each bias bound | sigma at most 0.5 mV | 0.168 mV | slow_hot | met |
| ramp slope drift against the trim conditions, 40 samples | sigma at most 0.1 % | 0.172 % over 39 model samples | slow_hot | missed, pending |
| ramp slope drift against the trim conditions, 40 samples | sigma at most 0.1 % | 0.117 % over 39 slow_hot model samples at 0 C | slow_cold | missed, pending |
| comparator delay, and its drift against the trim conditions | at most 25 ns, within 4 ns | 11.8 ns, +2.71 ns | fast_hot | met |
| comparator delay drift, 40 samples, each bias bound | sigma at most 1 ns | 0.168 ns | slow_hot | met |
| hold latch race, track and arm skewed by 200 ps | 0 early sets | 0 | every corner | met |
| idle analog current, unit held in reset | at most 505 uA | 503.2 uA | typical | met |
| idle analog current, mean plus three sigma over 40 samples | at most 505 uA | 543.0 uA | typical | missed, pending |
| nominal model run, every point on its tap | pass | pass | typical | met |

The full figures, with their runs and views, are in `doc/datasheet.rst`; the review findings and their runs in `doc/design_review.rst`; the corner crossings outside CI in `doc/crossings.rst`; the CI time in the design failure note "CI time over its aim"; and the open items in `signoff/pending`. signoff labels the unit rows "on the schematic" because the ramp, the ladder, the buffer and the kit cells stay schematics, while the comparator and the sampler in those runs are the extracted netlists.

![vout of the unit at typical for the logistic and the full-scale tables](doc/unit_typical.png)

The plot is drawn by `python3 -m spiketime.plots` from the raw files of the unit bench at typical in an earlier CI run (extracted core, clean-clone run at 64c4f59).

| comparator | sampler |
|---|---|
| ![comparator layout](doc/layout_comparator.png) | ![sampler layout](doc/layout_sampler.png) |

## Real-number model

`model/spiketime_model.sv` models the analog unit in SystemVerilog with real-valued ports. It takes the sequencer's phases, `code` and the trim pins, and gives `trip_n`, the hold latch and `vout`. Its equations follow the blocks:

- The ramp is released at `ramp_reset`'s fall and passes vreset + ramp_start + s (t - t0), where vreset = vref_trim + offset code x (vref_bottom - vref_trim)/15 and t0 is 75 ns after the release. The slope at a code is s = slope + (code - 32) x slope_step, and a slope code turns the ramp about t0 less ramp_lead.
- `trip_n` falls at the crossing of the input sampled at `phi_sample`'s fall, plus the comparator delay, which is interpolated between its values at 0.8 and 1.2 V and holds the comparator's offset.
- The latch is set as in the sampler (clear dominant), and S2 opens `open_delay` later.
- The held value is the tap of `code` at the opening, plus held_offset + held_gain (tap - vcm), less the settling residue of the last table step, which decays with settle_tau beyond settle_time, then moves with the droop rate and with a fraction of every table step after the opening.

Its parameters come from three block runs at the same corner, made by `spiketime/blocks.py`. Each run holds one instance of its block and takes its cases one after another in one ngspice process, so a mismatch sample is one die: a case sets its input, code step and bias with `alterparam`, and `reset` keeps the draw. The comparator and hold runs go through every case at 8.0 and at 11.5 uA, the bounds at which the `ramp_bias_*` rows hold the ramp's bias outputs. The model trims with the parameter set of the trim conditions and converts the five points with that of the corner, once for each bound.

| run | blocks and cases | conditions |
|---|---|---|
| comparator | one comparator (extracted), ideal 0.25 V/us ramp through 1 kohm, inputs 0.8 and 1.2 V | corner, then trim conditions; each bias bound |
| ramp | the `ramp_drift` deck, run whole: ramp (schematic) from a settled start, driving the comparator with its input above the window, with the offset segment on `vreset`, the ladder's tap string on the reference pins and the unit's route estimate on `vramp`; slope code 32 in one frame and 40 in the next | corner, then trim conditions; in the `model` bench also 0 C at the corner's supply, which gives the slow_cold drift row from the slow_hot samples |
| hold | one ladder, sampler (extracted) and buffer; cases: held at 0.8 V, held at 1.2 V, each with the table stepped to the other end after the opening, and a 0.4 V code step 25 ns and 15 ns before the trip | corner at each bias bound, the droop at 8.0 uA only; the 0.8 V case at the trim conditions, at 8.0 uA |

| parameter | read from |
|---|---|
| `slope` | ramp run: slope from 0.8 to 1.15 V at code 32 in the frame at t0 |
| `slope_step` | ramp run: slope at code 40 less that at code 32, over 8 codes |
| `ramp_start` | ramp run: ramp less vreset at t0, code 32 |
| `ramp_lead` | ramp run: `ramp_start` over `slope`, the time that the ramp has risen at t0. This counts the whole start as ramp, so a step at the release that does not scale with the code lengthens it |
| `delay_low`, `delay_high` | comparator run: the fall of `trip_n` against the ideal crossing, at 0.8 and 1.2 V, offset included |
| `open_delay` | hold run: the fall of S2's gate against that of `trip_n` |
| `held_offset` | hold run: held error at the 0.8 V tap 25 ns after the opening, less the droop until then |
| `held_gain` | hold run: held error at 1.2 V less that at 0.8 V, over 0.4 V |
| `settle_residue`, `settle_time` | hold run: held value after the code step 15 ns before the trip against the settled 1.2 V case, over the 0.4 V step; `settle_time` is 15 ns plus `open_delay` |
| `settle_tau` | hold run: decay of that residue to the step 25 ns before the trip, from the magnitudes, each at least 0.01 mV |
| `droop_low`, `droop_high` | hold run: `vout` from 100 to 1100 ns after the opening, at each end, at 8.0 uA for both sets (it moved by at most 0.011 mV/us between the bounds) |
| `coupling_low`, `coupling_high` | hold run: `vout` 100 ns after the opening against 25 ns, with the table stepped 0.4 V to the other end at 180 ns, less the droop, over the step |

The ramp parameters of each set come from its own conditions, and so do the comparator delays and `open_delay`. The trim reads only the opening, so the trim set takes every other hold parameter from the corner, and the opening delay from the one hold case at the trim conditions (the sampler takes no bias).

The `model` bench (`python3 -m spiketime.model`) prints `pass` and `worst_held_error_mv` for each bound (`pass_8u0`, `worst_held_error_mv_11u5` and so on), and a sample passes only if it passes at both, with the worse held error. It also prints `slope_drift_pct`, the ramp's slope at the corner against the trim conditions, which the slow_hot drift row reads, and with `--cold-temp 0` (as CI runs it) `slope_drift_cold_pct`, the slope at 0 C and the corner's supply against the trim conditions, which the slow_cold drift row reads from the slow_hot samples: slow_cold is the same die at 0 C. The `unit` bench runs the same decks beside its point runs and prints `model_agreement_mv`, the worse over the two bounds of the largest difference between the model's held outputs and the transistors' at the five points, with the unit's own trim codes. Without a parameter file the model takes the typical corner's figures at 8.0 uA, so the logic benches can use it alone.

The model runs in Icarus Verilog. Icarus takes real-valued module ports and fractional `#` delays under `-g2012`, it runs the sequencer in d_cosim already, and the logic benches need it, so one simulator serves all three. The settling residue rings with the buffer (about -0.84, -0.13 and +0.001 mV at 9, 15 and 25 ns at typical), so an input within a few millivolts of a step edge is modelled less closely than a step centre.

## Trim

Trim is found once per die at 27 C and 1.8 V. The offset code comes from the crossing at 0.8 V, the slope code from the crossing at 1.2 V, and each is then searched once more around its value, because each moves the other's crossing. Each search reads the signed crossing error from the sampling instant, where the gate of S2 falls through half supply, and steps the code by that error over the measured sensitivity, always strictly inside the bracket of codes known to read late and early, so it needs about three readings a code. A reading with no trip before clock 68 counts as late and one that trips at the end of `track` counts as early, and the next trial then halves the bracket. The trim fails only if its final code still reads at a window edge. A pair of codes is read only once, so the second searches reuse the readings of the first, and the trim takes 9 or 10 readings with the check of a slow ramp. In the unit bench the trim runs on the unit reduced to the blocks that set the crossing (ramp, comparator, offset segment, sampler and tap string, `benches/unit_reduced.spice`), and the sequencer is reset after each opening so that the next reading starts at once.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, and `spiketime.spice` for the unit |
| `rtl/` | sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches, the reduced units of the trim and idle benches, and the corner crossings configuration of `make crossings` |
| `spiketime/` | measurement, trim search and the command benches (Python) |
| `model/` | real-number model of the analog unit |
| `tb/` | Icarus testbenches: the sequencer bench, the reset test, the model's point bench and the logic activity |
| `flow/` | the sequencer's stock OpenROAD flow (configuration, constraints, corner timing), synthesis and power scripts |
| `layout/` | drawing scripts of the comparator and the sampler (klayout.db), and the picture script |
| `tests/` | pytest, `tests/cases/` for the stored tables and a small extracted netlist, `tests/faults/` for planted faults |
| `signoff/` | sign-off configurations (the unit, and each drawn cell), the locked limits and the pending list |
| `doc/` | design review, design failures, corner crossings, datasheet, plots and layout pictures |
