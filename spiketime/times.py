"""Bench run times from the sign-off run folders"""

import sys
from collections import defaultdict
from pathlib import Path


class TimesError(RuntimeError):
    pass


def run_seconds(folder):
    """Seconds from the first file written in a run folder to the last."""
    stamps = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds fewer than two files")
    return max(stamps) - min(stamps)


def bench_times(root):
    """Longest run of each bench and corner, from folders root/.../BENCH/CORNER[_sample_N]/run.log or command.log."""
    root = Path(root)
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    times = defaultdict(float)
    for log in list(root.rglob("run.log")) + list(root.rglob("command.log")):
        folder = log.parent
        bench = folder.parent.name
        corner = folder.name.split("_sample_")[0]
        times[(bench, corner)] = max(times[(bench, corner)], run_seconds(folder))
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
    print("bench time (longest run, from the run folders' file times)")
    for (bench, corner), seconds in sorted(times.items()):
        print(f"  {bench:14s} {corner:10s} {seconds:8.0f} s")


if __name__ == "__main__":
    main(sys.argv)
