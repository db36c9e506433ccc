"""Transfer error at the 32 step centres from the model, per corner."""

import argparse
import csv
import sys
from pathlib import Path

from . import blocks, frame, measure, model, tables, trim

ROOT = Path(__file__).resolve().parents[1]
TABLES = {"logistic": ROOT / "tests" / "cases" / "logistic.txt", "chaotic": ROOT / "tests" / "cases" / "chaotic.txt"}
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")

# Codes before trim: the middle of each range
UNTRIMMED = (8, 32)


class Conditions:
    def __init__(self, parameters):
        self.vref_trim = parameters["vref_trim"]
        self.vref_bottom = parameters["vref_bottom"]
        self.vref_top = parameters["vref_top"]


def read_parameters(path):
    """Model parameters written by the model bench, one 'name value' a line."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise model.ModelError(f"{path}:{number}: expected a name and a value")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError as error:
            raise model.ModelError(f"{path}:{number}: {fields[1]!r} is not a number") from error
    for name in ("vref_trim", "vref_bottom", "vref_top", "slope"):
        if name not in parameters:
            raise model.ModelError(f"{path} has no {name}")
    return parameters


def bias_tags(run):
    """Bias tags of the parameter sets that a model run wrote; every bound must be there."""
    tags = [blocks.bias_tag(bias) for bias in blocks.BIAS_BOUNDS_UA]
    for tag in tags:
        for condition in ("trim", "corner"):
            if not (Path(run) / f"{condition}_{tag}.parameters").exists():
                raise model.ModelError(f"{run} has no {condition}_{tag}.parameters")
    return tags


def crossing_of(reading):
    """Crossing error in mV, or the kind of a reading clipped at a window edge."""
    return reading.error_mv if not reading.clipped else reading.kind


def corner_rows(folder, corner, program, work):
    """Rows of (corner, bias, table, state, step, vin, entry, held, error_mv, crossing) for one corner.

    crossing is in mV, or "late" or "early" for a reading clipped at a window edge.
    """
    run = Path(folder) / corner / "spec" / "model" / corner
    rows = []
    codes = {}
    for tag in bias_tags(run):
        trim_parameters = read_parameters(run / f"trim_{tag}.parameters")
        corner_parameters = read_parameters(run / f"corner_{tag}.parameters")
        conditions = Conditions(corner_parameters)

        trim_model = model.Model(program, work, trim_parameters, f"{corner}_{tag}_trim")
        offset, slope, _ = model.trim_in_model(trim_model, conditions)
        codes[tag] = (offset, slope)
        print(f"{corner}, {tag} A: model trim gives offset {offset}, slope {slope}", flush=True)

        corner_model = model.Model(program, work, corner_parameters, f"{corner}_{tag}_corner")
        for name, path in TABLES.items():
            entries = tables.read_table(path)
            for state, state_codes in (("before", UNTRIMMED), ("after", (offset, slope))):
                results = model.points(corner_model, *state_codes, entries, conditions,
                                       point_steps=range(frame.ENTRIES))
                for step, vin, reading, entry, held, error, valid in results:
                    if not valid:
                        raise model.ModelError(f"{corner} {tag} {name} {state}: step {step} was not valid")
                    rows.append((corner, tag, name, state, step, vin, entry, held, error, crossing_of(reading)))
    return rows, codes


def summary(rows):
    """Worst held and crossing error of each corner, bias, table and trim state, steps off their tap, and clipped
    readings.

    The worst crossing error is taken over the readings that were not clipped,
    and is None when every reading was.
    """
    cases = {}
    for corner, tag, name, state, step, vin, entry, held, error, crossing in rows:
        errors, crossings, missed, clipped = cases.setdefault((corner, tag, name, state), ([], [], [], []))
        errors.append(error)
        if isinstance(crossing, str):
            clipped.append((step, crossing))
        else:
            crossings.append(crossing)
        if abs(error) > frame.HALF_TAP * 1e3:
            missed.append(step)
    return {key: (measure.worst_abs(errors), measure.worst_abs(crossings) if crossings else None, missed, clipped)
            for key, (errors, crossings, missed, clipped) in cases.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with one signoff sim run of the model bench a corner")
    parser.add_argument("--csv", default=str(ROOT / "doc" / "transfer.csv"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "transfer.png"))
    arguments = parser.parse_args(argv)

    work = Path(arguments.runs) / "transfer"
    work.mkdir(parents=True, exist_ok=True)
    program = model.build(work)
    rows = []
    codes = {}
    for corner in CORNERS:
        corner_table, codes[corner] = corner_rows(arguments.runs, corner, program, work)
        rows += corner_table

    # Write the table
    with open(arguments.csv, "w", newline="") as output:
        output.write("# Generated by make transfer (python3 -m spiketime.transfer) from the model with each corner's\n"
                     "# block parameters at each bias bound; held and crossing errors in mV, a crossing clipped at\n"
                     "# a window edge as late or early.\n")
        writer = csv.writer(output)
        writer.writerow(["corner", "bias", "table", "trim", "step", "vin_v", "entry", "held_v", "held_error_mv",
                         "crossing_error_mv"])
        for corner, tag, name, state, step, vin, entry, held, error, crossing in rows:
            writer.writerow([corner, tag, name, state, step, f"{vin:.5f}", entry, f"{held:.6f}", f"{error:.3f}",
                             crossing if isinstance(crossing, str) else f"{crossing:.3f}"])

    # Report the worst of each case, and every clipped reading
    print("corner     bias  table     trim    codes  worst held error (mV)  worst crossing error (mV)  "
          "steps off their tap  clipped readings")
    for (corner, tag, name, state), (worst, crossing, missed, clipped) in summary(rows).items():
        offset, slope = codes[corner][tag] if state == "after" else UNTRIMMED
        crossing_text = f"{crossing:8.3f}" if crossing is not None else "    none"
        clipped_text = ", ".join(f"{step} {kind}" for step, kind in clipped) or "none"
        print(f"{corner:10s} {tag:5s} {name:9s} {state:7s} {offset:2d}/{slope:2d}  {worst:8.3f}               "
              f"{crossing_text}                   {', '.join(map(str, missed)) or 'none':19s}  {clipped_text}")

    plot(rows, arguments.plot)


def plot(rows, path):
    """Held error against step for each table, before and after trim, one line a corner and bias."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex=True)
    for column, name in enumerate(TABLES):
        for line, state in enumerate(("before", "after")):
            axis = axes[line][column]
            for corner in CORNERS:
                for tag in sorted({row[1] for row in rows}):
                    points = [(step, error) for c, b, n, s, step, _, _, _, error, _ in rows
                              if (c, b, n, s) == (corner, tag, name, state)]
                    axis.plot([p[0] for p in points], [p[1] for p in points], marker=".", label=f"{corner}, {tag}A")
            axis.axhline(5, color="grey", linewidth=0.5)
            axis.axhline(-5, color="grey", linewidth=0.5)
            axis.set_title(f"{name} table, {state} trim")
            axis.set_ylabel("held error (mV)")
    for axis in axes[1]:
        axis.set_xlabel("step")
    axes[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, trim.TrimError, measure.MeasureError, OSError) as error:
        print(f"transfer failed: {error}", file=sys.stderr)
        sys.exit(1)
