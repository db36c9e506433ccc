"""Block runs that set the model's parameters."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import deck

ROOT = Path(__file__).resolve().parents[1]
RAMP_DECK = ROOT / "benches" / "ramp_drift.sp"

# The model's ramp runs are the ramp_drift deck, which reads the frame at 5 us
# with the ramp driving a real comparator, and runs the corner, then the trim
# conditions, in one loop. The model runs each condition in a process of its
# own, side by side: a run keeps its mismatch draw across alterparam and
# reset, so the trim-condition process sees the same draw as the second pass
# of the loop.
RAMP_LOOP = "let k = 0\nwhile k < 2\n"
RAMP_DRIFTS = "let slope_corner_v_per_us = $slope_corner\n"

SUPPLIES = ("* supplies", "Vdda  vdda  0 {vdd}", "Vssa  vssa  0 0", "Vddd  vddd  0 {vdd}", "Vssd  vssd  0 0",
            "Vhalf half  0 {vdd/2}")

# Comparator inputs, V
COMPARATOR_INPUTS = (0.8, 1.2)

# Hold deck timing, ns
TRACK_FALL = 75.0
ARM_RISE = 50.0
TRIP = 150.0
STEP_LEAD = 25.0
TABLE_STEP = 180.0
HELD_READ = 25.0
DROOP_START = 100.0
HOLD_SPAN = 1000.0
STOP = TRIP + DROOP_START + HOLD_SPAN + 20.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    pass


def figures(text, names):
    """Values of 'name = number' lines; every name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BlockError(f"cannot read {line.strip()!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no value for {', '.join(missing)}")
    return found


def bench_body(path):
    """A bench deck without its title line."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockError(f"{path} has no title line")
    return "\n".join(lines[1:]) + "\n"


def ramp_condition_body(body, condition):
    """The ramp deck at one condition, "corner" or "trim", printing that condition's slope and start."""
    head, found, tail = body.partition(RAMP_DRIFTS)
    if not found or head.count(RAMP_LOOP) != 1 or not tail.rstrip().endswith(".endc\n.end"):
        raise BlockError("the ramp deck has no corner-then-trim loop followed by its drift lines")
    first = {"corner": 0, "trim": 1}.get(condition)
    if first is None:
        raise BlockError(f"unknown ramp condition {condition!r}")
    # The trim pass reads the trim conditions from the vectors of a run before
    # it; k is set first, so that it stays in the constant plot
    start = "tran 0.5n 1n\n" if condition == "trim" else ""
    head = head.replace(RAMP_LOOP, f"let k = {first}\n{start}while k < {first + 1}\n")
    lines = [
        f"let slope_{condition}_v_per_us = $slope_{condition}",
        f"let start_{condition}_mv = $start_{condition}",
        f"echo \"slope_{condition}_v_per_us = $&slope_{condition}_v_per_us\"",
        f"echo \"start_{condition}_mv = $&start_{condition}_mv\"",
        ".endc",
        ".end",
    ]
    return head + "\n".join(lines) + "\n"


def comparator_body(inputs=COMPARATOR_INPUTS):
    """Comparator delay at each input, at the corner and at the trim conditions, one mismatch draw."""
    release, start, slope = 275e-9, 0.78, 0.25e6
    stop = release + (max(inputs) + 0.02 - start) / slope
    lines = [
        *SUPPLIES,
        "Vtrimv trim_supply 0 {trim_vdd}",
        "Vtrimt trim_temperature 0 {trim_temp}",
        "",
        "* phases through kit buffers, t0 at 350 ns",
        "Vramp_ph  ramp_src   0 pwl(0 {vdd} 50n {vdd} 50.1n 0 200n 0 200.1n {vdd})",
        "Vsample   sample_src 0 pwl(0 0 75n 0 75.1n {vdd} 175n {vdd} 175.1n 0)",
        "Vzero     zero_src   0 pwl(0 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0)",
        "Xbramp    ramp_src   vssd vssd vddd vddd phi_ramp   sky130_fd_sc_hd__buf_2",
        "Xbsample  sample_src vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2",
        "Xbzero    zero_src   vssd vssd vddd vddd phi_zero   sky130_fd_sc_hd__buf_2",
        "",
        f"* ramp held at {start:g} V, released at clock 77, 0.25 V/us",
        f"Vramp ramp_ideal 0 pwl(0 {start:g} {release * 1e9:g}n {start:g} {stop * 1e9:.1f}n "
        f"{start + slope * (stop - release):.4f})",
    ]
    for index, vin in enumerate(inputs):
        lines += [
            "",
            f"* comparator at {vin:g} V",
            f"Rramp{index} ramp_ideal vramp{index} 1k",
            f"Vin{index} vin_src{index} 0 {vin:g}",
            f"Rin{index} vin_src{index} vin{index} 5k",
            f"Ibias{index} vdda ibias{index} 10u",
            f"Xdut{index} vdda vssa vin{index} vramp{index} phi_sample phi_zero phi_ramp ibias{index} trip_n{index}"
            " comparator",
            f"Xload{index} trip_n{index} vssd vssd vddd vddd load_out{index} sky130_fd_sc_hd__inv_1",
        ]
    saves = " ".join(f"v(trip_n{index})" for index in range(len(inputs)))
    lines += [
        "",
        f".save v(half) v(trim_supply) v(trim_temperature) {saves}",
        f".tran 0.1n {stop * 1e9 + 50:.0f}n",
        "",
        ".control",
        "set num_threads=1",
        "let trim_v = 0",
        "let trim_t = 0",
        "run",
        "let trim_v = v(trim_supply)[0]",
        "let trim_t = v(trim_temperature)[0]",
    ]
    for condition in ("corner", "trim"):
        if condition == "trim":
            lines += ["alterparam vdd = $&trim_v", "reset", "option temp = $&trim_t", "run"]
        lines.append("let vh = v(half)[0]")
        for index, vin in enumerate(inputs):
            name = f"delay_{('low', 'high')[index]}_{condition}_ns"
            ideal = release + (vin - start) / slope
            lines += [
                "let t_fall = 0",
                f"meas tran t_fall when v(trip_n{index})=$&vh fall=last",
                f"if t_fall < {release:.4e}",
                f"  echo \"trip_n{index} did not fall on the ramp\"",
                "  quit 1",
                "end",
                f"let {name} = 1e9*(t_fall - {ideal:.6e})",
                f"echo \"{name} = $&{name}\"",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(title, conditions, kit, body):
    return "\n".join([
        f"* {title}",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        f".include {kit}",
        body,
    ])


def run(name, text, folder, names):
    """Run one deck in batch mode and return its figures."""
    path = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, text=True).returncode
    text = log.read_text()
    if code != 0 or re.search(r"^\s*Error", text, re.M):
        raise BlockError(f"{name} run failed, see {log}")
    return figures(text, names)


def guard(windows):
    """Zero-valued PWL that holds the time step inside each (start, stop, step) window, in ns."""
    points = ["0 0"]
    last = 0.0
    for start, stop, step in windows:
        if start < last or stop <= start:
            raise BlockError("guard windows must rise and must not overlap")
        count = int(round((stop - start) / step))
        first = 1 if start == last else 0
        points += [f"{start + index * step:.3f}n 0" for index in range(first, count + 1)]
        last = stop
    return "pwl(" + " ".join(points) + ")"


def hold_case(name, code_source):
    """Ladder, sampler and buffer holding one case; code_source drives all five code bits."""
    lines = [
        f"* case {name}",
        f"Vtop_{name}     top_src_{name}     0 {{vref_top}}",
        f"Vbottom_{name}  bottom_src_{name}  0 {{vref_bottom}}",
        f"Vtrimref_{name} trimref_src_{name} 0 {{vref_trim}}",
        f"Rtop_{name}     top_src_{name}     top_{name}     5",
        f"Rbottom_{name}  bottom_src_{name}  bottom_{name}  5",
        f"Rtrimref_{name} trimref_src_{name} trimref_{name} 5",
        f"Ctop_{name}     top_{name}     vssa 100p",
        f"Cbottom_{name}  bottom_{name}  vssa 100p",
        f"Ctrimref_{name} trimref_{name} vssa 100p",
        f"Vcode_{name} code_src_{name} 0 {code_source}",
    ]
    for bit in range(4, -1, -1):
        lines += [
            f"Xdrv_{name}_{bit} code_src_{name} vssd vssd vddd vddd code{bit}_{name} sky130_fd_sc_hd__buf_2",
            f"Cw_{name}_{bit} code{bit}_{name} vssd 10f",
        ]
    lines += [
        f"Xladder_{name} vdda vssa trimref_{name} bottom_{name} top_{name} "
        + " ".join(f"code{bit}_{name}" for bit in range(4, -1, -1)),
        f"+ trim_high trim_low trim_low trim_low vtable_{name} vreset_{name} ladder",
        f"Cw_vtable_{name} vtable_{name} vssa 10f",
        f"Xsampler_{name} vdda vssa vtable_{name} vn_{name} vout_{name} trip_n track arm hold_{name} sampler",
        f"Ibias_{name} vdda ibias_{name} 10u",
        f"Xbuffer_{name} vdda vssa bottom_{name} vn_{name} vout_{name} ibias_{name} buffer",
        f"Cout_{name} vout_{name} vssa 2p",
        "",
    ]
    return lines


def hold_body():
    """Held error at both ends, droop over a hold with vtable at the other end, and the residue of a step.

    The held values are read before vtable steps to the other end, and the droop
    is read after that step has settled.
    """
    def edge(when, start, end):
        return f"pwl(0 {start} {when:g}n {start} {when + 0.1:g}n {end})"

    low, high = "0", "{vdd}"
    lines = [
        *SUPPLIES,
        "",
        "* controls through kit buffers",
        f"Vtrack track_src 0 {edge(TRACK_FALL, high, low)}",
        f"Varm   arm_src   0 {edge(ARM_RISE, low, high)}",
        f"Vtrip  trip_src  0 {edge(TRIP, high, low)}",
        "Xbtrack track_src vssd vssd vddd vddd track  sky130_fd_sc_hd__buf_2",
        "Xbarm   arm_src   vssd vssd vddd vddd arm    sky130_fd_sc_hd__buf_2",
        "Xbtrip  trip_src  vssd vssd vddd vddd trip_n sky130_fd_sc_hd__buf_2",
        "Cw_trip trip_n vssa 5f",
        "",
        "* offset trim at mid code",
        "Vtrim_high trim_high 0 {vdd}",
        "Vtrim_low  trim_low  0 0",
        "",
    ]
    lines += hold_case("low", edge(TABLE_STEP, low, high))
    lines += hold_case("high", edge(TABLE_STEP, high, low))
    lines += hold_case("step", edge(TRIP - STEP_LEAD, low, high))

    # Hold 10 ps across the opening. A further 50 ps window until the held
    # values were read cost 45 % more iterations and moved no held figure by
    # more than 0.016 mV (slow_hot, nominal devices, run outside CI).
    windows = [(TRIP - 0.2, TRIP + 2.5, 0.01)]
    lines += [
        "* time-step guard",
        f"Vguard guard 0 {guard(windows)}",
        "Rguard guard 0 1k",
        "",
        ".save v(half) v(trip_n) v(xsampler_low.gate_s2) v(top_src_low) v(bottom_src_low)"
        " v(vout_low) v(vout_high) v(vout_step)",
        f".tran 0.5n {STOP:g}n",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "let vh = v(half)[0]",
        "let t_trip = 0",
        "let t_open = 0",
        "meas tran t_trip when v(trip_n)=$&vh fall=1",
        "meas tran t_open when v(xsampler_low.gate_s2)=$&vh fall=1",
        f"if t_trip < {TRIP - 1:g}n or t_open < t_trip or t_open > t_trip + 5n",
        "  echo \"sampler did not open after trip_n\"",
        "  quit 1",
        "end",
        f"let t_held = t_open + {HELD_READ:g}n",
        f"let t_start = t_open + {DROOP_START:g}n",
        f"let t_stop = t_start + {HOLD_SPAN:g}n",
        "let failed = 0",
    ]
    reads = [("low_held", "low", "t_held"), ("high_held", "high", "t_held"), ("step_held", "step", "t_held"),
             ("low_start", "low", "t_start"), ("high_start", "high", "t_start"),
             ("low_stop", "low", "t_stop"), ("high_stop", "high", "t_stop")]
    for name, trace, when in reads:
        lines += [
            f"let {name} = 0",
            f"meas tran {name} find v(vout_{trace}) at=$&{when}",
            f"if {name} = 0",
            "  let failed = failed + 1",
            "end",
        ]
    lines += [
        "if failed > 0",
        "  echo \"a held value was not read\"",
        "  quit 1",
        "end",
        "let tap_low = v(bottom_src_low)[0]",
        "let tap_high = v(top_src_low)[0]",
        "let held_low_mv = 1000*(low_held - tap_low)",
        "let held_high_mv = 1000*(high_held - tap_high)",
        "let step_residue_mv = 1000*(high_held - step_held)",
        "let coupling_low_mv = 1000*(low_start - low_held)",
        "let coupling_high_mv = 1000*(high_start - high_held)",
        f"let droop_low_mv_per_us = 1000*(low_stop - low_start)/{HOLD_SPAN / 1000:g}",
        f"let droop_high_mv_per_us = 1000*(high_stop - high_start)/{HOLD_SPAN / 1000:g}",
        "let open_delay_ns = 1e9*(t_open - t_trip)",
        "echo \"held_low_mv = $&held_low_mv\"",
        "echo \"held_high_mv = $&held_high_mv\"",
        "echo \"step_residue_mv = $&step_residue_mv\"",
        "echo \"coupling_low_mv = $&coupling_low_mv\"",
        "echo \"coupling_high_mv = $&coupling_high_mv\"",
        "echo \"droop_low_mv_per_us = $&droop_low_mv_per_us\"",
        "echo \"droop_high_mv_per_us = $&droop_high_mv_per_us\"",
        "echo \"open_delay_ns = $&open_delay_ns\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


HOLD_FIGURES = ("held_low_mv", "held_high_mv", "step_residue_mv", "coupling_low_mv", "coupling_high_mv",
                "droop_low_mv_per_us",
                "droop_high_mv_per_us", "open_delay_ns")
COMPARATOR_FIGURES = ("delay_low_corner_ns", "delay_high_corner_ns", "delay_low_trim_ns", "delay_high_trim_ns")
RAMP_FIGURES = {"corner": ("slope_corner_v_per_us", "start_corner_mv"), "trim": ("slope_trim_v_per_us", "start_trim_mv")}


def parameters(comparator, ramp, hold, conditions, at_trim):
    """Model parameters from the block figures, at the corner or at the trim conditions."""
    span = conditions.vref_top - conditions.vref_bottom
    held_low = hold["held_low_mv"] * 1e-3
    held_high = hold["held_high_mv"] * 1e-3
    droop_low = hold["droop_low_mv_per_us"] * 1e3
    droop_high = hold["droop_high_mv_per_us"] * 1e3

    # The held values were read HELD_READ after the opening, so the droop until then comes off
    lead = HELD_READ * 1e-9
    held_low -= droop_low * lead
    held_high -= droop_high * lead

    # The table steps to the other end between the two reads; the droop over that time comes off
    between = (DROOP_START - HELD_READ) * 1e-9
    coupling_low = (hold["coupling_low_mv"] * 1e-3 - droop_low * between) / span
    coupling_high = (hold["coupling_high_mv"] * 1e-3 - droop_high * between) / -span

    suffix = "trim" if at_trim else "corner"
    return {
        "vref_trim": conditions.vref_trim,
        "vref_bottom": conditions.vref_bottom,
        "vref_top": conditions.vref_top,
        "slope": ramp[f"slope_{suffix}_v_per_us"] * 1e6,
        "ramp_start": ramp[f"start_{suffix}_mv"] * 1e-3,
        "delay_low": comparator[f"delay_low_{suffix}_ns"],
        "delay_high": comparator[f"delay_high_{suffix}_ns"],
        "open_delay": hold["open_delay_ns"],
        "held_offset": held_low,
        "held_gain": (held_high - held_low) / span,
        "settle_residue": hold["step_residue_mv"] * 1e-3 / span,
        "settle_time": STEP_LEAD + hold["open_delay_ns"],
        "droop_low": droop_low,
        "droop_high": droop_high,
        "coupling_low": coupling_low,
        "coupling_high": coupling_high,
    }


def run_blocks(conditions, folder, log):
    """Run the comparator, ramp and hold decks side by side; return the model parameters at the trim conditions and
    the corner."""
    kit = deck.kit_cells(folder, conditions.netlist, cells=["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"],
                         name="block_kit_cells.spice")
    ramp_body = bench_body(RAMP_DECK)
    runs = {
        "comparator": (comparator_body(), COMPARATOR_FIGURES, "comparator delay at both ends"),
        "ramp_corner": (ramp_condition_body(ramp_body, "corner"), RAMP_FIGURES["corner"], "ramp slope and start"),
        "ramp_trim": (ramp_condition_body(ramp_body, "trim"), RAMP_FIGURES["trim"], "ramp slope and start"),
        "hold": (hold_body(), HOLD_FIGURES, "held error, step residue and droop"),
    }
    log("comparator and ramp runs at the corner and the trim conditions, hold run at the corner, side by side")
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run, name, deck(title, conditions, kit, body), folder, names)
                   for name, (body, names, title) in runs.items()}
        found = {name: future.result() for name, future in futures.items()}
    comparator, hold = found["comparator"], found["hold"]
    ramp = {**found["ramp_corner"], **found["ramp_trim"]}
    for name, values in (("comparator", comparator), ("ramp", ramp), ("hold", hold)):
        log(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()))
    return (parameters(comparator, ramp, hold, conditions, at_trim=True),
            parameters(comparator, ramp, hold, conditions, at_trim=False))
