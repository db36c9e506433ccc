import pytest

from spiketime import measure, transfer


def row(step, error, crossing, corner="slow_hot", tag="8u0"):
    return (corner, tag, "logistic", "after", step, 0.8, 0, 0.8, error, crossing)


def test_a_clipped_reading_is_reported_in_either_order():
    rows = [row(0, 1.0, 2.5), row(1, -3.0, "late"), row(2, 0.5, -4.0)]
    for ordered in (rows, rows[::-1]):
        (worst, crossing, missed, clipped), = transfer.summary(ordered).values()
        assert worst == 3.0 and crossing == 4.0 and missed == []
        assert clipped == [(1, "late")]


def test_crossing_is_none_when_every_reading_is_clipped():
    (_, crossing, _, clipped), = transfer.summary([row(0, 1.0, "early"), row(1, 1.0, "late")]).values()
    assert crossing is None and clipped == [(0, "early"), (1, "late")]


def test_cases_are_kept_apart_by_corner_and_bias():
    found = transfer.summary([row(0, 1.0, 2.0), row(0, 7.0, 1.0, tag="11u5"), row(0, 2.0, 3.0, corner="typical")])
    assert found[("slow_hot", "11u5", "logistic", "after")][2] == [0]
    assert found[("slow_hot", "8u0", "logistic", "after")][:2] == (1.0, 2.0)
    assert found[("typical", "8u0", "logistic", "after")][:2] == (2.0, 3.0)


def test_a_garbled_held_error_fails():
    with pytest.raises(measure.MeasureError):
        transfer.summary([row(0, float("nan"), 1.0)])


class Reading:
    def __init__(self, kind, error_mv=None):
        self.kind = kind
        self.error_mv = error_mv
        self.clipped = kind != "ok"


def test_crossing_of_a_clipped_reading_is_its_kind():
    assert transfer.crossing_of(Reading("ok", -1.25)) == -1.25
    assert transfer.crossing_of(Reading("late")) == "late"
    assert transfer.crossing_of(Reading("early")) == "early"


def test_missing_parameter_set_of_a_bound_fails(tmp_path):
    (tmp_path / "trim_8u0.parameters").write_text("slope 250000\n")
    (tmp_path / "corner_8u0.parameters").write_text("slope 250000\n")
    with pytest.raises(transfer.model.ModelError):
        transfer.bias_tags(tmp_path)
