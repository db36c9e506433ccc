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

Every figure below comes from the schematics (kit devices with junction areas and marked wire-load estimates), run by `signoff run signoff/spiketime.toml` in CI on a clean clone. Nothing is extracted yet, and the real-number model is not built, so no figure comes from either. A row is given as its worst over the corners typical, slow_cold, slow_hot and fast_hot unless it names a corner.

| row | limit | result | status |
|---|---|---|---|
| held output on the intended tap, five logistic points, typical | 5 of 5 | 5 of 5 | met |
| the same at every corner | 5 of 5 | 5 of 5 | met |
| crossing error after trim, five points | at most 5 mV | 0.67 (typical) to 2.71 mV (slow_cold) | met |
| crossing error after trim, typical (stretch) | at most 3 mV | 0.67 mV | met |
| held error after trim, five points | at most 5 mV | 0.28 (slow_cold) to 1.24 mV (fast_hot) | met |
| comparator offset sigma after auto-zero, 40 samples, typical | at most 1.5 mV | 0.25 mV | met |
| buffer phase margin into 2 pF, inputs 0.8, 1.0 and 1.2 V | at least 55 deg | 65.1 deg (fast_hot) | met |
| ramp reference loop phase margin | at least 55 deg | 63.4 deg (fast_hot) | met |
| hold droop over 2 us, fast_hot | at most 2 mV | 0.027 mV | met |
| supply current at typical, ladder and logic included | at most 600 uA | 502 uA (logic 135 uA of it, an OpenSTA estimate) | met |
| supply current (stretch) | at most 350 uA | 502 uA | missed |
| model agreement and model yield | 2 mV; 38 of 40 | model not built | pending |
| sequencer bench, reset test and flow | | not built | pending |

The unit bench also holds an alternating full-scale table, in which every point is reached by a 0.4 V table step and entry 0 is 31 in the first conversion after its load. It lands on its taps at every corner, with a held error of at most 1.25 mV (fast_hot). After trim at 27 C and 1.8 V the offset code is 6 at every corner and the slope code 27 (typical), 29 (slow_cold and slow_hot) and 24 (fast_hot). The review benches and their figures are in the design review, and the open items in `signoff/pending`.

![vout of the unit at typical for the logistic and the full-scale tables](doc/unit_typical.png)

The plot is drawn by `python3 -m spiketime.plots` from the raw files of the unit bench at typical (schematic).

## Getting started

You need these tools on your PATH, at these versions or later, and the SKY130 PDK (sky130A, built by open_pdks 1.0.493) under `$PDK_ROOT`:

| tool | version | used for |
|---|---|---|
| ngspice | 45 | every bench, with the sequencer in d_cosim |
| Icarus Verilog | 13.0 | the sequencer in d_cosim and the activity of the logic power estimate |
| Verilator | 5.046 | not needed by any target yet |
| Yosys | 0.69, with `read_slang` built in | synthesis of the sequencer |
| OpenSTA (`sta`) | 3.1.0 | the logic power estimate |
| OpenROAD and its flow (`$FLOW_HOME`) | 26Q2 | the sequencer's place and route |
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

`make check` runs the pytest suite of the measurement and trim code, then `signoff run signoff/spiketime.toml`, which runs every bench at every corner of the specification and holds each figure to its limit. `.ci/run` does the same on a fresh machine and prints `signoff/pending`. One bench at one corner is `make bench BENCH=offset CORNER=slow_cold`.

## Interface

| port | direction | description |
|---|---|---|
| `vdda`, `vssa` | supply | analog supply, 1.62 to 1.98 V |
| `vddd`, `vssd` | supply | logic and driver supply, same voltage as `vdda` |
| `clk` | input | 40 MHz clock, 80 clocks a conversion |
| `rst_n` | input | asynchronous reset of the sequencer, active low |
| `load_en`, `load_data` | input | serial table load, 160 clocks, entry 0 and MSB first |
| `vin` | input | held input, 0.8 to 1.2 V, sampled at clocks 69 to 73 |
| `vref_trim`, `vref_bottom`, `vref_top` | input | references, 0.77, 0.8 and 1.2 V |
| `trim_slope[5:0]`, `trim_offset[3:0]` | input | static trim codes, held by the system |
| `vout` | output | held output into 2 pF, valid from clock 68 to clock 74 |
| `out_valid` | output | high while `vout` holds a valid conversion |

## Trim

Trim is found once per die at 27 C and 1.8 V. The offset code comes from the crossing at 0.8 V, the slope code from the crossing at 1.2 V, and each is then searched once more around its value, because each moves the other's crossing. Each search reads the signed crossing error from the switch opening and steps the code by that error over the measured sensitivity, always strictly inside the bracket of codes known to read late and early, so it needs about three readings a code. A reading with no trip before clock 68 counts as late and one that trips at the end of `track` counts as early, and the next trial then halves the bracket. The trim fails only if its final code still reads at a window edge. In the unit bench the trim takes 11 or 12 readings, and the sequencer is reset after each opening so that the next reading starts at once.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one block a file, and `spiketime.spice` for the unit |
| `rtl/` | sequencer and its d_cosim wrapper |
| `benches/` | ngspice testbenches |
| `spiketime/` | measurement, trim search and the command benches (Python) |
| `tb/` | Icarus testbench for the logic activity |
| `flow/` | synthesis and power scripts of the sequencer |
| `tests/` | pytest, `tests/cases/` for the stored tables, `tests/faults/` for planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, datasheet |
