"""Routed sequencer power"""

import os
import subprocess
import sys
from pathlib import Path

from . import flow, tables
from .current import ACTIVITY_BENCH, KIT, LIBERTY, parse_total_power
from .unit import TABLE

POWER_SCRIPT = flow.ROOT / "flow" / "routed_power.tcl"
SUPPLY = 1.8


def routed_power(folder, entries):
    """Power in W of the routed sequencer in folder (a flow.sh work folder) over one frame after the load."""
    folder = Path(folder).resolve()
    work = folder / "orfs"
    results = Path(flow.flow_variable(work, "RESULTS_DIR"))
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for needed in (netlist, spef, ACTIVITY_BENCH, POWER_SCRIPT, LIBERTY):
        if not needed.is_file():
            raise flow.FlowError(f"{needed} is missing; run make flow first")

    # Activity of one frame after the load
    power_folder = folder / "power"
    power_folder.mkdir(exist_ok=True)
    table = power_folder / "table.hex"
    table.write_text("".join(f"{entry:02x}\n" for entry in entries))
    program = power_folder / "activity.vvp"
    vcd = power_folder / "frame.vcd"
    verilog = KIT / "verilog"
    flow.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program), "-s",
              "sequencer_activity_tb", str(ACTIVITY_BENCH), str(netlist), str(verilog / "primitives.v"),
              str(verilog / "sky130_fd_sc_hd.v")], power_folder / "iverilog.log")
    flow.run(["vvp", "-n", str(program), f"+table={table}", f"+vcd={vcd}"], power_folder / "vvp.log")
    flow.log("routed power: activity of one frame recorded in Icarus")

    # Power with the extracted wires
    env = {**os.environ, "LIBERTY": str(LIBERTY), "NETLIST": str(netlist), "SPEF": str(spef), "VCD": str(vcd)}
    report = flow.run(["sta", "-no_init", "-exit", str(POWER_SCRIPT)], power_folder / "power.log", env)
    if "Annotated" not in report:
        raise flow.FlowError("sta annotated no activity from the frame")
    return parse_total_power(report)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else flow.ROOT / "build" / "flow")
    power = routed_power(folder, tables.read_table(TABLE))
    flow.log(f"routed power: {power * 1e6:.1f} uW at {SUPPLY:g} V, typical Liberty")
    print(f"routed_logic_current_ua = {power / SUPPLY * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (flow.FlowError, RuntimeError) as error:
        print(f"routed power failed: {error}", file=sys.stderr)
        sys.exit(1)
