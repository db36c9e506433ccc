"""Deck helpers of the whole-unit benches"""

import os
import re
from pathlib import Path

import numpy as np

from . import frame, tables
from .session import SimulationError

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "rtl" / "sequencer_cosim.vvp"
UNIT_NETLIST = ROOT / "spice" / "spiketime.spice"
REDUCED_NETLIST = ROOT / "benches" / "unit_reduced.spice"
TOPS = {"spiketime": UNIT_NETLIST, "spiketime_trim": REDUCED_NETLIST, "spiketime_idle": REDUCED_NETLIST}
TABLE = ROOT / "tests" / "cases" / "logistic.txt"
STRESS_TABLE = ROOT / "tests" / "cases" / "fullscale.txt"
KIT_CELLS = ["sky130_fd_sc_hd__buf_2"]
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd"

# Largest time step; the switch edge itself is resolved by the truncation error control
STEP = "0.5n"
GUARD_STEP = 10e-12

# Start-up and reset
SUPPLY_RISE = 200e-9

# A settled start takes the operating point with a resistor from the summing
# node of the ramp's reference to 2 vref_bottom - vref_top in place of the
# switched-capacitor unit (five MIM units of 3.8 um), 1/(C f), which the
# unit's average current meets within 0.6 %. The resistor is cut off at 10 ps,
# and the loop takes up the rest.
SETTLED_START = [
    "* settled start of the ramp's reference loop",
    ".param standin_res = {1/(40e6*5*sw_cap_mim_ca*(3.8 + 1e6*sw_cap_mim_dw)**2)}",
    "Vstandin_level standin_level 0 {2*vref_bottom - vref_top}",
    "Vstandin_on standin_on 0 pwl(0 1 10p 0)",
    "Bstandin xunit.xramp.sum standin_level i = v(xunit.xramp.sum, standin_level)*v(standin_on)/{standin_res}",
    "",
]
RESET_RELEASE = 1.0e-6 + 2e-9
FIRST_T0_EDGE = 13
LOAD_FIRST_EDGE = 2


def kit_root(environ=os.environ):
    """Standard-cell library folder of the kit under PDK_ROOT."""
    if not environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    folder = Path(environ["PDK_ROOT"]) / KIT_LIBRARY
    if not folder.is_dir():
        raise BenchError(f"{folder} is missing; PDK_ROOT must name the folder that holds sky130A")
    return folder


class BenchError(RuntimeError):
    pass



def edge_time(edge):
    """Rising clock edge number edge after the reset release (edge 1 is the first)."""
    first = np.ceil((RESET_RELEASE - 12.55e-9) / frame.CLOCK_PERIOD)
    return 12.55e-9 + (first + edge - 1) * frame.CLOCK_PERIOD



class Conditions:
    """Corner, trim conditions and files, from the signoff environment."""

    def __init__(self, environ=os.environ):
        def number(key):
            try:
                return float(environ[key])
            except KeyError as error:
                raise BenchError(f"{key} is not set") from error
            except ValueError as error:
                raise BenchError(f"{key} is not a number: {environ[key]!r}") from error

        def path(key):
            if key not in environ:
                raise BenchError(f"{key} is not set")
            value = Path(environ[key])
            if not value.exists():
                raise BenchError(f"{key} names {value}, which does not exist")
            return value

        self.header = path("SIGNOFF_HEADER")
        self.netlist = path("SIGNOFF_NETLIST")
        self.folder = path("SIGNOFF_DIR")
        self.corner = environ.get("SIGNOFF_CORNER", "unknown")
        self.vdd = number("SIGNOFF_VDD")
        self.temp = number("SIGNOFF_TEMP")
        self.trim_vdd = number("SIGNOFF_TRIM_VDD")
        self.trim_temp = number("SIGNOFF_TRIM_TEMP")
        self.vref_trim = number("SIGNOFF_VREF_TRIM")
        self.vref_bottom = number("SIGNOFF_VREF_BOTTOM")
        self.vref_top = number("SIGNOFF_VREF_TOP")



def kit_cells(folder, netlist=None, cells=KIT_CELLS, name="kit_cells.spice"):
    """Copy the kit cells that a deck uses, and the cell netlist lacks, into the run folder."""
    library = kit_root() / "spice" / "sky130_fd_sc_hd.spice"
    if not library.exists():
        raise BenchError(f"kit cell library {library} is missing")
    text = library.read_text()
    defined = netlist.read_text().lower() if netlist else ""
    pieces = []
    for cell in cells:
        if f".subckt {cell} " in defined:
            continue
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise BenchError(f"{cell} is not in {library}")
        pieces.append(match.group(0))
    target = folder / name
    target.write_text("* kit cells used by the unit netlist\n" + "\n".join(pieces) + "\n")
    return target



def log(text):
    print(text, flush=True)



def prepare():
    """Conditions and kit cells of a whole-unit bench, after checking the built sequencer."""
    conditions = Conditions()
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing; run make rtl first")
    return conditions, kit_cells(conditions.folder, conditions.netlist)



def bits(code, width):
    """Binary digits of code, MSB first."""
    if not 0 <= code < (1 << width):
        raise BenchError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width - 1, -1, -1)]



def load_sources(entries, start, supply):
    """PWL sources of load_en and load_data for a serial load from rising edge start."""
    load_bits = tables.table_bits(entries)
    edges = list(range(start, start + len(load_bits) + 1))
    return (logic_wave([1] * len(load_bits) + [0], edges, supply),
            logic_wave(load_bits + [0], edges, supply))



def check_run(name, code, log_path):
    """Fail when an ngspice batch run exited badly or logged an error."""
    text = Path(log_path).read_text()
    if code != 0 or re.search(r"^\s*Error", text, re.M):
        raise SimulationError(f"{name} run failed, see {log_path}")



def pwl(points):
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"



def logic_wave(levels, edges, supply, start=0.0):
    """PWL of a logic input that takes levels[i] from the falling clock edge before edges[i]."""
    points = [(start, 0.0)]
    previous = 0
    for level, edge in zip(levels, edges):
        if level == previous:
            continue
        change = edge_time(edge) - frame.CLOCK_PERIOD / 2
        points.append((change, previous * supply))
        points.append((change + 100e-12, level * supply))
        previous = level
    return pwl(points)



def guard_source(windows, step=GUARD_STEP):
    """Zero-valued PWL whose breakpoints hold the time step to step inside each (start, stop) window."""
    points = [(0.0, 0.0)]
    for start, stop in sorted(windows):
        if not 0 < start < stop:
            raise BenchError(f"guard window {start:.4g}..{stop:.4g} s is not a forward interval after 0")
        if start <= points[-1][0]:
            raise BenchError("guard windows overlap")
        count = int(round((stop - start) / step))
        points += [(start + index * step, 0.0) for index in range(count + 1)]
    return pwl(points)



def deck_text(conditions, kit, supply, offset_code, slope_code, vin_source, load_source, data_source,
              stop, saves, reset_source=None, guard=None, top="spiketime", held_capacitance=None, settled=False):
    """One unit deck; the sources of vin, load_en, load_data and rst_n are given whole.

    top is the unit (spiketime) or a reduced form, for the trim (spiketime_trim) or the idle current
    (spiketime_idle).
    held_capacitance adds a held input capacitor, left disconnected until the bench connects it.
    settled starts from the operating point at full supply with the ramp's reference loop settled.
    """
    if top not in TOPS:
        raise BenchError(f"unknown top cell {top!r}")
    if reset_source is None:
        reset_source = f"pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 100e-12:.6e} {supply:g})"
    offset_bits = bits(offset_code, 4)
    slope_bits = bits(slope_code, 6)
    supply_source = f"dc {supply:g}" if settled else f"pwl(0 0 {SUPPLY_RISE:g} {supply:g})"
    lines = [
        "* spiketime unit run",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        f".include {kit}",
        f".include {TOPS[top]}",
        f".model sequencer_model d_cosim simulation=\"ivlng\" sim_args=[\"{COSIM}\"]",
        "",
        "* supplies",
        f"Vdda vdda 0 {supply_source}",
        f"Vddd vddd 0 {supply_source}",
        "Vssa vssa 0 0",
        "Vssd vssd 0 0",
        "",
        "* references through 5 ohm with 100 pF",
    ]
    for name, value in (("trim", conditions.vref_trim), ("bottom", conditions.vref_bottom),
                        ("top", conditions.vref_top)):
        lines += [
            f"Vref_{name} ref_{name}_source 0 {value:g}",
            f"Rref_{name} ref_{name}_source vref_{name} 5",
            f"Cref_{name} vref_{name} 0 100p",
        ]
    lines += [
        "",
        "* clock and control through kit buffers",
        f"Vclk clk_source 0 pulse(0 {supply:g} 12.5n 100p 100p 12.4n 25n)",
        f"Vrst rst_source 0 {reset_source}",
        f"Vload load_source 0 {load_source}",
        f"Vdata data_source 0 {data_source}",
        "Xclk clk_source vssd vssd vddd vddd clk sky130_fd_sc_hd__buf_2",
        "Xrst rst_source vssd vssd vddd vddd rst_n sky130_fd_sc_hd__buf_2",
        "Xload load_source vssd vssd vddd vddd load_en sky130_fd_sc_hd__buf_2",
        "Xdata data_source vssd vssd vddd vddd load_data sky130_fd_sc_hd__buf_2",
        "",
        "* static trim pins",
    ]
    for index, bit in zip(range(5, -1, -1), slope_bits):
        lines.append(f"Vtrim_slope{index} trim_slope{index} 0 {bit * supply:g}")
    for index, bit in zip(range(3, -1, -1), offset_bits):
        lines.append(f"Vtrim_offset{index} trim_offset{index} 0 {bit * supply:g}")
    lines += [
        "",
        "* time-step guard around the openings",
        f"Vguard guard 0 {guard or 'dc 0'}",
        "",
        "* input through 5 kohm",
        f"Vin vin_source 0 {vin_source}",
        "Rin vin_source vin 5k",
    ]
    if held_capacitance:
        lines += [
            "Cheld vin held_plate {:g}".format(held_capacitance),
            "Rheld held_plate 0 1e12",
        ]
    lines += [
        "",
        "* unit and its load",
        "Xunit vdda vssa vddd vssd clk rst_n load_en load_data vin vref_trim vref_bottom vref_top",
        "+ trim_slope5 trim_slope4 trim_slope3 trim_slope2 trim_slope1 trim_slope0",
        f"+ trim_offset3 trim_offset2 trim_offset1 trim_offset0 vout out_valid {top} vlogic={supply:g}",
        "Cout vout 0 2p",
        "",
    ]
    if settled:
        lines += SETTLED_START
    lines += [
        ".option klu",
        ".save " + " ".join(saves),
        f".tran {STEP} {stop:.6e}",
        ".end",
    ]
    return "\n".join(lines) + "\n"



def next_falling(when):
    """Middle of the first falling clock edge after when."""
    first = 25.05e-9
    return first + np.ceil((when - first) / frame.CLOCK_PERIOD + 1e-9) * frame.CLOCK_PERIOD



def frame_count(edge):
    """Frame count after rising edge number edge; the reset leaves 67, so edge 1 gives 68."""
    return (frame.ARM_FALL - 1 + edge) % frame.FRAME_CLOCKS



def schedule(segments):
    """Load start edges and conversion t0 edges for a list of point counts, one table each."""
    plan = []
    start = LOAD_FIRST_EDGE
    for count in segments:
        edge = start + frame.ENTRIES * 5 + 1
        while frame_count(edge) != frame.TRACK_RISE:
            edge += 1
        first = edge + frame.FRAME_CLOCKS - frame.TRACK_RISE
        t0_edges = [first + frame.FRAME_CLOCKS * index for index in range(count)]
        plan.append((start, t0_edges))
        start = t0_edges[-1] + frame.TRACK_RISE
    return plan
