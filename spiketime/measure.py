"""Figures from simulated waveforms."""

import numpy as np

from . import frame


class MeasureError(ValueError):
    pass


def crossings(time, value, level, direction):
    """Times at which value passes level, rising (+1) or falling (-1), by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, not {direction}")
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t1, t2 = time[index], time[index + 1]
    v1, v2 = value[index], value[index + 1]
    return t1 + (level - v1) * (t2 - t1) / (v2 - v1)


def first_crossing(time, value, level, direction, start, stop):
    """First crossing in [start, stop), or None."""
    times = crossings(time, value, level, direction)
    times = times[(times >= start) & (times < stop)]
    return float(times[0]) if times.size else None


def value_at(time, value, when):
    """Value interpolated at one instant inside the record."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s is outside the record {time[0]:.4g}..{time[-1]:.4g} s")
    return float(np.interp(when, time, np.asarray(value, dtype=float)))


class Reading:
    """One switch opening against its ideal time.

    kind is "ok", "late" (no opening before arm fell at clock 68) or "early"
    (the latch was set at the end of track, so the crossing came before arm rose).
    """

    def __init__(self, kind, error_mv=None, t_open=None):
        if kind not in ("ok", "late", "early"):
            raise MeasureError(f"unknown reading kind {kind}")
        if kind == "ok" and error_mv is None:
            raise MeasureError("an ok reading needs its error")
        self.kind = kind
        self.error_mv = error_mv
        self.t_open = t_open

    @property
    def signed(self):
        """Signed crossing error in mV, late positive, clipped readings as infinities."""
        if self.kind == "late":
            return float("inf")
        if self.kind == "early":
            return float("-inf")
        return self.error_mv

    @property
    def clipped(self):
        return self.kind != "ok"

    def __repr__(self):
        if self.clipped:
            return f"Reading({self.kind})"
        return f"Reading({self.error_mv:+.3f} mV)"


# A latch set by the end of track opens within this time of clock 78.
EARLY_MARGIN = 5e-9


def read_opening(time, gate, half_supply, t0, vin):
    """Classify the switch opening of the conversion whose clock 0 is t0."""
    period = frame.CLOCK_PERIOD
    t_track_rise = t0 - (frame.FRAME_CLOCKS - frame.TRACK_RISE) * period
    t_arm_fall = t0 + frame.ARM_FALL * period
    t_open = first_crossing(time, gate, half_supply, -1, t_track_rise, t_arm_fall + 10e-9)
    return classify_opening(t_open, t0, vin, record_end=float(time[-1]))


def classify_opening(t_open, t0, vin, record_end):
    """Reading of a switch opening at t_open (None where the gate never fell) in the conversion at t0."""
    period = frame.CLOCK_PERIOD
    t_track_fall = t0 - (frame.FRAME_CLOCKS - frame.TRACK_FALL) * period
    t_arm_fall = t0 + frame.ARM_FALL * period
    if t_open is None:
        if record_end < t_arm_fall + 10e-9:
            raise MeasureError("the record ends before the switch opened or the window closed")
        raise MeasureError("the switch never opened, not even when arm fell")
    if t_open >= t_arm_fall:
        return Reading("late", t_open=t_open)
    if t_open < t_track_fall + EARLY_MARGIN:
        return Reading("early", t_open=t_open)
    error = (t_open - frame.ideal_opening(t0, vin)) * frame.SLOPE * 1e3
    return Reading("ok", error_mv=error, t_open=t_open)


def worst_abs(values):
    """Largest magnitude of a list of numbers, as a positive number."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(np.isnan(value) for value in values):
        raise MeasureError("a value is not a number")
    return max(abs(value) for value in values)


def held_error_mv(held, entry, bottom=frame.INPUT_LOW, top=frame.INPUT_HIGH):
    """Held output against the tap of its entry, in mV."""
    return (held - frame.tap_voltage(entry, bottom, top)) * 1e3


def taps_correct(held_errors_mv, bottom=frame.INPUT_LOW, top=frame.INPUT_HIGH):
    """Points within half a tap of their intended tap."""
    half_tap_mv = (top - bottom) / (frame.ENTRIES - 1) / 2 * 1e3
    return sum(1 for error in held_errors_mv if abs(error) < half_tap_mv)
