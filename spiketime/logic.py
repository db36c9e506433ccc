"""Icarus benches of the sequencer"""

import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import times

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tb"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "spiketime_model.sv"

# Each bench takes a few seconds; the limit only catches a hung simulation
TIMEOUT = 120


class LogicError(RuntimeError):
    pass


def listed_failures(text):
    return sum(1 for line in text.splitlines() if line.startswith("FAIL at "))


def listed_unknowns(text):
    lines = [line for line in text.splitlines() if line.startswith("UNKNOWN after reset ")]
    return sum(len(line.rsplit(":", 1)[1].split()) for line in lines)


@dataclass(frozen=True)
class Bench:
    top: str
    source: Path
    figures: tuple
    listed_figure: str
    listed: object


BENCHES = {
    "logic_bench": Bench("logic_bench_tb", ROOT / "tb" / "logic_bench_tb.sv", ("checks", "failures"),
                         "failures", listed_failures),
    "logic_reset": Bench("logic_reset_tb", ROOT / "tb" / "logic_reset_tb.sv", ("unknown_outputs",),
                         "unknown_outputs", listed_unknowns),
}


def log(text):
    print(text, flush=True)


def parse_summary(text, names):
    """Figures of the 'name = integer' summary lines, each name printed exactly once."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        for name in names:
            if not re.match(rf"{name}\s*=", line):
                continue
            match = re.fullmatch(rf"{name} = (\d+)", line)
            if not match:
                raise LogicError(f"cannot read the summary line {line!r}")
            if name in figures:
                raise LogicError(f"{name} is printed more than once")
            figures[name] = int(match.group(1))
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    return figures


def judge(bench, text):
    """Figures of a finished run, after checking them against the lines that list each miss."""
    for line in text.splitlines():
        if re.match(r"(ERROR|FATAL)\b", line.strip()):
            raise LogicError(f"the simulation reported {line.strip()!r}")
    figures = parse_summary(text, bench.figures)
    listed = bench.listed(text)
    if listed != figures[bench.listed_figure]:
        raise LogicError(f"{bench.listed_figure} is {figures[bench.listed_figure]} but {listed} are listed")
    return figures


def run(bench, sources, folder, timeout=TIMEOUT):
    """Compile and run one bench in folder; the text that vvp printed."""
    for source in sources:
        if not Path(source).exists():
            raise LogicError(f"{source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{bench.top}.vvp"
    steps = [
        ["iverilog", "-g2012", "-o", str(program), "-s", bench.top, *map(str, sources)],
        ["vvp", "-n", str(program)],
    ]
    output = ""
    for step in steps:
        try:
            result = subprocess.run(step, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError as error:
            raise LogicError(f"{step[0]} is not installed") from error
        except subprocess.TimeoutExpired as error:
            raise LogicError(f"{step[0]} ran past {timeout} s") from error
        output = result.stdout + result.stderr
        (folder / f"{step[0]}.log").write_text(output)
        if result.returncode != 0:
            raise LogicError(f"{step[0]} failed (exit {result.returncode}): {output.strip()[-2000:]}")
    return output


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m spiketime.logic {'|'.join(BENCHES)}")
    name = argv[1]
    bench = BENCHES[name]
    started = time.monotonic()

    # Compile and run
    log(f"{name}: compiling {bench.source.relative_to(ROOT)} with the sequencer and the model")
    try:
        output = run(bench, [SEQUENCER, MODEL, bench.source], BUILD / name)
        figures = judge(bench, output)
    except LogicError as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)

    # Show the run, then its figures
    for line in output.splitlines():
        if not any(re.match(rf"{figure}\s*=", line.strip()) for figure in bench.figures):
            log(f"  {line}")
    log(f"{name} took {time.monotonic() - started:.1f} s")
    for figure in bench.figures:
        print(f"{figure} = {figures[figure]}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv)
    finally:
        times.report_processor_time(print)
