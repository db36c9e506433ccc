"""Sequencer flow bench"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import times

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "flow.sh"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "sequencer.sdc"
TIMING_SCRIPT = ROOT / "flow" / "corner_timing.tcl"
CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_BOUND_NS = 1000.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def parse_route_violations(text):
    """Violations left by the detailed router, from the metrics that the route step writes."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics have no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"cannot read {ROUTE_METRIC} = {value!r}")
    return value


def parse_worst_slacks(text):
    """Worst setup and hold slack in ns from one corner's timing log."""
    slacks = []
    for kind in ("setup", "hold"):
        lines = re.findall(rf"^{kind}_slack_ns = (.*?)\s*$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"expected one {kind}_slack_ns line, found {len(lines)}")
        if not re.fullmatch(NUMBER, lines[0]):
            raise FlowError(f"cannot read the {kind} slack {lines[0]!r}")
        value = float(lines[0])
        # OpenSTA gives 1e30 where nothing was timed
        if abs(value) > SLACK_BOUND_NS:
            raise FlowError(f"{kind} slack {value:g} ns means no path was timed")
        slacks.append(value)
    return tuple(slacks)


def worst_slack(text):
    """Worse of the setup and hold slack in one corner's report."""
    return min(parse_worst_slacks(text))


def run(command, log_path, env=None):
    """Run one step, keep its output, and stop the bench when it fails."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def flow_variable(work, name):
    """A variable of the flow as its own Makefile sets it for this design."""
    text = run(["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"print-{name}"], work / f"print_{name}.log")
    match = re.search(rf"^{name}: (\S.*)$", text, re.M)
    if not match:
        raise FlowError(f"the flow does not set {name}")
    return match.group(1).strip()


def main():
    started = time.monotonic()
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    folder = folder.resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")

    # Synthesis to routing
    log(f"flow: sequencer through the stock flow in {work}")
    run([str(FLOW_SCRIPT), str(work)], folder / "flow.log")
    results = Path(flow_variable(work, "RESULTS_DIR"))
    logs = Path(flow_variable(work, "LOG_DIR"))
    log(f"flow: routed in {time.monotonic() - started:.0f} s")

    # Router violations
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"{metrics} is missing")
    violations = parse_route_violations(metrics.read_text())
    log(f"flow: {violations} violations after detailed routing")

    # Each corner on its own
    slacks = {}
    for corner in CORNERS:
        liberty = flow_variable(work, f"{corner.upper()}_LIB_FILES")
        if len(liberty.split()) != 1:
            raise FlowError(f"the {corner} corner has more than one Liberty file: {liberty}")
        env = {**os.environ, "LIBERTY": liberty, "RESULTS_DIR": str(results), "SDC": str(SDC)}
        report = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)],
                     folder / f"timing_{corner}.log", env)
        setup, hold = parse_worst_slacks(report)
        slacks[corner] = min(setup, hold)
        log(f"flow: {corner} corner ({Path(liberty).name}) setup {setup:.4f} ns, hold {hold:.4f} ns")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"worst_slack_{corner}_ns = {slacks[corner]:.4f}")
    log(f"flow bench took {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        times.report_processor_time(print)
