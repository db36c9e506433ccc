import pytest

from spiketime.measure import Reading
from spiketime.trim import TrimError, refine, search, trim_die


def linear_reader(zero_code, lsb_mv, window_mv=None, calls=None):
    """Error falls by lsb_mv a code and is zero at zero_code (a fraction)."""
    def read(code):
        if calls is not None:
            calls.append(code)
        error = (zero_code - code) * lsb_mv
        if window_mv is not None and error > window_mv:
            return Reading("late")
        if window_mv is not None and error < -window_mv:
            return Reading("early")
        return Reading("ok", error_mv=error)
    return read


@pytest.mark.parametrize("zero_code", [0.2, 3.6, 7.4, 8.0, 11.5, 14.9])
def test_search_finds_the_nearest_code(zero_code):
    code, readings = search(linear_reader(zero_code, 2.0), 4, 2.0)
    assert abs(code - zero_code) <= 0.5
    assert len(readings) <= 3


@pytest.mark.parametrize("estimate", [0.3, 3.0])
def test_search_recovers_from_a_wrong_sensitivity(estimate):
    # The estimate is a factor of about 3 off either way.
    code, readings = search(linear_reader(41.4, 1.0), 6, estimate)
    assert code == 41
    assert len(readings) <= 7


def test_search_of_a_curved_error_still_brackets_zero():
    def read(code):
        return Reading("ok", error_mv=(20.6 - code) * (1.0 + 0.03 * code))
    assert search(read, 6, 1.0)[0] == 21


def test_search_goes_on_past_a_late_reading():
    # A slow die: the mid code reads no trip, yet a higher code is in range.
    code, readings = search(linear_reader(52.3, 1.0, window_mv=8.0), 6, 1.0)
    assert code == 52
    assert readings[32].kind == "late"


def test_search_goes_on_past_an_early_reading():
    code, _ = search(linear_reader(9.2, 1.0, window_mv=8.0), 6, 1.0)
    assert code == 9


def test_search_fails_when_every_code_reads_late():
    with pytest.raises(TrimError):
        search(linear_reader(90.0, 1.0, window_mv=8.0), 6, 1.0)


def test_search_fails_when_every_code_reads_early():
    with pytest.raises(TrimError):
        search(linear_reader(-30.0, 1.0, window_mv=8.0), 6, 1.0)


def test_search_fails_when_the_trip_comes_at_arm():
    def read(code):
        return Reading("early")
    with pytest.raises(TrimError):
        search(read, 4, 2.0)


def test_refine_walks_both_ways():
    assert refine(linear_reader(6.2, 2.0), 4, 4)[0] == 6
    assert refine(linear_reader(6.2, 2.0), 9, 4)[0] == 6


def test_refine_keeps_a_code_that_is_already_best():
    calls = []
    code, _ = refine(linear_reader(5.1, 2.0, calls=calls), 5, 4)
    assert code == 5
    assert calls == [5, 6]


def test_trim_die_meets_both_ends():
    # Ramp start error follows the offset code, slope error follows the slope code.
    def read_offset(offset, slope):
        return Reading("ok", error_mv=(4.3 - offset) * 2.0 - (slope - 32) * 0.05)

    def read_slope(offset, slope):
        return Reading("ok", error_mv=(4.3 - offset) * 2.0 + (41.4 - slope) * 1.0)

    offset, slope, log = trim_die(read_offset, read_slope)
    assert abs(read_offset(offset, slope).error_mv) <= 1.0
    assert abs(read_slope(offset, slope).error_mv) <= 1.0
    stages = [stage for stage, _, _ in log]
    assert stages.index("slope") < stages.index("offset_again") < stages.index("slope_again")
    assert len(log) <= 12


def test_trim_die_reads_each_pair_of_codes_once():
    calls = []

    def read_offset(offset, slope):
        calls.append(("offset", offset, slope))
        return Reading("ok", error_mv=(4.3 - offset) * 2.0 - (slope - 32) * 0.05)

    def read_slope(offset, slope):
        calls.append(("slope", offset, slope))
        return Reading("ok", error_mv=(4.3 - offset) * 2.0 + (41.4 - slope) * 1.0)

    offset, slope, log = trim_die(read_offset, read_slope)
    assert (offset, slope) == (4, 42)
    assert len(calls) == len(set(calls))
    assert len(calls) < len(log)
