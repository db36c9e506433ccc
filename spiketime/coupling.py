"""Extracted coupling onto the hold node"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import deck, times

# The top plate holds the charge from the S2 opening, and vn joins it through Sb in hold
HOLD = ("vplate", "vn")
TOP_PLATE = "vplate"
BOTTOM_PLATE = "vtop"
MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")

# Nets that swing by tap - vcm after the sampling instant
ANALOG_LINES = ("vout", "vtable")

# Nets that must be in the extracted sampler, so that a renamed net cannot pass as zero coupling
REQUIRED = ("vplate", "vn", "vtop", "vout", "vtable", "gate_s1n", "gate_s1p", "gate_s3n", "gate_s3p",
            "set", "latch_q", "latch_qb", "enable_b")

# Nets whose coupling to the hold node stays in the reference sampler: the supplies do not move, and vtop
# is C_h's own bottom plate, which keeps the tap through the flip
STILL = ("vssa", "vdda", "vtop")

# Buffer bias bounds, held by the ramp's bias output rows, in A
BIAS_LOW = 8e-6
BIAS_HIGH = 11.5e-6
BOUNDS = ("low_bias", "high_bias")

# Held value read 90 ns after the opening; the table steps to the other end 30 ns after trip_n
FIGURES = tuple(f"coupling_{tap}_{bound}_mv" for tap in ("low", "high") for bound in BOUNDS)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class CouplingError(RuntimeError):
    pass


def number(text):
    """A SPICE number, with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-zA-Z]*", text.lower())
    if not match:
        raise CouplingError(f"cannot read the number {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIXES.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def joined_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def read_netlist(text, cell):
    """Capacitors between nets, MIM devices and the nets of one subcircuit."""
    capacitors, mims, nets, inside, found = {}, [], set(), False, False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            found = found or inside
            if inside:
                nets.update(words[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue

        # capacitors between two nets
        if keyword.startswith("c"):
            if len(words) < 4:
                raise CouplingError(f"capacitor line too short: {line.strip()!r}")
            first, second = words[1:3]
            pair = frozenset((first, second))
            capacitors[pair] = capacitors.get(pair, 0.0) + number(words[3])
            nets.update((first, second))
            continue

        # other elements, MIM devices kept with their sizes
        nodes = [word for word in words[1:] if "=" not in word]
        if keyword.startswith("x") and nodes and nodes[-1] in MIM_MODELS:
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 3 or "w" not in sizes or "l" not in sizes:
                raise CouplingError(f"MIM line without two nodes, w and l: {line.strip()!r}")
            mims.append((nodes[0], nodes[1], nodes[2], number(sizes["w"]), number(sizes["l"]),
                         number(sizes.get("m", "1"))))
            nets.update(nodes[:2])
        else:
            nets.update(nodes[:-1])
    if not found:
        raise CouplingError(f"the netlist holds no subcircuit {cell}")
    return capacitors, mims, nets


def check_nets(nets, source):
    missing = [net for net in REQUIRED if net not in nets]
    if missing:
        raise CouplingError(f"{source} lacks the nets {', '.join(missing)}")


def check_extracted(couplings):
    """Fail on a netlist with no wiring on the hold node, such as the schematic."""
    if not set(couplings) - set(STILL):
        raise CouplingError("the hold node couples to no signal net; the netlist is not an extracted layout")


def couplings_of(capacitors, nets):
    """Capacitance in F from a node made of the given nets to each net outside it."""
    nets = {nets} if isinstance(nets, str) else set(nets)
    result = {}
    for pair, value in capacitors.items():
        inside = pair & nets
        if len(pair) == 2 and len(inside) == 1:
            (other,) = pair - nets
            result[other] = result.get(other, 0.0) + value
    return result


def hold_mims(mims, top, bottom):
    """(model, w, l, m) of every MIM with its top plate on top and its bottom plate on bottom."""
    found = [(model, w, l, m) for first, second, model, w, l, m in mims if (first, second) == (top, bottom)]
    if not found:
        raise CouplingError(f"no MIM from {top} (top plate) to {bottom} (bottom plate)")
    return found


def coupling_estimate(couplings, hold, swing, supply):
    """Held error in V from the capacitances alone: analog lines move by swing and every other line by the supply."""
    if hold <= 0:
        raise CouplingError(f"hold capacitance {hold} F is not positive")
    charge = 0.0
    for net, value in couplings.items():
        if net in STILL:
            continue
        charge += value * (swing if net in ANALOG_LINES else supply)
    return charge / hold


def reference_netlist(text, cell, name):
    """The cell renamed, with every capacitor from the hold node to a moving net moved onto vssa.

    Returns the new subcircuit's text and the capacitance moved to each net, in F.
    """
    lines, moved, inside, found = [], {}, False, False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
            lines.append(" ".join([".subckt", name] + words[2:]))
            continue
        if not inside:
            continue
        if keyword == ".ends":
            lines.append(f".ends {name}")
            break
        if keyword.startswith("c"):
            if len(words) < 4:
                raise CouplingError(f"capacitor line too short: {line.strip()!r}")
            pair = set(words[1:3])
            hold_side = pair & set(HOLD)
            if len(hold_side) == 1 and not pair & set(STILL):
                (other,) = pair - hold_side
                moved[other] = moved.get(other, 0.0) + number(words[3])
                line = " ".join([words[0], hold_side.pop(), "vssa"] + words[3:])
        lines.append(line)
    if not found:
        raise CouplingError(f"the netlist holds no subcircuit {cell}")
    if lines[-1] != f".ends {name}":
        raise CouplingError(f"the subcircuit {cell} has no .ends")
    if not moved:
        raise CouplingError("no capacitor joins the hold node to a moving net; the netlist is not an extracted layout")
    return "\n".join(lines) + "\n", moved


def coupling_deck(header, netlist, kit, reference):
    """ngspice deck: the extracted sampler beside its reference, held at 0.8 and 1.2 V, at both bias bounds."""
    cases = []
    for tap, held, after in (("low", "vref_bottom", "vref_top"), ("high", "vref_top", "vref_bottom")):
        for version in ("extracted", "reference"):
            cases.append(f"X{tap}_{version} vdda vssa vddd vssd vcm trip_n track arm {tap}_{version}_out "
                         f"case_{version} held={{{held}}} after={{{after}}} "
                         f"ibias={{bias_select ? ibias_high : ibias_low}}")
    body = []
    for version, cell in (("extracted", "sampler"), ("reference", "sampler_reference")):
        body += [
            f".subckt case_{version} vdda vssa vddd vssd vcm trip_n track arm vout held=0.8 after=1.2 ibias=10u",
            "Vtab tab_src 0 pwl(0 {held} 60n {held} 61n {after})",
            "Rtab tab_src vtable 1k",
            "Cw_vtable vtable vssa 10f",
            f"Xsampler vdda vssa vtable vn vout trip_n track arm hold {cell}",
            "Ibias vdda ibias {ibias}",
            "Xbuffer vdda vssa vcm vn vout ibias buffer",
            "Cload vout vssa 2p",
            f".ends case_{version}",
            "",
        ]
    reads = []
    for tap in ("low", "high"):
        for version in ("extracted", "reference"):
            case = f"{tap}_{version}"
            reads += [
                f"  let t_open = 0",
                f"  let held_{case} = 0",
                f"  meas tran t_open when v(x{case}.xsampler.gate_s2)=$&vh fall=1",
                f"  if t_open < 30n or t_open > 35n",
                f"    echo \"{case}: sampler did not open within 5 ns of trip_n at the $bound bias bound\"",
                f"    quit 1",
                f"  end",
                f"  let t_held = t_open + 90n",
                f"  meas tran held_{case} find v({case}_out) at=$&t_held",
                f"  if held_{case} = 0",
                f"    echo \"{case}: the held output was not read at the $bound bias bound\"",
                f"    quit 1",
                f"  end",
            ]
    lines = [
        "* Hold node coupling, extracted sampler against its reference",
        f".include {header}",
        f".include {netlist}",
        f".include {kit}",
        f".include {reference}",
        "",
        "* buffer bias bounds, held by the ramp's bias output rows",
        f".param ibias_low = {BIAS_LOW:g}",
        f".param ibias_high = {BIAS_HIGH:g}",
        ".param bias_select = 0",
        "",
        "* supplies and common mode",
        "Vdda vdda 0 {vdd}",
        "Vssa vssa 0 0",
        "Vddd vddd 0 {vdd}",
        "Vssd vssd 0 0",
        "Vhalf half 0 {vdd/2}",
        "Vcm cm_src 0 {vref_bottom}",
        "Rcm cm_src vcm 5",
        "Ccm vcm vssa 100p",
        "",
        "* controls through kit buffers: clear, then trip_n falls 20 ns into track",
        "Varm arm_src 0 pwl(0 0 5n 0 5.1n {vdd})",
        "Vtrack track_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)",
        "Vtrip trip_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)",
        "Xbarm arm_src vssd vssd vddd vddd arm sky130_fd_sc_hd__buf_2",
        "Xbtrack track_src vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2",
        "Xbtrip trip_src vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2",
        "Cw_trip trip_n vssa 5f",
        "",
        "* tap through the ladder impedance, sampler and buffer into 2 pF; the table steps to the other end after",
        "* the opening",
        *body,
        *cases,
        "",
        "* Hold the time step to 20 ps across the opening, and tighten reltol, because the held values",
        "* differ by tenths of a millivolt.",
        "Vguard guard 0 pulse(0 0 29.91n 20p 20p 20p 60p 50)",
        "Rguard guard 0 1k",
        ".option reltol=1e-5",
        ".save v(half) " + " ".join(f"v(x{tap}_{version}.xsampler.gate_s2) v({tap}_{version}_out)"
                                     for tap in ("low", "high") for version in ("extracted", "reference")),
        ".tran 0.05n 130n 0 0.5n",
        "",
        ".control",
        "set num_threads=1",
        "set bounds = ( low_bias high_bias )",
        "let b = 0",
        "while b < 2",
        "  let b = b + 1",
        "  set bound = $bounds[$&b]",
        "  let select = b - 1",
        "  alterparam bias_select = $&select",
        "  reset",
        "  run",
        "  let vh = v(half)[0]",
        *reads,
        "  let coupling_low = 1000*(held_low_extracted - held_low_reference)",
        "  let coupling_high = 1000*(held_high_extracted - held_high_reference)",
        "  echo \"coupling_low_{$bound}_mv = $&coupling_low\"",
        "  echo \"coupling_high_{$bound}_mv = $&coupling_high\"",
        "  setplot const",
        "  destroy all",
        "end",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    """The last value printed under each name; a missing or garbled figure fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise CouplingError(f"{match.group(1)} is not a number: {match.group(2)!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise CouplingError(f"the simulation printed no {', '.join(missing)}")
    return found


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise CouplingError("no value to choose from")
    return max(values, key=abs)


def simulate_coupling(header, netlist, folder):
    """Held error of each tap and bias bound, extracted against reference, in mV."""
    reference, moved = reference_netlist(netlist.read_text(), "sampler", "sampler_reference")
    (folder / "sampler_reference.spice").write_text("* extracted sampler, hold node couplings on vssa\n" + reference)
    kit = deck.kit_cells(folder, netlist)
    path = folder / "hold_coupling.sp"
    path.write_text(coupling_deck(header, netlist, kit, folder / "sampler_reference.spice"))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "hold_coupling.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise CouplingError(f"the coupling run failed, see {folder / 'hold_coupling.log'}")
    return read_figures(output, FIGURES), moved


def mim_deck(header, found):
    """ngspice deck that measures the MIM devices of C_h at the corner, at 1 MHz."""
    lines = ["* hold capacitor at the corner", f".include {header}", "Vprobe plate 0 dc 0 ac 1"]
    for n, (model, w, l, m) in enumerate(found):
        lines.append(f"Xhold{n} plate 0 {model} w={w:g} l={l:g} m={m:g}")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg",
              "let hold_f = abs(imag(i(vprobe)))/(2*pi*1e6)", "print hold_f", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_mim(header, found, folder):
    """Capacitance of the MIM devices in F, from the corner's models."""
    path = folder / "hold_mim.sp"
    path.write_text(mim_deck(header, found))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "hold_mim.log").write_text(output)
    match = re.search(r"^hold_f\s*=\s*(\S+)", output, re.M)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M) or not match:
        raise CouplingError(f"the MIM run failed, see {folder / 'hold_mim.log'}")
    return number(match.group(1))


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise CouplingError(f"{name} is not set")
    return value


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    swing = float(environment("SIGNOFF_VREF_TOP")) - float(environment("SIGNOFF_VREF_BOTTOM"))
    for path in (header, netlist):
        if not path.is_file():
            raise CouplingError(f"{path} does not exist")
    print(f"corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, supply {supply:g} V, swing {swing:g} V", flush=True)

    # read the extracted sampler
    capacitors, mims, nets = read_netlist(netlist.read_text(), "sampler")
    check_nets(nets, netlist)
    couplings = couplings_of(capacitors, HOLD)
    check_extracted(couplings)
    print(f"read {len(capacitors)} capacitors, {len(couplings)} nets coupled to {' and '.join(HOLD)}", flush=True)

    # measure C_h, MIM at the corner and the wiring in parallel
    mim = simulate_mim(header, hold_mims(mims, TOP_PLATE, BOTTOM_PLATE), folder)
    hold = mim + couplings.get(BOTTOM_PLATE, 0.0)
    print(f"C_h {hold * 1e15:.2f} fF, of which the MIM {mim * 1e15:.2f} fF", flush=True)

    # print the couplings and the estimate from them
    others = sorted(set(couplings) - set(ANALOG_LINES) - set(REQUIRED) - {"vssa", "vdda"})
    for net in list(ANALOG_LINES) + list(REQUIRED[5:]) + others:
        name = re.sub(r"\W", "_", net)
        print(f"c_{name}_ff = {couplings.get(net, 0.0) * 1e15:.5f}")
    lines = sum(value for net, value in couplings.items() if net not in STILL + ANALOG_LINES)
    print(f"c_gate_lines_ff = {lines * 1e15:.5f}")
    print(f"hold_ff = {hold * 1e15:.3f}")
    print(f"coupling_estimate_mv = {coupling_estimate(couplings, hold, swing, supply) * 1e3:.4f}")

    # simulate the extracted sampler against the same sampler with those couplings on vssa
    print("simulating the extracted sampler and its reference at both bias bounds", flush=True)
    figures, moved = simulate_coupling(header, netlist, folder)
    print(f"moved {sum(moved.values()) * 1e15:.4f} fF from the hold node to vssa, on {len(moved)} nets", flush=True)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")
    low = worst(figures[f"coupling_low_{bound}_mv"] for bound in BOUNDS)
    high = worst(figures[f"coupling_high_{bound}_mv"] for bound in BOUNDS)
    print(f"coupling_low_mv = {low:.4f}")
    print(f"coupling_high_mv = {high:.4f}")
    print(f"coupling_error_mv = {abs(high):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, deck.BenchError, OSError, ValueError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        times.report_processor_time(print)
