"""Extracted coupling onto the hold node"""

import os
import re
import subprocess
import sys
from pathlib import Path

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

# Nets left out of the error, with their reason
# gate_s2, dummy_s2 and gate_sa switch S2, its dummy and Sa as the hold node is isolated, so their coupling is
# part of the switch injection that the droop bench measures on the same extracted netlist. The supplies do
# not move, and vtop is C_h's own bottom plate.
QUIET = ("vssa", "vdda", "vtop", "gate_s2", "dummy_s2", "gate_sa")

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


def read_netlist(text, cell):
    """Capacitors between nets, MIM devices and the nets of one subcircuit."""
    text = re.sub(r"\n\+", " ", text)
    capacitors, mims, nets, inside, found = {}, [], set(), False, False
    for line in text.splitlines():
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
    if not set(couplings) - {"vssa", "vdda", BOTTOM_PLATE}:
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


def coupling_error(couplings, hold, swing, supply):
    """Held error in V: analog lines move by swing and every other moving line by the supply."""
    if hold <= 0:
        raise CouplingError(f"hold capacitance {hold} F is not positive")
    charge = 0.0
    for net, value in couplings.items():
        if net in QUIET:
            continue
        charge += value * (swing if net in ANALOG_LINES else supply)
    return charge / hold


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
    deck = folder / "hold_mim.sp"
    deck.write_text(mim_deck(header, found))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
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

    # print the couplings and the held error at the 1.2 V tap
    others = sorted(set(couplings) - set(ANALOG_LINES) - set(REQUIRED) - {"vssa", "vdda"})
    for net in list(ANALOG_LINES) + list(REQUIRED[5:]) + others:
        name = re.sub(r"\W", "_", net)
        print(f"c_{name}_ff = {couplings.get(net, 0.0) * 1e15:.5f}")
    lines = sum(value for net, value in couplings.items() if net not in QUIET + ANALOG_LINES)
    print(f"c_gate_lines_ff = {lines * 1e15:.5f}")
    print(f"hold_ff = {hold * 1e15:.3f}")
    print(f"coupling_error_mv = {coupling_error(couplings, hold, swing, supply) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, OSError, ValueError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        sys.exit(1)
