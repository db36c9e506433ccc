"""Routed sequencer power"""

import sys
from pathlib import Path

from . import flow, tables
from .deck import TABLE
from .power import frame_power

POWER_SCRIPT = flow.ROOT / "flow" / "routed_power.tcl"
SUPPLY = 1.8


def routed_power(folder, entries):
    """Power in W of the routed sequencer in folder (a flow.sh work folder) over one frame after the load."""
    folder = Path(folder).resolve()
    work = folder / "orfs"
    results = Path(flow.flow_variable(work, "RESULTS_DIR"))
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for needed in (netlist, spef):
        if not needed.is_file():
            raise flow.FlowError(f"{needed} is missing; run make flow first")

    # Activity of one frame after the load, and the power with the extracted wires
    power = frame_power(folder / "power", netlist, POWER_SCRIPT, entries, {"SPEF": str(spef)})
    flow.log("routed power: activity of one frame recorded in Icarus")
    return power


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
