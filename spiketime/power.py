"""Logic power from OpenSTA with Icarus activity"""

import os
import re
import subprocess
from pathlib import Path

from .deck import ROOT, BenchError, kit_root

ACTIVITY_BENCH = ROOT / "tb" / "sequencer_activity_tb.sv"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def parse_total_power(text):
    """Total power in W from OpenSTA's report_power."""
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not match:
        raise BenchError("report_power has no Total line")
    try:
        return float(match.group(4))
    except ValueError as error:
        raise BenchError(f"cannot read the total power {match.group(4)!r}") from error


def frame_power(folder, netlist, script, entries, env=None):
    """Power in W of a sequencer netlist over one frame after the load, from OpenSTA with Icarus activity.

    The script reads LIBERTY, NETLIST and VCD, and any further names in env, from the environment.
    """
    kit = kit_root()
    liberty = kit / "lib" / LIBERTY
    for needed in (netlist, ACTIVITY_BENCH, script, liberty):
        if not Path(needed).is_file():
            raise BenchError(f"{needed} is missing; run make first")
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "table.hex"
    table.write_text("".join(f"{entry:02x}\n" for entry in entries))
    program = folder / "activity.vvp"
    vcd = folder / "frame.vcd"
    verilog = kit / "verilog"
    steps = [
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program), "-s",
         "sequencer_activity_tb", str(ACTIVITY_BENCH), str(netlist), str(verilog / "primitives.v"),
         str(verilog / "sky130_fd_sc_hd.v")],
        ["vvp", "-n", str(program), f"+table={table}", f"+vcd={vcd}"],
    ]
    for step in steps:
        result = subprocess.run(step, cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"{step[0]} failed: {result.stderr.strip() or result.stdout.strip()}")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "LIBERTY": str(liberty), "NETLIST": str(netlist), "VCD": str(vcd),
                                 **(env or {})})
    (folder / "power.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"sta failed: {result.stderr.strip()}")
    if "Annotated" not in result.stdout:
        raise BenchError("sta annotated no activity from the frame")
    return parse_total_power(result.stdout)
