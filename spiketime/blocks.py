"""Block runs that set the model's parameters"""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import deck

ROOT = Path(__file__).resolve().parents[1]
RAMP_DECK = ROOT / "benches" / "ramp_drift.sp"

SUPPLIES = ("* supplies", "Vdda  vdda  0 {vdd}", "Vssa  vssa  0 0", "Vddd  vddd  0 {vdd}", "Vssd  vssd  0 0",
            "Vhalf half  0 {vdd/2}")

# The chip's bias comes from the ramp's outputs, which an own row holds
# between these bounds at every corner, uA
BIAS_BOUNDS_UA = (8.0, 11.5)

CONDITIONS = ("corner", "trim")

# Comparator inputs, V
COMPARATOR_INPUTS = {"low": 0.8, "high": 1.2}

# Comparator ramp: held, then released at clock 77, ns, V and V/us
RAMP_RELEASE = 275.0
RAMP_FROM = 0.78
RAMP_SLOPE = 0.25

# Comparator time steps: 0.02 ns across SW2's opening, whose charge split is
# the offset after auto-zero and moved the delay by over 1 ns at 0.1 ns steps,
# 0.1 ns from 10 ns before the ideal crossing to 40 ns after it, and up to
# 2 ns elsewhere, ns
PHASE_WINDOWS = ((149.5, 152.0, 0.02),)
TRIP_WINDOW = (-10.0, 40.0)
TRIP_STEP = 0.1
COMPARATOR_MAX_STEP = "2n"

# Hold deck timing, ns
TRACK_FALL = 75.0
ARM_RISE = 50.0
TRIP = 150.0
STEP_LEAD = 25.0
TAU_LEAD = 15.0
TABLE_STEP = 180.0
HELD_READ = 25.0
DROOP_START = 100.0
HOLD_SPAN = 1000.0
STOP = TRIP + DROOP_START + HOLD_SPAN + 20.0
SHORT_STOP = TABLE_STEP - 1.0
HOLD_MAX_STEP = "0.5n"

# Steps of 20 ps across the opening moved no held value by more than 0.03 mV
# against 10 ps steps (slow_hot, typical and slow_cold, nominal devices, run
# outside CI) and take a seventh less time, ns
GUARD_STEP = 0.02

# Step residues below this are under the hold run's resolution, mV
RESIDUE_FLOOR_MV = 0.01

# Slope codes and figures of the ramp run
SLOPE_CODE = 32
SECOND_SLOPE_CODE = 40
RAMP_FIGURES = ("slope_corner_v_per_us", "slope_trim_v_per_us", "start_corner_mv", "start_trim_mv",
                "slope_drift_pct", "slope_corner_code40_v_per_us", "slope_trim_code40_v_per_us")

# Figures of the ramp run's third run, at the cold temperature
COLD_FIGURES = ("slope_cold_v_per_us", "slope_drift_cold_pct")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockError(RuntimeError):
    pass


def figures(text, names):
    """Values of 'name = number' lines; every name must be there exactly once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BlockError(f"{match.group(1)} is printed twice")
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BlockError(f"cannot read {line.strip()!r}") from error
            if not math.isfinite(value):
                raise BlockError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"no value for {', '.join(missing)}")
    return found


def bias_tag(bias_ua):
    """Name part of one bias, 8u0 for 8.0 uA."""
    return f"{bias_ua:.1f}".replace(".", "u")


def named(figure, condition, bias_ua):
    return f"{figure}_{condition}_{bias_tag(bias_ua)}"


def trim_lines(condition, trim_temp):
    """Lines after each reset; a reset sets the header's temperature again."""
    return [f"option temp = {trim_temp:g}"] if condition == "trim" else []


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


# Comparator

def comparator_stop(vin):
    """End of a comparator run for one input, ns: the ramp 20 mV past it, and 50 ns more."""
    return RAMP_RELEASE + (vin + 0.02 - RAMP_FROM) / RAMP_SLOPE * 1e3 + 50.0


def ideal_crossing(vin):
    """Instant at which the ideal ramp passes vin, ns."""
    return RAMP_RELEASE + (vin - RAMP_FROM) / RAMP_SLOPE * 1e3


def comparator_figures(condition, bias_ua, inputs=COMPARATOR_INPUTS):
    return tuple(named(f"delay_{side}_ns", condition, bias_ua) for side in inputs)


def comparator_body(trim_vdd, trim_temp, biases_ua=BIAS_BOUNDS_UA, inputs=COMPARATOR_INPUTS,
                    max_step=COMPARATOR_MAX_STEP, window=TRIP_WINDOW, phase_windows=PHASE_WINDOWS):
    """One comparator timed at each input and bias, at the corner, then at the trim conditions."""
    ramp_stop = max(comparator_stop(vin) for vin in inputs.values())
    ramp_end = RAMP_FROM + RAMP_SLOPE * (ramp_stop - RAMP_RELEASE) * 1e-3
    count = int(round((window[1] - window[0]) / TRIP_STEP))
    guard_points = " ".join(f"{{guard_from+{index * TRIP_STEP:.1f}e-9}} 0" for index in range(count + 1))
    lines = [
        *SUPPLIES,
        "",
        "* phases through kit buffers, t0 at 350 ns",
        "Vramp_ph  ramp_src   0 pwl(0 {vdd} 50n {vdd} 50.1n 0 200n 0 200.1n {vdd})",
        "Vsample   sample_src 0 pwl(0 0 75n 0 75.1n {vdd} 175n {vdd} 175.1n 0)",
        "Vzero     zero_src   0 pwl(0 0 75n 0 75.1n {vdd} 150n {vdd} 150.1n 0)",
        "Xbramp    ramp_src   vssd vssd vddd vddd phi_ramp   sky130_fd_sc_hd__buf_2",
        "Xbsample  sample_src vssd vssd vddd vddd phi_sample sky130_fd_sc_hd__buf_2",
        "Xbzero    zero_src   vssd vssd vddd vddd phi_zero   sky130_fd_sc_hd__buf_2",
        "",
        f"* ramp held at {RAMP_FROM:g} V, released at clock 77",
        f"Vramp ramp_ideal 0 pwl(0 {RAMP_FROM:g} {RAMP_RELEASE:g}n {RAMP_FROM:g} {ramp_stop:.1f}n {ramp_end:.4f})",
        "Rramp ramp_ideal vramp 1k",
        "",
        "* comparator, its input and bias set by each case",
        ".param vin_level=0.8 bias=10e-6 guard_from=300e-9",
        "Vin vin_src 0 {vin_level}",
        "Rin vin_src vin 5k",
        "Ibias vdda ibias {bias}",
        "Xdut vdda vssa vin vramp phi_sample phi_zero phi_ramp ibias trip_n comparator",
        "Xload trip_n vssd vssd vddd vddd load_out sky130_fd_sc_hd__inv_1",
        "",
        "* time-step guards across SW2's opening and around the trip",
        f"Vphases phases 0 {guard(phase_windows)}",
        "Rphases phases 0 1k",
        f"Vguard guard 0 pwl(0 0 {guard_points})",
        "Rguard guard 0 1k",
        "",
        ".save v(half) v(trip_n)",
        "",
        ".control",
        "set num_threads=1",
    ]
    for condition in CONDITIONS:
        if condition == "trim":
            lines += [f"alterparam vdd = {trim_vdd:g}", f"echo \"trim conditions, {trim_vdd:g} V and {trim_temp:g} C\""]
        for bias in biases_ua:
            for side, vin in inputs.items():
                name = named(f"delay_{side}_ns", condition, bias)
                ideal = ideal_crossing(vin)
                first, last = ((ideal + edge) * 1e-9 for edge in window)
                lines += [
                    f"alterparam vin_level = {vin:g}",
                    f"alterparam bias = {bias * 1e-6:.4e}",
                    f"alterparam guard_from = {first:.6e}",
                    "reset",
                    *trim_lines(condition, trim_temp),
                    f"tran 0.1n {comparator_stop(vin):.0f}n 0 {max_step}",
                    "let vh = v(half)[0]",
                    "let t_fall = 0",
                    "meas tran t_fall when v(trip_n)=$&vh fall=last",
                    f"if t_fall < {first:.6e} or t_fall > {last:.6e}",
                    f"  echo \"trip_n did not fall inside its window, {side} input, {bias:g} uA, {condition}\"",
                    "  quit 1",
                    "end",
                    f"let {name} = t_fall*1e9 - {ideal:.4f}",
                    f"echo \"{name} = $&{name}\"",
                ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Hold

class HoldCase:
    """The code steps from one end to the other at step_at, and the run ends at stop; reads are after the opening.

    Times in ns.
    """

    def __init__(self, name, rising, step_at, stop, reads):
        self.name = name
        self.rising = rising
        self.step_at = step_at
        self.stop = stop
        self.reads = reads

    @property
    def held_high(self):
        """Whether the held value is read on the 1.2 V tap."""
        return self.rising == (self.step_at < TRIP)


# Held values are read HELD_READ after the opening, before the table steps to
# the other end; coupling and droop are read after that step has settled.
LONG_READS = {"held": HELD_READ, "start": DROOP_START, "stop": DROOP_START + HOLD_SPAN}
COUPLING_READS = {"held": HELD_READ, "start": DROOP_START}
SHORT_READS = {"held": HELD_READ}
COUPLING_STOP = TRIP + DROOP_START + 10.0


def hold_cases(condition, first):
    """Hold cases of one condition and bias; first marks the first bias of the run.

    The trim reads only the opening, and the opening delay is the sampler's
    own, whatever the buffer's bias, so the trim conditions need one case at
    the first bias. The droop moved by at most 0.011 mV/us between the bias
    bounds (typical, slow_cold, slow_hot and fast_hot, nominal devices, run
    outside CI), 0.02 mV over the longest hold, so it is read at the first
    bias only.
    """
    if condition == "trim":
        return (HoldCase("low", True, TABLE_STEP, SHORT_STOP, SHORT_READS),) if first else ()
    reads, stop = (LONG_READS, STOP) if first else (COUPLING_READS, COUPLING_STOP)
    return (
        HoldCase("low", True, TABLE_STEP, stop, reads),
        HoldCase("high", False, TABLE_STEP, stop, reads),
        HoldCase("step", True, TRIP - STEP_LEAD, SHORT_STOP, SHORT_READS),
        HoldCase("tau", True, TRIP - TAU_LEAD, SHORT_STOP, SHORT_READS),
    )


def hold_figures(condition, bias_ua, first):
    """Names that the hold run prints for one condition and bias."""
    names = []
    for case in hold_cases(condition, first):
        names += [named(f"{case.name}_held_error_mv", condition, bias_ua),
                  named(f"{case.name}_open_delay_ns", condition, bias_ua)]
        if "start" in case.reads:
            names.append(named(f"{case.name}_coupling_mv", condition, bias_ua))
        if "stop" in case.reads:
            names.append(named(f"{case.name}_droop_mv_per_us", condition, bias_ua))
    return tuple(names)


def hold_body(trim_vdd, trim_temp, biases_ua=BIAS_BOUNDS_UA, max_step=HOLD_MAX_STEP, guard_step=GUARD_STEP,
              solver="klu"):
    """One ladder, sampler and buffer through each hold case and bias, at the corner, then at the trim conditions."""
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
        "* references through 5 ohm with 100 pF",
        "Vtop     top_src     0 {vref_top}",
        "Vbottom  bottom_src  0 {vref_bottom}",
        "Vtrimref trimref_src 0 {vref_trim}",
        "Rtop     top_src     top     5",
        "Rbottom  bottom_src  bottom  5",
        "Rtrimref trimref_src trimref 5",
        "Ctop     top     vssa 100p",
        "Cbottom  bottom  vssa 100p",
        "Ctrimref trimref vssa 100p",
        "",
        "* code step and bias of each case, one source on all five code bits",
        ".param code_from=0 code_to=1 code_at=180e-9 bias=10e-6",
        "Vcode code_src 0 pwl(0 {code_from*vdd} {code_at} {code_from*vdd} {code_at+0.1e-9} {code_to*vdd})",
    ]
    for bit in range(4, -1, -1):
        lines += [
            f"Xdrv{bit} code_src vssd vssd vddd vddd code{bit} sky130_fd_sc_hd__buf_2",
            f"Cw_code{bit} code{bit} vssd 10f",
        ]
    lines += [
        "",
        "* ladder, sampler and buffer",
        "Xladder vdda vssa trimref bottom top " + " ".join(f"code{bit}" for bit in range(4, -1, -1)),
        "+ trim_high trim_low trim_low trim_low vtable vreset ladder",
        "Cw_vtable vtable vssa 10f",
        "Xsampler vdda vssa vtable vn vout trip_n track arm hold sampler",
        "Ibias vdda ibias {bias}",
        "Xbuffer vdda vssa bottom vn vout ibias buffer",
        "Cout vout vssa 2p",
        "",
        "* time-step guard across the opening",
        f"Vguard guard 0 {guard([(TRIP - 0.2, TRIP + 2.5, guard_step)])}",
        "Rguard guard 0 1k",
        "",
        ".save v(half) v(trip_n) v(xsampler.gate_s2) v(top_src) v(bottom_src) v(vout)",
        *([f".option {solver}"] if solver else []),
        "",
        ".control",
        "set num_threads=1",
    ]
    for condition in CONDITIONS:
        if condition == "trim":
            lines += [f"alterparam vdd = {trim_vdd:g}", f"echo \"trim conditions, {trim_vdd:g} V and {trim_temp:g} C\""]
        for index, bias in enumerate(biases_ua):
            for case in hold_cases(condition, index == 0):
                lines += hold_case_lines(case, condition, bias, max_step, trim_temp)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_case_lines(case, condition, bias_ua, max_step, trim_temp):
    """Control lines of one hold case: set it up, run it and print its figures in mV and ns."""
    tag = f"{case.name}, {bias_ua:g} uA, {condition}"
    tap = "top_src" if case.held_high else "bottom_src"
    lines = [
        f"alterparam code_from = {0 if case.rising else 1}",
        f"alterparam code_to = {1 if case.rising else 0}",
        f"alterparam code_at = {case.step_at * 1e-9:.4e}",
        f"alterparam bias = {bias_ua * 1e-6:.4e}",
        "reset",
        *trim_lines(condition, trim_temp),
        f"tran 0.5n {case.stop:g}n 0 {max_step}",
        "let vh = v(half)[0]",
        "let t_trip = 0",
        "let t_open = 0",
        "meas tran t_trip when v(trip_n)=$&vh fall=1",
        "meas tran t_open when v(xsampler.gate_s2)=$&vh fall=1",
        f"if t_trip < {TRIP - 1:g}n or t_open < t_trip or t_open > t_trip + 5n",
        f"  echo \"sampler did not open after trip_n, case {tag}\"",
        "  quit 1",
        "end",
    ]
    for read, after in case.reads.items():
        lines += [
            f"let read_at = t_open + {after:g}n",
            f"let vout_{read} = 0",
            f"meas tran vout_{read} find v(vout) at=$&read_at",
            f"if vout_{read} = 0",
            f"  echo \"vout was not read {after:g} ns after the opening, case {tag}\"",
            "  quit 1",
            "end",
        ]
    figures = {
        "held_error_mv": f"1000*(vout_held - v({tap})[0])",
        "open_delay_ns": "1e9*(t_open - t_trip)",
    }
    if "start" in case.reads:
        figures["coupling_mv"] = "1000*(vout_start - vout_held)"
    if "stop" in case.reads:
        span = (case.reads["stop"] - case.reads["start"]) * 1e-3
        figures["droop_mv_per_us"] = f"1000*(vout_stop - vout_start)/{span:g}"
    for figure, expression in figures.items():
        name = named(f"{case.name}_{figure}", condition, bias_ua)
        lines += [f"let {name} = {expression}", f"echo \"{name} = $&{name}\""]
    return lines


# Model parameters

def settling(stepped_mv, settled_mv, tau_stepped_mv):
    """Step residue at TAU_LEAD as a fraction of the 0.4 V step, and its time constant towards STEP_LEAD, ns.

    The residue rings with the buffer, so the time constant is taken from the
    magnitudes at the two leads, each at least RESIDUE_FLOOR_MV.
    """
    early = settled_mv - tau_stepped_mv
    late = settled_mv - stepped_mv
    ratio = max(abs(early), 2 * RESIDUE_FLOOR_MV) / max(abs(late), RESIDUE_FLOOR_MV)
    if ratio <= 1:
        raise BlockError(f"the step residue grows from {early:+.3f} mV at {TAU_LEAD:g} ns to {late:+.3f} mV at "
                         f"{STEP_LEAD:g} ns")
    return early, (STEP_LEAD - TAU_LEAD) / math.log(ratio)


def ramp_parameters(ramp, condition):
    """Slope at code 32, its step a code from the second code, start and lead at t0."""
    slope = ramp[f"slope_{condition}_v_per_us"] * 1e6
    second = ramp[f"slope_{condition}_code{SECOND_SLOPE_CODE}_v_per_us"] * 1e6
    start = ramp[f"start_{condition}_mv"] * 1e-3
    if not slope > 0 or not second > slope:
        raise BlockError(f"ramp slopes at codes {SLOPE_CODE} and {SECOND_SLOPE_CODE} read {slope:.6g} and "
                         f"{second:.6g} V/s at the {condition} conditions")
    if not start > 0:
        raise BlockError(f"the ramp start reads {start * 1e3:.3f} mV at the {condition} conditions")
    return {
        "slope": slope,
        "slope_step": (second - slope) / (SECOND_SLOPE_CODE - SLOPE_CODE),
        "ramp_start": start,
        "ramp_lead": start / slope * 1e9,
    }


def parameters(comparator, ramp, hold, conditions, condition, bias_ua, first_bias_ua):
    """Model parameters of one condition ("corner" or "trim") and bias from the block figures.

    The droop, and the opening delay at the trim conditions, are read at the
    run's first bias, first_bias_ua. The trim reads only the opening, so the
    trim set takes every parameter that sets the held value after the
    opening from the corner.
    """
    span = conditions.vref_top - conditions.vref_bottom

    def held(figure):
        return hold[named(figure, "corner", bias_ua)]

    droop_low = hold[named("low_droop_mv_per_us", "corner", first_bias_ua)] * 1e3
    droop_high = hold[named("high_droop_mv_per_us", "corner", first_bias_ua)] * 1e3

    # The held values were read HELD_READ after the opening, so the droop until then comes off
    lead = HELD_READ * 1e-9
    held_low = held("low_held_error_mv") * 1e-3 - droop_low * lead
    held_high = held("high_held_error_mv") * 1e-3 - droop_high * lead

    # The table steps to the other end between the two reads; the droop over that time comes off
    between = (DROOP_START - HELD_READ) * 1e-9
    coupling_low = (held("low_coupling_mv") * 1e-3 - droop_low * between) / span
    coupling_high = (held("high_coupling_mv") * 1e-3 - droop_high * between) / -span

    residue_mv, tau = settling(held("step_held_error_mv"), held("high_held_error_mv"), held("tau_held_error_mv"))
    opening = named("low_open_delay_ns", condition, bias_ua if condition == "corner" else first_bias_ua)
    return {
        "vref_trim": conditions.vref_trim,
        "vref_bottom": conditions.vref_bottom,
        "vref_top": conditions.vref_top,
        **ramp_parameters(ramp, condition),
        "delay_low": comparator[named("delay_low_ns", condition, bias_ua)],
        "delay_high": comparator[named("delay_high_ns", condition, bias_ua)],
        "open_delay": hold[opening],
        "held_offset": held_low,
        "held_gain": (held_high - held_low) / span,
        "settle_residue": residue_mv * 1e-3 / span,
        "settle_time": TAU_LEAD + held("low_open_delay_ns"),
        "settle_tau": tau,
        "droop_low": droop_low,
        "droop_high": droop_high,
        "coupling_low": coupling_low,
        "coupling_high": coupling_high,
    }


# Runs

def deck_text(title, conditions, kit, body):
    return "\n".join([
        f"* {title}",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        f".include {kit}",
        body,
    ])


def ramp_deck_text(text, conditions, kit):
    """The ramp deck, whole, with the run's models, cells and corner parameters.

    A default that the deck gives to a parameter of the header is overridden
    after the deck, as in signoff's own deck runs. ngspice can then lose the
    last of the twice-defined parameters, so spare ones follow them.
    """
    lines = text.rstrip().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BlockError("the ramp deck has no title line")
    if lines[-1].strip().lower() != ".end":
        raise BlockError("the ramp deck does not end with .end")
    own = {name.lower() for line in lines if line.lower().startswith(".param")
           for name in re.findall(r"(\w+)\s*=", line)}
    header = Path(conditions.header).read_text().splitlines()
    given = [line for line in header if line.lower().startswith(".param ")
             and re.match(r"\.param\s+(\w+)", line, re.I).group(1).lower() in own]
    if given:
        given.append(".param " + " ".join(f"block_spare{index}=0" for index in range(len(given) + 10)))
    return "\n".join([lines[0], f".include {conditions.header}", f".include {conditions.netlist}", f".include {kit}",
                      *lines[1:-1], *given, ".end"]) + "\n"


def run(name, text, folder, names, temperatures=None):
    """Run one deck in batch mode and return its figures.

    temperatures, when given, lists the temperature of each analysis in order;
    a reset can drop an option, so a run at any other temperature fails.
    """
    path = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as output:
        code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, text=True).returncode
    text = log.read_text()
    if code != 0 or re.search(r"^\s*Error", text, re.M):
        raise BlockError(f"{name} run failed, see {log}")
    if temperatures is not None:
        found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
        if len(found) != len(temperatures) or any(abs(a - b) > 1e-6 for a, b in zip(found, temperatures)):
            raise BlockError(f"{name} ran at {found} C, not {list(temperatures)} C, see {log}")
    return figures(text, names)


class Blocks:
    """Figures of the block runs; parameters maps each bias (uA) to the parameter sets (trim, corner)."""

    def __init__(self, figures, parameters):
        self.figures = figures
        self.parameters = parameters


def cold_ramp_text(text, cold_temp):
    """The ramp deck with its third run, at cold_temp and the corner's supply, switched on."""
    for name, value in (("cold_run", 1), ("cold_temp", cold_temp)):
        text, count = re.subn(rf"(?m)^\.param {name} = \S+$", f".param {name} = {value:g}", text)
        if count != 1:
            raise BlockError(f"the ramp deck has {count} lines '.param {name} = ...', not one")
    return text


def run_blocks(conditions, folder, log, ramp_deck=RAMP_DECK, biases_ua=BIAS_BOUNDS_UA, cold_temp=None):
    """Run the comparator, hold and ramp decks side by side, each one sample of its block.

    With cold_temp, the ramp deck also runs at that temperature and the corner's
    supply, and its figures include the slope drift there.
    """
    trim_vdd, trim_temp = conditions.trim_vdd, conditions.trim_temp
    bodies = {
        "comparator": ("comparator delay at both ends", comparator_body(trim_vdd, trim_temp, biases_ua)),
        "hold": ("held error, step residue, droop and coupling", hold_body(trim_vdd, trim_temp, biases_ua)),
    }
    ramp_text = Path(ramp_deck).read_text()
    ramp_temperatures = [conditions.temp, trim_temp]
    ramp_figures = RAMP_FIGURES
    if cold_temp is not None:
        ramp_text = cold_ramp_text(ramp_text, cold_temp)
        ramp_temperatures.append(cold_temp)
        ramp_figures = RAMP_FIGURES + COLD_FIGURES

    # Copy the kit cells that any of the decks uses
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", ramp_text + "".join(body for _, body in bodies.values())))
    kit = deck.kit_cells(folder, conditions.netlist, cells=sorted(used), name="block_kit_cells.spice")

    # Every case runs at the corner, then at the trim conditions
    comparator_cases = len(biases_ua) * len(COMPARATOR_INPUTS)
    hold_count = {condition: sum(len(hold_cases(condition, index == 0)) for index in range(len(biases_ua)))
                  for condition in CONDITIONS}
    runs = {
        "comparator": ([name for condition in CONDITIONS for bias in biases_ua
                        for name in comparator_figures(condition, bias)],
                       [conditions.temp] * comparator_cases + [trim_temp] * comparator_cases),
        "hold": ([name for condition in CONDITIONS for index, bias in enumerate(biases_ua)
                  for name in hold_figures(condition, bias, index == 0)],
                 [conditions.temp] * hold_count["corner"] + [trim_temp] * hold_count["trim"]),
    }
    texts = {name: deck_text(title, conditions, kit, body) for name, (title, body) in bodies.items()}
    texts["ramp"] = ramp_deck_text(ramp_text, conditions, kit)
    runs["ramp"] = (ramp_figures, ramp_temperatures)

    cold = "" if cold_temp is None else f", the ramp also at {cold_temp:g} C"
    log(f"comparator and hold runs at {' and '.join(f'{bias:g}' for bias in biases_ua)} uA and the ramp run, "
        f"each at the corner and then at the trim conditions{cold}, side by side")
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(run, name, texts[name], folder, names, expected)
                   for name, (names, expected) in runs.items()}
        found = {name: future.result() for name, future in futures.items()}
    for name, values in found.items():
        log(f"{name}: " + ", ".join(f"{key} {value:.5g}" for key, value in values.items()))

    return Blocks(found, {
        bias: tuple(parameters(found["comparator"], found["ramp"], found["hold"], conditions, condition, bias,
                               biases_ua[0]) for condition in ("trim", "corner"))
        for bias in biases_ua})
