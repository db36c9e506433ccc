"""Model bench: block runs, trim in the model, five points at the corner."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

from . import blocks, deck, frame, measure, tables, times, trim

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "spiketime_model.sv", ROOT / "tb" / "model_points.sv"]
TABLE = ROOT / "tests" / "cases" / "logistic.txt"
POINTS = frame.POINTS

# A held value within this of its tap passes
HELD_LIMIT_MV = 6.0

CONVERSION = re.compile(
    r"^conversion (\d+) vin (\S+) t0 (\S+) open (\S+) code (\d+) held (\S+) valid ([01])$")


class ModelError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def build(folder):
    """Compile the model and its point bench with the sequencer into folder."""
    target = Path(folder) / "model_points.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return target


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()))
    return path


def parse_conversions(text, expected):
    """Conversion lines of the point bench, in order; every one must be there."""
    conversions = []
    for line in text.splitlines():
        match = CONVERSION.match(line.strip())
        if match:
            index, vin, t0, t_open, code, held, valid = match.groups()
            try:
                conversions.append({
                    "index": int(index), "vin": float(vin), "t0": float(t0) * 1e-9,
                    "t_open": None if float(t_open) < 0 else float(t_open) * 1e-9,
                    "code": int(code), "held": float(held), "valid": valid == "1",
                })
            except ValueError as error:
                raise ModelError(f"cannot read {line.strip()!r}") from error
        elif line.startswith("conversion"):
            raise ModelError(f"cannot read {line.strip()!r}")
    if [conversion["index"] for conversion in conversions] != list(range(expected)):
        raise ModelError(f"expected conversions 0 to {expected - 1}, read {len(conversions)}")
    return conversions


class Model:
    """The compiled model with one parameter set."""

    def __init__(self, program, folder, parameters, name):
        self.program = Path(program).resolve()
        self.folder = Path(folder).resolve()
        self.parameters = write_parameters(self.folder / f"{name}.parameters", parameters)
        self.name = name
        self.runs = 0

    def convert(self, offset_code, slope_code, inputs, table=None):
        """Convert each input once; table is a list of 32 entries or None for no load."""
        self.runs += 1
        stem = self.folder / f"{self.name}_{self.runs}"
        input_file = stem.with_suffix(".inputs")
        input_file.write_text("".join(f"{vin:.6f}\n" for vin in inputs))
        command = ["vvp", "-n", str(self.program), f"+model_parameters={self.parameters}", f"+inputs={input_file}",
                   f"+offset={offset_code}", f"+slope={slope_code}"]
        if table is not None:
            table_file = stem.with_suffix(".table")
            table_file.write_text("".join(f"{entry}\n" for entry in table))
            command.append(f"+table={table_file}")
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            raise ModelError(f"model run failed: {output.strip()[-400:]}")
        return parse_conversions(result.stdout, len(inputs))

    def reading(self, offset_code, slope_code, vin):
        conversion, = self.convert(offset_code, slope_code, [vin])
        return measure.classify_opening(conversion["t_open"], conversion["t0"], vin, record_end=float("inf"))


def trim_in_model(model, conditions):
    """Trim codes that the model finds with the trim-condition parameters."""
    low, high = conditions.vref_bottom, conditions.vref_top
    offset, slope, history = trim.trim_die(lambda o, s: model.reading(o, s, low),
                                           lambda o, s: model.reading(o, s, high))
    return offset, slope, history


def points(model, offset, slope, entries, conditions, point_steps=POINTS):
    """Held values and errors at step centres; a list of (step, vin, reading, entry, held, error_mv, valid)."""
    inputs = [frame.step_centre(step) for step in point_steps]
    results = []
    for step, vin, conversion in zip(point_steps, inputs, model.convert(offset, slope, inputs, entries)):
        reading = measure.classify_opening(conversion["t_open"], conversion["t0"], vin, record_end=float("inf"))
        entry = entries[frame.step_of_input(vin)]
        error = measure.held_error_mv(conversion["held"], entry, conditions.vref_bottom, conditions.vref_top)
        results.append((step, vin, reading, entry, conversion["held"], error, conversion["valid"]))
    return results


def verdict(results, limit_mv=HELD_LIMIT_MV):
    """1 when every point was valid and held within limit_mv of its tap, and the worst error."""
    if not results:
        raise ModelError("no points to judge")
    worst = measure.worst_abs([error for *_, error, _ in results])
    passed = all(valid and abs(error) <= limit_mv for *_, error, valid in results)
    return int(passed), worst


def combine(verdicts):
    """A sample passes only if it passes at every bias; its held error is the worst of them.

    verdicts is a list of (pass, worst held error in mV), one a bias.
    """
    if not verdicts:
        raise ModelError("no bias to judge")
    return min(passed for passed, _ in verdicts), max(worst for _, worst in verdicts)


def judge(program, folder, trim_parameters, corner_parameters, entries, conditions, name):
    """Trim in the model with the trim-condition parameters, then convert the five points at the corner."""
    trim_model = Model(program, folder, trim_parameters, f"trim_{name}")
    offset, slope, history = trim_in_model(trim_model, conditions)
    log(f"{name}: model trim gives offset {offset}, slope {slope} in {len(history)} readings")
    results = points(Model(program, folder, corner_parameters, f"corner_{name}"), offset, slope, entries, conditions)
    log(f"{name}: point  vin (V)  opening  entry  held (V)  error (mV)  out_valid")
    for step, vin, reading, entry, held, error, valid in results:
        log(f"  {step:5d}  {vin:.5f}  {reading!r:>18}  {entry:5d}  {held:.5f}  {error:+8.3f}  {int(valid)}")
    passed, worst = verdict(results)
    return offset, slope, results, passed, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--ramp-deck", default=str(blocks.RAMP_DECK), help="deck of the ramp run")
    parser.add_argument("--cold-temp", type=float,
                        help="also run the ramp at this temperature (C) and the corner's supply, and print its drift")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    conditions = deck.Conditions()
    folder = conditions.folder
    entries = tables.read_table(arguments.table)
    program = build(folder)

    # Block parameters at each bias bound, one sample of each block
    found = blocks.run_blocks(conditions, folder, log, ramp_deck=arguments.ramp_deck, cold_temp=arguments.cold_temp)
    log(f"block runs took {time.monotonic() - started:.0f} s")
    print(f"slope_drift_pct = {found.figures['ramp']['slope_drift_pct']:.5f}")
    if arguments.cold_temp is not None:
        print(f"slope_drift_cold_pct = {found.figures['ramp']['slope_drift_cold_pct']:.5f}")

    # Trim and five points at each bias, for the parameters of that bias at both conditions
    verdicts = []
    for bias, (trim_parameters, corner_parameters) in found.parameters.items():
        name = blocks.bias_tag(bias)
        offset, slope, results, passed, worst = judge(program, folder, trim_parameters, corner_parameters, entries,
                                                      conditions, name)
        print(f"offset_code_{name} = {offset}")
        print(f"slope_code_{name} = {slope}")
        if any(reading.clipped for _, _, reading, *_ in results):
            log(f"crossing_error_mv_{name} is not printed: a point opened at a window edge")
        else:
            print(f"crossing_error_mv_{name} = {measure.worst_abs([r.signed for _, _, r, *_ in results]):.3f}")
        print(f"worst_held_error_mv_{name} = {worst:.3f}")
        print(f"pass_{name} = {passed}")
        verdicts.append((passed, worst))

    # Pass at both bounds only
    passed, worst = combine(verdicts)
    print(f"worst_held_error_mv = {worst:.3f}")
    print(f"pass = {passed}")
    log(f"model bench took {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, deck.BenchError, trim.TrimError, measure.MeasureError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        times.report_processor_time(print)
