import pytest

from spiketime import blocks, frame, model


class Conditions:
    vref_trim = 0.77
    vref_bottom = 0.8
    vref_top = 1.2


IDEAL = {
    "vref_trim": 0.77, "vref_bottom": 0.8, "vref_top": 1.2, "slope": 0.25e6, "ramp_start": 0.0,
    "delay_low": 0.0, "delay_high": 0.0, "open_delay": 0.0, "held_offset": 0.0, "held_gain": 0.0, "settle_residue": 0.0,
    "settle_time": 25.0, "droop_low": 0.0, "droop_high": 0.0, "coupling_low": 0.0, "coupling_high": 0.0,
}


# Block figures

def test_figures_reads_named_values():
    text = "note\ndelay_ns = 12.5\nother = 3\ndelay_trim_ns = -1.25e+01\n"
    assert blocks.figures(text, ("delay_ns", "delay_trim_ns")) == {"delay_ns": 12.5, "delay_trim_ns": -12.5}


def test_figures_fails_on_missing_garbled_or_repeated_values():
    with pytest.raises(blocks.BlockError):
        blocks.figures("delay_ns = 1\n", ("delay_ns", "delay_trim_ns"))
    with pytest.raises(blocks.BlockError):
        blocks.figures("delay_ns = 1.2.3\ndelay_trim_ns = 1\n", ("delay_ns", "delay_trim_ns"))
    with pytest.raises(blocks.BlockError):
        blocks.figures("delay_ns = 1\ndelay_ns = 2\n", ("delay_ns",))


def test_guard_points_rise_and_windows_must_not_overlap():
    text = blocks.guard([(10, 10.1, 0.05), (10.1, 10.12, 0.01)])
    times = [float(item.split("n")[0]) for item in text[4:-1].split(" 0 ") if item.strip() not in ("", "0")]
    assert times == sorted(set(times))
    assert times[0] == pytest.approx(10) and times[-1] == pytest.approx(10.12)
    with pytest.raises(blocks.BlockError):
        blocks.guard([(10, 12, 0.1), (11, 13, 0.1)])


def block_figures():
    offset = {"delay_low_corner_ns": 12.0, "delay_high_corner_ns": 14.0, "delay_low_trim_ns": 10.0,
              "delay_high_trim_ns": 9.0}
    ramp = {"slope_corner_v_per_us": 0.26, "slope_trim_v_per_us": 0.24, "start_corner_mv": 20.0,
            "start_trim_mv": 18.0}
    hold = {"held_low_mv": 1.0, "held_high_mv": 3.0, "step_residue_mv": 0.4, "coupling_low_mv": 0.8,
            "coupling_high_mv": -1.0, "droop_low_mv_per_us": 0.0,
            "droop_high_mv_per_us": -2.0, "open_delay_ns": 1.5}
    return offset, ramp, hold


def test_parameters_take_each_condition_and_sign():
    offset, ramp, hold = block_figures()
    corner = blocks.parameters(offset, ramp, hold, Conditions, at_trim=False)
    trimmed = blocks.parameters(offset, ramp, hold, Conditions, at_trim=True)
    assert corner["slope"] == pytest.approx(0.26e6) and trimmed["slope"] == pytest.approx(0.24e6)
    assert corner["ramp_start"] == pytest.approx(0.020) and trimmed["ramp_start"] == pytest.approx(0.018)
    assert (corner["delay_low"], corner["delay_high"]) == (12.0, 14.0)
    assert (trimmed["delay_low"], trimmed["delay_high"]) == (10.0, 9.0)
    assert corner["held_offset"] == pytest.approx(1e-3)
    # 3 mV read 25 ns into a hold that falls 2 mV/us, so 3.05 mV at the opening
    assert blocks.HELD_READ == 25.0
    assert corner["held_gain"] == pytest.approx((3.05e-3 - 1e-3) / 0.4)
    assert corner["droop_high"] == pytest.approx(-2e3)
    assert corner["settle_residue"] == pytest.approx(1e-3)
    # The high case steps down 0.4 V and drops 1 mV less 0.15 mV of droop
    assert corner["coupling_low"] == pytest.approx(2e-3)
    assert corner["coupling_high"] == pytest.approx(0.85e-3 / 0.4)


# Point bench output

LINE = "conversion {index} vin 1.000000 t0 4387.5000 open {t_open} code 16 held 1.0010000 valid {valid}"


def test_parse_conversions_reads_each_line():
    text = "\n".join([LINE.format(index=0, t_open="5187.5000", valid=1),
                      LINE.format(index=1, t_open="-1.0000", valid=0)])
    first, second = model.parse_conversions(text, 2)
    assert first["t0"] == pytest.approx(4387.5e-9) and first["t_open"] == pytest.approx(5187.5e-9)
    assert first["valid"] and not second["valid"] and second["t_open"] is None


def test_parse_conversions_fails_on_missing_or_garbled_lines():
    with pytest.raises(model.ModelError):
        model.parse_conversions(LINE.format(index=0, t_open="5187.5", valid=1), 2)
    with pytest.raises(model.ModelError):
        model.parse_conversions("conversion 0 vin x", 1)
    with pytest.raises(model.ModelError):
        model.parse_conversions("", 1)


def result(error, valid=True):
    return (0, 0.8, None, 0, 0.8, error, valid)


def test_verdict_takes_the_worst_in_either_order():
    assert model.verdict([result(1.0), result(-7.0)]) == (0, 7.0)
    assert model.verdict([result(-7.0), result(1.0)]) == (0, 7.0)
    assert model.verdict([result(5.9), result(-2.0)]) == (1, 5.9)
    assert model.verdict([result(0.5), result(0.5, valid=False)])[0] == 0
    with pytest.raises(model.ModelError):
        model.verdict([])


# The model itself, with known parameters

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return tmp_path_factory.mktemp("model"), model.build(tmp_path_factory.mktemp("build"))


def run_model(program, changes, offset=15, slope=32, inputs=(0.8, 1.2), table=None):
    folder, compiled = program
    parameters = dict(IDEAL, **changes)
    name = "case" + str(abs(hash(tuple(sorted(changes.items())))))
    return model.Model(compiled, folder, parameters, name).convert(offset, slope, list(inputs), table)


def crossing_mv(conversion):
    return (conversion["t_open"] - frame.ideal_opening(conversion["t0"], conversion["vin"])) * frame.SLOPE * 1e3


def test_ideal_model_opens_at_the_ideal_instant(program):
    for conversion in run_model(program, {}):
        assert crossing_mv(conversion) == pytest.approx(0.0, abs=0.01)


def test_delay_and_slope_move_the_opening(program):
    # 4 ns of delay is 1 mV late at both ends
    late = run_model(program, {"delay_low": 4.0, "delay_high": 4.0})
    assert [crossing_mv(c) for c in late] == pytest.approx([1.0, 1.0], abs=0.01)

    # A ramp 1 % fast crosses 1.2 V 4 mV early; one slope code lower is 0.27 % slower
    fast = run_model(program, {"slope": 0.2525e6})
    assert crossing_mv(fast[1]) == pytest.approx(-400 / 101, abs=0.02)
    slower = run_model(program, {}, slope=31)
    assert crossing_mv(slower[1]) == pytest.approx(400 / 367, abs=0.02)

    # 8 ns more delay at the top end only is 2 mV late there
    tilted = run_model(program, {"delay_high": 8.0})
    assert [crossing_mv(c) for c in tilted] == pytest.approx([0.0, 2.0], abs=0.01)

    # One offset code lower starts the ramp 2 mV low, so both ends read 2 mV late
    lower = run_model(program, {}, offset=14)
    assert [crossing_mv(c) for c in lower] == pytest.approx([2.0, 2.0], abs=0.01)


def test_held_value_terms(program):
    table = list(range(32))
    inputs = [frame.step_centre(0), frame.step_centre(31)]

    exact = run_model(program, {}, inputs=inputs, table=table)
    assert [c["held"] for c in exact] == pytest.approx([0.8, 1.2], abs=1e-6)
    assert all(c["valid"] for c in exact)

    # Offset everywhere, gain term only at the top
    shifted = run_model(program, {"held_offset": 2e-3, "held_gain": 0.01}, inputs=inputs, table=table)
    assert [c["held"] for c in shifted] == pytest.approx([0.802, 1.206], abs=1e-6)

    # A falling hold: 1 mV/us over the 1.85 us from a step-0 opening to clock 74
    drooping = run_model(program, {"droop_low": -1e3, "droop_high": -1e3}, inputs=inputs, table=table)
    assert drooping[0]["held"] == pytest.approx(0.8 - 1.8e-3, abs=0.1e-3)
    assert drooping[1]["held"] == pytest.approx(1.2 - 0.3e-3, abs=0.1e-3)


def test_settling_residue_follows_the_last_step(program):
    # Entry 0 at step 0 and entry 31 from step 1, opened 25 ns after that step
    table = [0] + [31] * 31
    residue = 0.01
    conversion, = run_model(program, {"settle_residue": residue}, inputs=[frame.step_centre(1)], table=table)
    assert conversion["held"] == pytest.approx(1.2 - 0.4 * residue, abs=0.2e-3)


def test_table_steps_after_the_opening_reach_the_held_value(program):
    # Opened on entry 31 at step 15, then the table falls to entry 0 from step 16
    table = [31] * 16 + [0] * 16
    conversion, = run_model(program, {"coupling_high": 0.01}, inputs=[frame.step_centre(15)], table=table)
    assert conversion["held"] == pytest.approx(1.2 - 0.4 * 0.01, abs=0.05e-3)
    still, = run_model(program, {"coupling_low": 0.01}, inputs=[frame.step_centre(15)], table=table)
    assert still["held"] == pytest.approx(1.2, abs=0.05e-3)


# Slope drift

def test_slope_drift_has_the_corner_over_the_trim_conditions():
    assert model.slope_drift_pct({"slope": 0.25e6}, {"slope": 0.2525e6}) == pytest.approx(1.0)
    assert model.slope_drift_pct({"slope": 0.2525e6}, {"slope": 0.25e6}) == pytest.approx(-0.990099, rel=1e-5)


def test_slope_drift_fails_on_a_missing_or_non_positive_slope():
    with pytest.raises(model.ModelError):
        model.slope_drift_pct({"slope": 0.0}, {"slope": 0.25e6})
    with pytest.raises(model.ModelError):
        model.slope_drift_pct({"slope": 0.25e6}, {"slope": float("nan")})
    with pytest.raises(KeyError):
        model.slope_drift_pct({}, {"slope": 0.25e6})


# Ramp deck split by condition

def test_ramp_deck_splits_into_one_pass_a_condition():
    body = blocks.bench_body(blocks.RAMP_DECK)
    corner = blocks.ramp_condition_body(body, "corner")
    trim = blocks.ramp_condition_body(body, "trim")
    assert "let k = 0\nwhile k < 1\n" in corner and "let k = 1\ntran 0.5n 1n\nwhile k < 2\n" in trim
    assert 'echo "slope_corner_v_per_us = $&slope_corner_v_per_us"' in corner
    assert "slope_trim" not in corner.split(".control")[1].split("let k = k + 1")[1]
    assert 'echo "start_trim_mv = $&start_trim_mv"' in trim and "$slope_corner" not in trim
    for text in (corner, trim):
        assert text.rstrip().endswith(".endc\n.end") and "slope_drift_pct" not in text


def test_ramp_deck_split_fails_on_a_changed_deck_or_an_unknown_condition():
    body = blocks.bench_body(blocks.RAMP_DECK)
    with pytest.raises(blocks.BlockError):
        blocks.ramp_condition_body(body.replace("while k < 2", "while k < 3"), "corner")
    with pytest.raises(blocks.BlockError):
        blocks.ramp_condition_body(body.replace("let slope_corner_v_per_us = $slope_corner\n", ""), "trim")
    with pytest.raises(blocks.BlockError):
        blocks.ramp_condition_body(body, "hot")
