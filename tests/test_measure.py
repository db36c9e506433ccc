import numpy as np
import pytest

from spiketime import frame, measure


def test_crossings_rising_and_falling_are_not_swapped():
    time = np.linspace(0, 4e-9, 401)
    value = np.where(time < 1e-9, 0.0, np.where(time < 3e-9, 1.8, 0.0))
    value = np.convolve(value, np.ones(11) / 11, mode="same")
    rising = measure.crossings(time, value, 0.9, +1)
    falling = measure.crossings(time, value, 0.9, -1)
    assert rising.size == 1 and falling.size == 1
    assert rising[0] == pytest.approx(1e-9, abs=0.02e-9)
    assert falling[0] == pytest.approx(3e-9, abs=0.02e-9)


def test_crossing_interpolates_a_linear_ramp():
    time = np.array([0.0, 1e-6])
    value = np.array([0.8, 1.05])
    assert measure.crossings(time, value, 1.0, +1)[0] == pytest.approx(0.8e-6, rel=1e-9)


def test_crossings_reject_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, +1)


def frame_record(t0, t_open, supply=1.8):
    """Gate of the sampling switch: high from track until it opens."""
    period = frame.CLOCK_PERIOD
    time = np.arange(t0 - 6 * period, t0 + 70 * period, 0.1e-9)
    gate = np.where((time > t0 - 5 * period) & (time < t_open), supply, 0.0)
    return time, gate


def test_reading_of_a_late_opening_is_positive():
    t0 = 1e-6
    vin = 1.0
    ideal = frame.ideal_opening(t0, vin)
    assert ideal - t0 == pytest.approx(800e-9)
    time, gate = frame_record(t0, ideal + 8e-9)
    reading = measure.read_opening(time, gate, 0.9, t0, vin)
    assert reading.kind == "ok"
    assert reading.error_mv == pytest.approx(2.0, abs=0.05)


def test_reading_of_an_early_opening_is_negative():
    t0 = 1e-6
    time, gate = frame_record(t0, frame.ideal_opening(t0, 1.0) - 4e-9)
    reading = measure.read_opening(time, gate, 0.9, t0, 1.0)
    assert reading.error_mv == pytest.approx(-1.0, abs=0.05)


def test_reading_with_no_trip_is_late():
    t0 = 1e-6
    time, gate = frame_record(t0, t0 + 68 * frame.CLOCK_PERIOD + 1e-9)
    reading = measure.read_opening(time, gate, 0.9, t0, 1.2)
    assert reading.kind == "late" and reading.signed == float("inf")


def test_reading_of_a_trip_at_arm_is_early():
    t0 = 1e-6
    time, gate = frame_record(t0, t0 - 2 * frame.CLOCK_PERIOD + 1e-9)
    reading = measure.read_opening(time, gate, 0.9, t0, 0.8)
    assert reading.kind == "early" and reading.signed == float("-inf")


def test_reading_needs_the_whole_window():
    t0 = 1e-6
    time, gate = frame_record(t0, t0 + 900e-9)
    keep = time < t0 + 30 * frame.CLOCK_PERIOD
    with pytest.raises(measure.MeasureError):
        measure.read_opening(time[keep], gate[keep], 0.9, t0, 0.9)


def test_reading_of_a_short_record_that_holds_the_opening():
    t0 = 1e-6
    time, gate = frame_record(t0, frame.ideal_opening(t0, 0.9) + 4e-9)
    keep = time < t0 + 30 * frame.CLOCK_PERIOD
    reading = measure.read_opening(time[keep], gate[keep], 0.9, t0, 0.9)
    assert reading.error_mv == pytest.approx(1.0, abs=0.05)


def test_worst_abs_in_both_orders():
    assert measure.worst_abs([1.0, -3.0, 2.0]) == 3.0
    assert measure.worst_abs([2.0, -3.0, 1.0]) == 3.0
    assert measure.worst_abs([-0.5, 0.25]) == 0.5
    assert measure.worst_abs([0.25, -0.5]) == 0.5


def test_worst_abs_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([1.0, float("nan")])


def test_held_error_and_taps_correct():
    tap = frame.tap_voltage(24)
    assert tap == pytest.approx(0.8 + 24 * 0.4 / 31)
    assert measure.held_error_mv(tap + 0.003, 24) == pytest.approx(3.0)
    assert measure.held_error_mv(tap - 0.003, 24) == pytest.approx(-3.0)
    # Half a tap is 6.45 mV
    assert measure.taps_correct([6.4, -6.4, 6.5, 0.0, -7.0]) == 3


def test_step_centres_of_the_five_points():
    centres = [frame.step_centre(step) for step in (0, 8, 16, 23, 31)]
    assert centres == pytest.approx([0.80625, 0.90625, 1.00625, 1.09375, 1.19375])
    assert [frame.step_of_input(value) for value in centres] == [0, 8, 16, 23, 31]


def test_value_at_refuses_outside_the_record():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1], [0, 1], 2)
