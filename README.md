# spiketime-activator

spiketime-activator is a pulse-phase-modulated activation unit for analog in-memory compute, drawn at transistor level in SKY130. It maps a held input voltage `vin` (0.8 to 1.2 V) onto any stored 32-entry function, also a non-monotone one, at 500 kS/s.

An auto-zeroed comparator times the input against a linear ramp. While the ramp rises, the sequencer steps the stored table every two clocks and a string DAC turns each entry into a tap voltage. A bottom-plate track-and-hold follows that staircase onto a hold capacitor and opens at the comparator edge, then flips the capacitor around the output buffer, so the held output is f(vin) with the buffer's offset cancelled. One comparator serves any function shape, because the table holds the function itself. The technique follows the pulse-phase-modulation function generators of the first reference paper (Sec. 2 and Fig. 4).

```
 vin ──► comparator ──trip_n──► sampler ◄──vn, vout──► buffer ──► vout (2 pF)
            ▲ vramp  ▲ ibias      ▲ vtable              ▲ vref_bottom, ibias
 clk ─► ramp: SC reference, bias outputs, trim_slope[5:0]
            ▲ vreset          ladder: 32-tap string, two-level switch tree ◄── code[4:0]
            └──────────────── ladder: 16-level offset segment ◄── trim_offset[3:0]
 sequencer (SystemVerilog): clk, rst_n, load_en, load_data ─► phases, code[4:0], out_valid
```

## Results

The comparator and the sampler (switches, latch and hold capacitor) are drawn by the scripts in `layout/` and extracted by signoff's Magic run, with zero DRC errors and an LVS match (`signoff run signoff/comparator.toml` and `signoff/sampler.toml`, both SIGNOFF PASS). Every bench of `signoff/spiketime.toml` that holds either cell simulates its extracted netlist; the ramp, the ladder and the buffer are schematics with junction areas and marked wire-load estimates. The model figures come from the real-number model with parameters from block runs at the same corner (see Real-number model). Unit figures come from the clean-clone CI run of `signoff run signoff/spiketime.toml` at commit 64c4f59, given as the worst over the corners typical, slow_cold, slow_hot and fast_hot unless a corner is named.

| row | limit | result | view | status |
|---|---|---|---|---|
| held output on the intended tap, five logistic points, typical | 5 of 5 | 5 of 5 | extracted core | met |
| the same at every corner | 5 of 5 | 5 of 5 | extracted core | met |
| crossing error after trim, five points | at most 5 mV | 0.34 (fast_hot) to 2.45 mV (slow_cold) | extracted core | met |
| crossing error after trim, typical (stretch) | at most 3 mV | 0.83 mV | extracted core | met |
| held error after trim, five points | at most 5 mV | 1.57 (typical) to 3.58 mV (fast_hot) | extracted core | met |
| comparator offset sigma after auto-zero, 40 samples, typical | at most 1.5 mV | 0.265 mV | extracted | met |
| buffer phase margin into 2 pF, track and hold | at least 55 deg | 66.6 deg (fast_hot) | extracted sampler | met |
| ramp reference loop phase margin | at least 55 deg | 63.4 deg (fast_hot) | schematic | met |
| ramp start-up, 200 ns and 100 us supply rises | at most 10 us | 3.03 us (fast_hot) | schematic | met |
| hold droop over 2 us, fast_hot | at most 2 mV | 0.353 mV | extracted | met |
| supply current at typical, ladder and logic included | at most 600 uA | 596 uA (logic 67 uA of it, an OpenSTA estimate on the routed sequencer; 42 uA on the synthesised netlist) | extracted core | met |
| supply current (stretch) | at most 350 uA | 596 uA | extracted core | missed |
| model against transistors, held output at the five points | at most 2 mV | 0.23 (slow_cold) to 0.69 mV (fast_hot) | model and extracted core | met |
| model yield, 40 samples at slow_hot, on tap and within 6 mV | at least 38 of 40 | 40 of 40, worst held error 1.70 to 2.82 mV | model | met |
| sequencer bench around the model, failures and checks | 0; at least 200 | 0 failures in 595388 checks | RTL and model | met |
| outputs unknown after reset, Icarus | 0 | 0 | RTL and model | met |
| router violations of the sequencer, stock OpenROAD flow | 0 | 0 | routed | met |
| worst slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.499 ns (slow), 0.103 ns (fast) | routed, extracted | met |

The project's own rows, from the same run:

| row | limit | result | status |
|---|---|---|---|
| track disturbance, 0.4 V table step 10 and 25 ns before the opening | at most 0.8 mV | 0.142 to 0.443 mV (slow_cold) | met |
| held value 9 ns after a 0.4 V code step (`tap_settling`) | at most 0.8 mV | 1.42 (typical) to 3.26 mV (slow_hot) | missed, pending |
| extracted coupling of the hold node, as held error at the 1.2 V tap | at most 0.5 mV | 0.64 to 0.92 mV (fast_hot) | missed, pending |
| held error mismatch, 40 samples at slow_hot | sigma at most 0.5 mV | 0.168 mV (extracted sampler) | met |
| ramp slope drift against the trim conditions, 40 samples | sigma at most 0.1 % | 0.238 % (slow_hot, read from the model samples), 0.168 % (slow_cold); schematic ramp driving the extracted comparator | missed, pending |
| comparator delay drift against the trim conditions, 40 samples at slow_hot | sigma at most 1 ns | 0.240 ns (extracted) | met |
| hold latch race, track and arm skewed by 200 ps | 0 early sets | 0 | met |

The unit bench also holds an alternating full-scale table, in which every point is reached by a 0.4 V table step and entry 0 is 31 in the first conversion after its load. It lands on its taps at every corner, with a held error of at most 3.62 mV (fast_hot). After trim at 27 C and 1.8 V the offset code is 7 (typical and fast_hot) or 6 (slow_cold and slow_hot) and the slope code 37 (typical), 36 (slow_cold and slow_hot) and 40 (fast_hot). signoff labels the unit rows "on the schematic" because the ramp, the ladder, the buffer and the kit cells stay schematics, while the comparator and the sampler in those runs are the extracted netlists. The review findings and their runs are in the design review, the corner crossings outside CI in `doc/crossings.rst`, and the open items in `signoff/pending`.

![vout of the unit at typical for the logistic and the full-scale tables](doc/unit_typical.png)

The plot is drawn by `python3 -m spiketime.plots` from the raw files of the unit bench at typical in the CI run (extracted core).

| comparator | sampler |
|---|---|
| ![comparator layout](doc/layout_comparator.png) | ![sampler layout](doc/layout_sampler.png) |

## Datasheet summary

`doc/datasheet.rst` holds the full figures, each with the run and the view that made it. In short:

- Transfer error at all 32 step centres, from the real-number model with each corner's block parameters (`make transfer`): for the logistic table and for the non-monotone chaotic-neuron table of "Nonlinear Function Generators and Chaotic Signal Generators Based on Pulse-Phase Modulation" (Sec. 3.2), every step centre holds its own entry at every corner, before and after trim; after trim the worst held error is 3.43 mV (fast_hot, logistic table) and the worst crossing error 4.19 mV (fast_hot).
- Noise, an estimate from `.noise` at the operating point of each sampling phase (`make noise` at typical, slow_hot and fast_hot; extracted comparator and sampler, schematic ladder and buffer): 263 to 317 uV rms input-referred on the comparator's C1, and 333 to 376 uV rms on C_h, against 200 to 235 uV of kT/C for C_h alone; transient runs hold no noise.
- Energy per conversion: 2.15 nJ at typical (596 uA from 1.8 V for 2 us, the ladder and the routed logic estimate included; `current` bench in the clean-clone CI run at 64c4f59, extracted comparator and sampler, schematic ramp, ladder and buffer).
- Interface timing: 40 MHz clock, 80 clocks a conversion (500 kS/s); `vin` sampled at clocks 69 to 73; `vout` valid from clock 70 to clock 74 with `out_valid` high; serial table load over 160 clocks.
- Layout pictures of the drawn comparator and sampler (under Results).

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

`make check` runs the pytest suite of the measurement, trim and layout code, then `signoff run` on every configuration in `signoff/`: the unit (`spiketime.toml`), which runs every bench at every corner of the specification and holds each figure to its limit, and each drawn cell (`comparator.toml`, `sampler.toml`), which adds DRC, LVS and its planted layout fault. `.ci/run` does the same on a fresh machine and prints `signoff/pending`. One bench at one corner is `make bench BENCH=offset CORNER=slow_cold`. `make layout` draws the comparator and the sampler into `build/layout/`, and `make crossings` runs the shortest bench of each block at the corner crossings of `doc/crossings.rst`, outside CI. Outside CI too, `make -j4 transfer` gives the model's transfer error at all 32 step centres at every corner (`doc/transfer.csv` and `doc/transfer.png`), and `make noise` the noise estimate of the datasheet. `make logic_bench`, `make logic_reset` and `make flow` run the sequencer's benches and its flow alone.

## Real-number model

`model/spiketime_model.sv` models the analog unit in SystemVerilog with real-valued ports. It takes the sequencer's phases, `code` and the trim pins, and gives `trip_n`, the hold latch and `vout`. Its equations follow the blocks:

- The ramp is released at `ramp_reset`'s fall and passes vreset + ramp_start + s (t - t0), where vreset = vref_trim + offset code x (vref_bottom - vref_trim)/15, t0 is 75 ns after the release, and s = slope x (336 + slope code)/368, because the mirror holds 10.5 units and the slope code adds code/32 of a unit.
- `trip_n` falls at the crossing of the input sampled at `phi_sample`'s fall, plus the comparator delay, which is interpolated between its values at 0.8 and 1.2 V and holds the comparator's offset.
- The latch is set as in the sampler (clear dominant), and S2 opens `open_delay` later.
- The held value is the tap of `code` at the opening, plus held_offset + held_gain (tap - vcm), less the settling residue of the last table step, then moves with the droop rate and with a fraction of every table step after the opening.

Its parameters come from block runs at the same corner, made by `spiketime/blocks.py`:

| run | blocks | conditions | parameters |
|---|---|---|---|
| comparator | comparator (extracted) with an ideal ramp through 1 kohm, inputs 0.8 and 1.2 V | corner, then trim conditions, one mismatch draw | `delay_low`, `delay_high` |
| ramp | the `ramp_drift` deck: ramp (schematic) driving the comparator with its input above the window, slope from 0.8 to 1.15 V and start read in the frame at 5 us | corner, then trim conditions, one mismatch draw | `slope`, `ramp_start` |
| hold | ladder, sampler (extracted) and buffer, held at 0.8 and 1.2 V and after a 0.4 V step 25 ns before the opening | corner | `held_offset`, `held_gain`, `settle_residue`, `droop_low`, `droop_high`, `coupling_low`, `coupling_high`, `open_delay` |

The `model` bench (`python3 -m spiketime.model`) runs these decks for each corner and sample, trims in the model with the parameters of the trim conditions, applies the codes that it finds with the corner's parameters, and converts the five logistic points. It prints `pass` (every point valid and held within 6 mV of its tap), `worst_held_error_mv`, and `slope_drift_pct`, the ramp's slope at the corner against the trim conditions, which the slow_hot drift row reads. The `unit` bench runs the same decks beside its point runs and prints `model_agreement_mv`, the worst difference between the model's held outputs and the transistors' at the five points, with the unit's own trim codes. Without a parameter file the model takes the typical corner's figures, so the logic benches can use it alone.

The model runs in Icarus Verilog. Icarus takes real-valued module ports and fractional `#` delays under `-g2012`, it runs the sequencer in d_cosim already, and the logic benches need it, so one simulator serves all three. The settling time constant beyond 25 ns (3 ns) is not measured, so inputs within a few millivolts of a step edge are modelled less closely than step centres. The slope law is the mirror's ideal ratio: in the unit's trim readings at typical one slope code moves the 1.2 V crossing by 0.82 mV, against 1.06 mV in the model, and the unit's ramp is about 0.8 % slower between the two crossings at code 32, which is not traced (design failure note "Ramp slope under the comparator's load"). The model's own trim therefore lands one or two slope codes below the unit's, and its crossing errors are less close than its held values.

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

## Trim

Trim is found once per die at 27 C and 1.8 V. The offset code comes from the crossing at 0.8 V, the slope code from the crossing at 1.2 V, and each is then searched once more around its value, because each moves the other's crossing. Each search reads the signed crossing error from the sampling instant, where the gate of S2 falls through half supply, and steps the code by that error over the measured sensitivity, always strictly inside the bracket of codes known to read late and early, so it needs about three readings a code. A reading with no trip before clock 68 counts as late and one that trips at the end of `track` counts as early, and the next trial then halves the bracket. The trim fails only if its final code still reads at a window edge. A pair of codes is read only once, so the second searches reuse the readings of the first, and the trim takes 9 or 10 readings with the check of a slow ramp. In the unit bench the sequencer is reset after each opening so that the next reading starts at once.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, and `spiketime.spice` for the unit |
| `rtl/` | sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches, and the corner crossings configuration of `make crossings` |
| `spiketime/` | measurement, trim search and the command benches (Python) |
| `model/` | real-number model of the analog unit |
| `tb/` | Icarus testbenches: the sequencer bench, the reset test, the model's point bench and the logic activity |
| `flow/` | the sequencer's stock OpenROAD flow (configuration, constraints, corner timing), synthesis and power scripts |
| `layout/` | drawing scripts of the comparator and the sampler (klayout.db), and the picture script |
| `tests/` | pytest, `tests/cases/` for the stored tables and a small extracted netlist, `tests/faults/` for planted faults |
| `signoff/` | sign-off configurations (the unit, and each drawn cell), the locked limits and the pending list |
| `doc/` | design review, design failures, corner crossings, datasheet, plots and layout pictures |
