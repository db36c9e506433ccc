"""Whole-unit bench"""

import argparse
import concurrent.futures
import re
import subprocess
import sys
import time

from . import blocks, frame, measure, model, rawfile, tables, times, trim
from .deck import (STEP, STRESS_TABLE, TABLE, BenchError, bits, check_run, deck_text, edge_time,
                   FIRST_T0_EDGE, guard_source, load_sources, log, next_falling, prepare, pwl,
                   RESET_RELEASE, schedule)
from .session import Session, SimulationError

GATE = "v(xunit.xsampler.gate_s2)"
POINTS = frame.POINTS

# S2's channel charge splits correctly only at steps of about 10 ps across its
# opening, so the point runs hold that step from 16 ns before each ideal
# opening (a 4 mV early crossing) to 6 ns after it.
GUARD_BEFORE = 16e-9
GUARD_AFTER = 6e-9

# Codes below the slope trim at which the 1.2 V crossing is read once more
LOW_CHECK = 8

# Held input source of the input case, charged from a stiff source and floated
# before the sampling phase, so C1's charge comes from it alone
HELD_CAPACITANCE = 20e-12
PRECHARGE_RESISTANCE = 10


class TrimSession:
    """Readings at the trim conditions in one running simulation.

    After each opening the sequencer is reset in a low clock phase, so the next
    conversion starts at clock 68 at once instead of after the rest of the frame.
    The ramp's reference runs on undisturbed, and the reset, sampling and
    auto-zero phases of every conversion keep their full length.
    """

    def __init__(self, conditions, kit, log):
        self.supply = conditions.trim_vdd
        self.codes = (8, 32)
        self.vin = conditions.vref_bottom
        self.readings = 0
        self.measures = 0
        self.known = {}
        self.log = log
        deck = conditions.folder / "trim.sp"
        deck.write_text(deck_text(conditions, kit, self.supply, *self.codes, f"dc {self.vin:g}", "dc 0", "dc 0",
                                  1e-3, [GATE], reset_source="dc 0", top="spiketime_trim",
                                  held_capacitance=HELD_CAPACITANCE))
        self.session = Session(deck, conditions.folder / "trim.log")

        # Run at the trim temperature; the header's .temp holds the corner's
        self.session.command(f"option temp={conditions.trim_temp:g}")

        # Release the reset after start-up, then let one conversion go by unread
        self.session.run_until(RESET_RELEASE, f"tran {STEP} 1e-3")
        self.session.command(f"alter vrst dc={self.supply:g}")
        self.t0 = edge_time(FIRST_T0_EDGE)
        self.now = RESET_RELEASE
        self._convert(self.vin)

    def _run(self, when):
        self.session.run_until(when, "")
        self.now = when

    def _convert(self, vin):
        """Run one conversion from its change point; return the opening or None."""
        period = frame.CLOCK_PERIOD
        t0 = self.t0
        track_rise = t0 - (frame.FRAME_CLOCKS - frame.TRACK_RISE) * period
        arm_fall = t0 + frame.ARM_FALL * period
        window_end = arm_fall + 10e-9

        # Look shortly after the ideal opening first, then up to the end of the window
        t_open = None
        for when in (min(frame.ideal_opening(t0, vin) + 60e-9, window_end), window_end):
            if when > self.now:
                self._run(when)
            t_open = self._opening(track_rise, self.now)
            if t_open is not None:
                break
        self.record_end = self.now

        # Restart at clock 68 in the next low clock phase
        if self.now < arm_fall - period:
            falling = next_falling(self.now + 1e-9)
            self._run(falling + 1e-9)
            self.session.command("alter vrst dc=0")
            self._run(falling + 5e-9)
            self.session.command(f"alter vrst dc={self.supply:g}")
            clock_68 = falling + period / 2
        else:
            clock_68 = t0 + frame.ARM_FALL * period
        self._run(clock_68 + period / 2)
        self.t0 = clock_68 + (frame.FRAME_CLOCKS - frame.ARM_FALL) * period
        return t_open, t0

    def _set(self, offset_code, slope_code, vin):
        supply = self.supply
        if self.codes != (offset_code, slope_code):
            for index, bit in zip(range(5, -1, -1), bits(slope_code, 6)):
                self.session.command(f"alter vtrim_slope{index} dc={bit * supply:g}")
            for index, bit in zip(range(3, -1, -1), bits(offset_code, 4)):
                self.session.command(f"alter vtrim_offset{index} dc={bit * supply:g}")
            self.codes = (offset_code, slope_code)
        if self.vin != vin:
            self.session.command(f"alter vin dc={vin:g}")
            self.vin = vin

    def read(self, offset_code, slope_code, vin):
        """Signed crossing error of one conversion with these codes and this input."""
        self._set(offset_code, slope_code, vin)
        t_open, t0 = self._convert(vin)
        return self._reading(t_open, t0, offset_code, slope_code, vin, "trim reading")

    def read_held(self, offset_code, slope_code, vin):
        """Signed crossing error with the input held on HELD_CAPACITANCE from before the sampling phase."""
        self._set(offset_code, slope_code, vin)

        # Charge the held capacitor stiffly in the half clock before clock 69, then float it
        clock_69 = self.now + frame.CLOCK_PERIOD / 2
        self.session.command("alter rheld = 1e-3")
        self.session.command(f"alter rin = {PRECHARGE_RESISTANCE:g}")
        self._run(clock_69 - 1e-9)
        self.session.command("alter rin = 1e12")
        t_open, t0 = self._convert(vin)
        self.session.command("alter rin = 5k")
        self.session.command("alter rheld = 1e12")
        return self._reading(t_open, t0, offset_code, slope_code, vin, "held input reading")

    def _reading(self, t_open, t0, offset_code, slope_code, vin, name):
        self.readings += 1
        reading = measure.classify_opening(t_open, t0, vin, record_end=self.record_end)
        self.log(f"  {name} {self.readings}: offset {offset_code:2d} slope {slope_code:2d} "
                 f"vin {vin:.4f} V -> {reading!r} at {self.now * 1e6:.2f} us")
        self.known[(offset_code, slope_code, vin, name)] = reading
        return reading

    def _opening(self, start, stop):
        """First fall of the switch gate through half supply in [start, stop), or None."""
        # A failed measure keeps an old vector's value, so each measure gets a new name
        self.measures += 1
        name = f"topen{self.measures}"
        self.session.command(
            f"meas tran {name} when {GATE}={self.supply / 2:g} fall=1 from={start:.6e} to={stop:.6e}",
            allow_errors=True)
        output = self.session.command(f"print {name}", allow_errors=True)
        return parse_print(output, name)

    def close(self):
        self.session.close()


def parse_print(lines, name):
    """Value of 'name = number' in ngspice print output; None where the measure failed."""
    for line in lines:
        match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                return float(match.group(1))
            except ValueError as error:
                raise BenchError(f"cannot read {name} from {line!r}") from error
    text = " ".join(lines)
    if re.search(rf"{name} is not available|no such vector", text, re.I):
        return None
    raise BenchError(f"no value of {name} in {lines!r}")


def run_trim(conditions, kit, log, low_check=LOW_CHECK):
    session = TrimSession(conditions, kit, log)
    try:
        low = conditions.vref_bottom
        high = conditions.vref_top
        offset, slope, history = trim.trim_die(
            lambda offset, slope: session.read(offset, slope, low),
            lambda offset, slope: session.read(offset, slope, high),
        )
        low_reading = session.read(offset, max(slope - low_check, 0), high) if low_check else None

        # Input case: the 0.8 V crossing with the trimmed codes, from a stiff and from a held source. C1's
        # input plate is left at the top of the ramp at clock 68, so the low end draws the most charge.
        stiff = session.known.get((offset, slope, low, "trim reading")) or session.read(offset, slope, low)
        held = session.read_held(offset, slope, low)
        return offset, slope, history, session.readings, low_reading, (stiff, held)
    finally:
        session.close()


def points_deck(conditions, kit, offset_code, slope_code, entries, points, name):
    """Deck that loads one table after power-up and converts its points; returns the deck and its plan."""
    supply = conditions.vdd
    (start, t0_edges), = schedule([len(points)])

    # Serial load, entry 0 and MSB first
    load_source, data_source = load_sources(entries, start, supply)

    # Change vin after each sampling phase, ahead of the next one
    inputs = [frame.step_centre(point) for point in points]
    vin_points = [(0.0, inputs[0])]
    for index in range(1, len(points)):
        change = edge_time(t0_edges[index - 1] - 2) + 5e-9
        vin_points += [(change, inputs[index - 1]), (change + 1e-9, inputs[index])]
    stop = edge_time(t0_edges[-1] + frame.PHI_RAMP_RISE) + 10e-9
    openings = [frame.ideal_opening(edge_time(edge), vin) for vin, edge in zip(inputs, t0_edges)]
    guard = guard_source([(when - GUARD_BEFORE, when + GUARD_AFTER) for when in openings])

    deck = conditions.folder / f"{name}.sp"
    deck.write_text(deck_text(conditions, kit, supply, offset_code, slope_code, pwl(vin_points), load_source,
                              data_source, stop, [GATE, "v(vout)", "v(out_valid)"], guard=guard))
    return deck, list(zip(points, inputs, t0_edges)), stop


def run_points(conditions, kit, offset_code, slope_code, segments, log):
    """Convert the points of each table at the corner, one simulation a table, side by side.

    segments is a list of (name, entries, points); the result maps each name to a list
    of (point, vin, reading, entry, held, error, valid).
    """
    supply = conditions.vdd
    runs = []
    for name, entries, points in segments:
        deck, plan, stop = points_deck(conditions, kit, offset_code, slope_code, entries, points, name)
        raw = conditions.folder / f"{name}.raw"
        log_file = open(conditions.folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "-r", str(raw), str(deck)], cwd=conditions.folder,
                                   stdout=log_file, stderr=subprocess.STDOUT, text=True)
        runs.append((name, entries, plan, raw, log_file, process))
        log(f"{name} run at {conditions.corner}: {len(points)} conversions, {stop * 1e6:.1f} us")

    results = {}
    for name, entries, plan, raw, log_file, process in runs:
        code = process.wait()
        log_file.close()
        check_run(name, code, conditions.folder / f"{name}.log")
        data = rawfile.read_raw(raw)
        time_axis = data["time"]
        results[name] = []
        for point, vin, t0_edge in plan:
            t0 = edge_time(t0_edge)
            reading = measure.read_opening(time_axis, data[GATE], supply / 2, t0, vin)
            entry = entries[frame.step_of_input(vin)]
            sample_time = edge_time(t0_edge + frame.PHI_RAMP_RISE)
            held = measure.value_at(time_axis, data["v(vout)"], sample_time)
            valid = measure.value_at(time_axis, data["v(out_valid)"],
                                     sample_time - frame.CLOCK_PERIOD / 2) > supply / 2
            error = measure.held_error_mv(held, entry, conditions.vref_bottom, conditions.vref_top)
            results[name].append((point, vin, reading, entry, held, error, valid))
    return results


def report(name, results, conditions, log):
    """Print one table's figures; name is empty for the main table."""
    prefix = f"{name}_" if name else ""
    log(f"{name or 'main'} table: point  vin (V)  opening  entry  held (V)  error (mV)  out_valid")
    for point, vin, reading, entry, held, error, valid in results:
        log(f"  {point:5d}  {vin:.5f}  {reading!r:>18}  {entry:5d}  {held:.5f}  {error:+8.3f}  {int(valid)}")
    held_errors = [error for *_, error, _ in results]
    correct = measure.taps_correct([error if valid else float("inf") for *_, error, valid in results],
                                   conditions.vref_bottom, conditions.vref_top)
    print(f"{prefix}taps_correct = {correct}")
    print(f"{prefix}held_error_mv = {measure.worst_abs(held_errors):.3f}")
    if any(reading.clipped for _, _, reading, *_ in results):
        log(f"{prefix}crossing_error_mv is not printed: a point opened at a window edge")
    else:
        print(f"{prefix}crossing_error_mv = {measure.worst_abs([r.signed for _, _, r, *_ in results]):.3f}")


def agreement_mv(transistor, modelled, log):
    """Worst difference of held outputs between the transistor run and the model, point by point."""
    if len(transistor) != len(modelled) or not transistor:
        raise BenchError("the model and the transistor run hold different points")
    differences = []
    log("model against transistors: point  held (V)  model (V)  difference (mV)")
    for (point, _, _, _, held, *_), (model_point, _, _, _, model_held, *_) in zip(transistor, modelled):
        if point != model_point:
            raise BenchError(f"point {point} of the transistor run meets point {model_point} of the model")
        differences.append((model_held - held) * 1e3)
        log(f"  {point:5d}  {held:.5f}  {model_held:.5f}  {differences[-1]:+8.3f}")
    return measure.worst_abs(differences)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--stress-table", default=str(STRESS_TABLE))
    parser.add_argument("--offset-code", type=int, help="skip the trim and use this offset code")
    parser.add_argument("--slope-code", type=int, help="skip the trim and use this slope code")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    conditions, kit = prepare()
    entries = tables.read_table(arguments.table)

    # Trim at the trim conditions
    if arguments.offset_code is None or arguments.slope_code is None:
        log(f"trim at {conditions.trim_vdd:g} V, {conditions.trim_temp:g} C, {conditions.corner} process")
        offset, slope, history, count, low_reading, (stiff, held) = run_trim(conditions, kit, log)
        log(f"trim done: offset {offset}, slope {slope}, {count} readings, {time.monotonic() - started:.0f} s")
        print(f"trim_readings = {count}")
        if low_reading is not None:
            log(f"slope code {max(slope - LOW_CHECK, 0)} ({LOW_CHECK} below the trim) reads {low_reading!r} at 1.2 V")
            if not low_reading.clipped:
                print(f"slope_low8_error_mv = {low_reading.error_mv:.3f}")
        if stiff.clipped or held.clipped:
            raise BenchError(f"the input case clipped: {stiff!r} from the stiff source, {held!r} from the held one")
        print(f"held_input_error_mv = {held.error_mv - stiff.error_mv:.3f}")
    else:
        offset, slope = arguments.offset_code, arguments.slope_code
        log(f"codes given: offset {offset}, slope {slope}")
    print(f"offset_code = {offset}")
    print(f"slope_code = {slope}")

    # Five conversions a table at the corner, with the model's block runs beside them
    stress = tables.read_table(arguments.stress_table)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        block_runs = pool.submit(blocks.run_blocks, conditions, conditions.folder, log)
        results = run_points(conditions, kit, offset, slope,
                             [("points", entries, POINTS), ("fullscale", stress, POINTS)], log)
        found = block_runs.result()
    report("", results["points"], conditions, log)
    report("fullscale", results["fullscale"], conditions, log)

    # Model at this corner with the unit's own codes, at each bias bound; the unit's bias lies between them
    program = model.build(conditions.folder)
    agreements = []
    for bias, (_, corner_parameters) in found.parameters.items():
        name = blocks.bias_tag(bias)
        modelled = model.points(model.Model(program, conditions.folder, corner_parameters, f"corner_{name}"),
                                offset, slope, entries, conditions)
        agreements.append(agreement_mv(results["points"], modelled, log))
        print(f"model_agreement_mv_{name} = {agreements[-1]:.3f}")
    print(f"model_agreement_mv = {max(agreements):.3f}")
    log(f"unit bench took {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, trim.TrimError, measure.MeasureError, rawfile.RawFileError,
            blocks.BlockError, model.ModelError) as error:
        print(f"unit bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        times.report_processor_time(print)
