"""Supply current bench"""

import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import frame, rawfile, tables, times
from .deck import (ROOT, TABLE, BenchError, check_run, deck_text, edge_time, load_sources, log, prepare,
                   schedule)
from .power import frame_power
from .session import SimulationError

NETLIST = ROOT / "build" / "logic" / "sequencer_netlist.v"
POWER_SCRIPT = ROOT / "flow" / "logic_power.tcl"
_integrate = getattr(np, "trapezoid", None) or np.trapz
SOURCES = ["Vdda", "Vddd", "Vref_trim", "Vref_bottom", "Vref_top"]
FRAME_SECONDS = frame.FRAME_CLOCKS * frame.CLOCK_PERIOD

# Idle windows of six clocks each, the unit held in reset from a settled start; the
# two means must agree, or the reference loop had not settled (it rings down from the
# settled start within about 1 us)
IDLE_WINDOWS = ((1.05e-6, 1.2e-6), (1.2e-6, 1.35e-6))
IDLE_SETTLED_UA = 1.0


def mean_sourced(time_axis, current, start, stop):
    """Mean current that a source delivers over [start, stop], in A (ngspice counts it negative)."""
    time_axis = np.asarray(time_axis, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_axis.shape != current.shape or time_axis.size < 2:
        raise BenchError("time and current must be equal arrays of two points or more")
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise BenchError(f"window {start:.4g}..{stop:.4g} s is outside the record")
    grid = np.linspace(start, stop, 20001)
    return -float(_integrate(np.interp(grid, time_axis, current), grid) / (stop - start))


def logic_power(folder, entries, log):
    """Power of the synthesised sequencer over one frame after the load, from Icarus activity."""
    power = frame_power(folder / "synthesised", NETLIST, POWER_SCRIPT, entries)
    log("  synthesised sequencer: activity of one frame recorded in Icarus")
    return power


def routed_logic_power(folder, entries, log):
    """Power of the routed sequencer: the stock flow in folder, then OpenSTA with Icarus activity."""
    from . import flow, routed_power

    folder.mkdir(parents=True, exist_ok=True)
    try:
        flow.run([str(flow.FLOW_SCRIPT), str(folder / "orfs")], folder / "flow.log")
        power = routed_power.routed_power(folder, entries)
    except flow.FlowError as error:
        raise BenchError(f"routed logic power: {error}") from error
    log(f"  routed sequencer from the stock flow in {folder}")
    return power


def analog_current(data, start, stop, log):
    """Mean current that the supplies and the sourcing reference pins deliver over [start, stop], in A."""
    total = 0.0
    for name in SOURCES:
        key = f"i({name.lower()})"
        if key not in data:
            raise BenchError(f"{key} is not in the raw file")
        value = mean_sourced(data["time"], data[key], start, stop)
        log(f"  {name:12s} {value * 1e6:8.2f} uA")
        if not (name.startswith("Vref") and value < 0):
            total += value
    return total


def idle_main():
    """Analog supply current of the unit held in reset, for the spread over mismatch."""
    started = time.monotonic()
    conditions, kit = prepare()
    supply = conditions.vdd
    stop = IDLE_WINDOWS[-1][1]
    deck = conditions.folder / "idle.sp"
    raw = conditions.folder / "idle.raw"
    deck.write_text(deck_text(conditions, kit, supply, 8, 32, f"dc {frame.step_centre(16):g}", "dc 0", "dc 0",
                              stop + 5e-9, [f"i({name})" for name in SOURCES], reset_source="dc 0", settled=True,
                              top="spiketime_idle"))
    log(f"idle run at {conditions.corner}: unit in reset from a settled start, to {stop * 1e6:.2f} us")
    result = subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=conditions.folder,
                            capture_output=True, text=True)
    (conditions.folder / "idle.log").write_text(result.stdout + result.stderr)
    check_run("idle", result.returncode, conditions.folder / "idle.log")
    data = rawfile.read_raw(raw)

    means = []
    for start, end in IDLE_WINDOWS:
        log(f"idle mean from {start * 1e6:.2f} to {end * 1e6:.2f} us")
        means.append(analog_current(data, start, end, log))
    if abs(means[1] - means[0]) > IDLE_SETTLED_UA * 1e-6:
        raise BenchError(f"the idle current moved by {abs(means[1] - means[0]) * 1e6:.2f} uA between its windows; "
                         "the reference loop had not settled")
    print(f"idle_analog_current_ua = {means[-1] * 1e6:.2f}")
    log(f"idle current bench took {time.monotonic() - started:.0f} s")


def main():
    started = time.monotonic()
    conditions, kit = prepare()
    entries = tables.read_table(TABLE)
    supply = conditions.vdd

    # Load the table, then hold a mid-range input for one frame
    (load_start, (t0_edge,)), = schedule([1])
    t0 = edge_time(t0_edge)
    start = t0 - (frame.FRAME_CLOCKS - frame.TRACK_RISE) * frame.CLOCK_PERIOD
    stop = start + frame.FRAME_CLOCKS * frame.CLOCK_PERIOD
    deck = conditions.folder / "current.sp"
    raw = conditions.folder / "current.raw"
    deck.write_text(deck_text(conditions, kit, supply, 8, 32, f"dc {frame.step_centre(16):g}",
                              *load_sources(entries, load_start, supply), stop + 5e-9,
                              [f"i({name})" for name in SOURCES]))
    log(f"current run at {conditions.corner}: frame mean from {start * 1e6:.3f} to {stop * 1e6:.3f} us")

    # The sequencer goes through the flow beside the analog run
    with ThreadPoolExecutor(max_workers=1) as pool:
        routed = pool.submit(routed_logic_power, conditions.folder / "flow", entries, log)
        result = subprocess.run(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=conditions.folder,
                                capture_output=True, text=True)
        routed_power = routed.result()
    (conditions.folder / "current.log").write_text(result.stdout + result.stderr)
    check_run("current", result.returncode, conditions.folder / "current.log")
    data = rawfile.read_raw(raw)

    # Reference pins print the current that each sources, negative where it sinks
    total = analog_current(data, start, stop, log)
    for name in SOURCES[2:]:
        value = mean_sourced(data["time"], data[f"i({name.lower()})"], start, stop)
        print(f"{name.lower()}_current_ua = {value * 1e6:.2f}")
    # The routed sequencer, with its clock tree, hold buffers and extracted
    # wires, is the better estimate; the synthesised one is printed beside it
    synthesised = logic_power(conditions.folder, entries, log) / supply
    logic = routed_power / supply
    log(f"  logic estimate {logic * 1e6:8.2f} uA ({routed_power * 1e6:.1f} uW at {supply:g} V, OpenSTA report_power "
        f"on the routed sequencer); {synthesised * 1e6:.2f} uA on the synthesised one")
    print(f"analog_current_ua = {total * 1e6:.2f}")
    print(f"synthesised_logic_current_ua = {synthesised * 1e6:.2f}")
    print(f"logic_current_ua = {logic * 1e6:.2f}")
    print(f"supply_current_ua = {(total + logic) * 1e6:.2f}")
    print(f"energy_per_conversion_nj = {(total + logic) * supply * FRAME_SECONDS * 1e9:.3f}")
    log(f"current bench took {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["idle"]:
            idle_main()
        elif sys.argv[1:]:
            raise BenchError(f"unknown arguments {sys.argv[1:]}; the idle run is 'idle'")
        else:
            main()
    except (BenchError, SimulationError, rawfile.RawFileError) as error:
        print(f"current bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        times.report_processor_time(print)
