"""Bench run times from the sign-off run folders"""

import re
import resource
import sys
from collections import defaultdict
from pathlib import Path

# Line that a command bench writes last, with its own and its children's processor time
PROCESSOR_LINE = "processor time: {seconds:.1f} s"
PROCESSOR_PATTERN = re.compile(r"^processor time: (\S+) s$", re.M)


class TimesError(RuntimeError):
    pass


def processor_seconds():
    """Processor time of this process and its waited-for children, in s."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_processor_time(log):
    log(PROCESSOR_LINE.format(seconds=processor_seconds()))


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    stamps = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds fewer than two files")
    return max(stamps) - min(stamps)


def command_processor_seconds(log):
    """Processor time that a command bench wrote into its log, or None for a deck run."""
    if log.name != "command.log":
        return None
    found = PROCESSOR_PATTERN.findall(log.read_text(errors="replace"))
    if not found:
        raise TimesError(f"{log} has no processor time line; the command did not finish")
    try:
        return float(found[-1])
    except ValueError as error:
        raise TimesError(f"cannot read the processor time in {log}") from error


def bench_times(root):
    """Runs, processor seconds and longest wall time of each bench and corner under root.

    Run folders are root/.../BENCH/CORNER[_sample_N] with run.log (a deck, one
    ngspice process on one thread, whose wall time is its processor time while
    every run has a core) or command.log (a command bench, which writes its own
    processor time).
    """
    root = Path(root)
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    times = defaultdict(lambda: {"runs": 0, "processor": 0.0, "wall": 0.0})
    for log in list(root.rglob("run.log")) + list(root.rglob("command.log")):
        folder = log.parent
        entry = times[(folder.parent.name, folder.name.split("_sample_")[0])]
        wall = run_seconds(folder)
        processor = command_processor_seconds(log)
        entry["runs"] += 1
        entry["processor"] += wall if processor is None else processor
        entry["wall"] = max(entry["wall"], wall)
    if not times:
        raise TimesError(f"no bench runs under {root}")
    return dict(times)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m spiketime.times RUN_FOLDER")
    try:
        times = bench_times(argv[1])
    except TimesError as error:
        sys.exit(f"bench times: {error}")
    print("bench time from the run folders: runs, processor time of all runs, longest run's wall time")
    total = 0.0
    for (bench, corner), entry in sorted(times.items()):
        total += entry["processor"]
        print(f"  {bench:16s} {corner:10s} {entry['runs']:4d} {entry['processor']:9.0f} s {entry['wall']:8.0f} s")
    print(f"  total processor time {total:.0f} s ({total / 60:.1f} min)")


if __name__ == "__main__":
    main(sys.argv)
