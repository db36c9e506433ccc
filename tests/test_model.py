import math

import pytest

from spiketime import blocks, frame, model
from spiketime import deck as deck_helpers


class Conditions:
    vref_trim = 0.77
    vref_bottom = 0.8
    vref_top = 1.2


IDEAL = {
    "vref_trim": 0.77, "vref_bottom": 0.8, "vref_top": 1.2, "slope": 0.25e6, "slope_step": 0.25e6 / 368,
    "ramp_start": 0.0, "ramp_lead": 0.0, "delay_low": 0.0, "delay_high": 0.0, "open_delay": 0.0, "held_offset": 0.0,
    "held_gain": 0.0, "settle_residue": 0.0, "settle_time": 25.0, "settle_tau": 3.0, "droop_low": 0.0,
    "droop_high": 0.0, "coupling_low": 0.0, "coupling_high": 0.0,
}


# Block figures

def test_figures_reads_named_values():
    text = "note\ndelay_ns = 12.5\nother = 3\ndelay_trim_ns = -1.25e+01\n"
    assert blocks.figures(text, ("delay_ns", "delay_trim_ns")) == {"delay_ns": 12.5, "delay_trim_ns": -12.5}


@pytest.mark.parametrize("text", [
    "delay_ns = 1\n",
    "delay_ns = 1.2.3\ndelay_trim_ns = 1\n",
    "delay_ns = 1\ndelay_ns = 2\ndelay_trim_ns = 1\n",
    "delay_ns = nan\ndelay_trim_ns = 1\n",
    "delay_ns = inf\ndelay_trim_ns = 1\n",
])
def test_figures_fails_on_missing_garbled_repeated_or_infinite_values(text):
    with pytest.raises(blocks.BlockError):
        blocks.figures(text, ("delay_ns", "delay_trim_ns"))


def test_guard_points_rise_and_windows_must_not_overlap():
    text = blocks.guard([(10, 10.1, 0.05), (10.1, 10.12, 0.01)])
    times = [float(item.split("n")[0]) for item in text[4:-1].split(" 0 ") if item.strip() not in ("", "0")]
    assert times == sorted(set(times))
    assert times[0] == pytest.approx(10) and times[-1] == pytest.approx(10.12)
    with pytest.raises(blocks.BlockError):
        blocks.guard([(10, 12, 0.1), (11, 13, 0.1)])


def test_bias_names():
    assert blocks.bias_tag(8.0) == "8u0" and blocks.bias_tag(11.5) == "11u5"
    assert blocks.named("delay_low_ns", "trim", 11.5) == "delay_low_ns_trim_11u5"


# One instance of each block, its cases one after another

def test_comparator_run_holds_one_comparator_through_every_case():
    body = blocks.comparator_body(1.8, 27)
    assert len([line for line in body.splitlines() if line.endswith(" comparator")]) == 1
    control = body.split(".control")[1]
    assert control.count("\ntran ") == 8 and control.count("reset") == 8
    corner, trim = control.split("alterparam vdd = 1.8")
    assert "option temp" not in corner and trim.count("option temp = 27") == 4
    for condition in blocks.CONDITIONS:
        for bias in blocks.BIAS_BOUNDS_UA:
            for side in blocks.COMPARATOR_INPUTS:
                assert f'echo "delay_{side}_ns_{condition}_{blocks.bias_tag(bias)} = ' in control
    assert "alterparam bias = 8.0000e-06" in corner and "alterparam bias = 1.1500e-05" in trim


def test_comparator_run_ends_each_case_after_its_crossing():
    assert blocks.comparator_stop(0.8) < 500 < 2000 < blocks.comparator_stop(1.2)
    assert blocks.ideal_crossing(0.8) == pytest.approx(blocks.RAMP_RELEASE + 80)


def test_hold_run_holds_one_ladder_sampler_and_buffer_through_every_case():
    body = blocks.hold_body(1.8, 27)
    for cell in ("ladder", "sampler", "buffer"):
        assert len([line for line in body.splitlines() if line.endswith(f" {cell}") and line[0] in "X+"]) == 1
    control = body.split(".control")[1]
    assert control.count("\ntran ") == control.count("reset") == 4 + 4 + 1
    assert control.split("alterparam vdd = 1.8")[1].count("option temp = 27") == 1
    assert ".option klu" in body


def test_hold_cases_read_the_tap_that_they_hold():
    cases = {case.name: case for case in blocks.hold_cases("corner", True)}
    assert not cases["low"].held_high and cases["high"].held_high
    assert cases["step"].held_high and cases["tau"].held_high
    assert cases["step"].step_at == blocks.TRIP - blocks.STEP_LEAD
    assert cases["tau"].step_at == blocks.TRIP - blocks.TAU_LEAD


def test_droop_and_the_trim_opening_are_read_at_the_first_bias_only():
    assert "high_droop_mv_per_us_corner_8u0" in blocks.hold_figures("corner", 8.0, True)
    later = blocks.hold_figures("corner", 11.5, False)
    assert "high_coupling_mv_corner_11u5" in later and not any("droop" in name for name in later)
    assert all(case.stop == blocks.COUPLING_STOP for case in blocks.hold_cases("corner", False)[:2])
    assert blocks.hold_figures("trim", 8.0, True) == ("low_held_error_mv_trim_8u0", "low_open_delay_ns_trim_8u0")
    assert blocks.hold_figures("trim", 11.5, False) == ()


# Ramp deck, run whole

class Header:
    def __init__(self, folder, text):
        self.header = folder / "header.spice"
        self.header.write_text(text)
        self.netlist = folder / "cells.spice"


def test_ramp_deck_is_run_whole_with_the_header_and_cells(tmp_path):
    conditions = Header(tmp_path, "* corner\n.param vdd=1.62\n.param vref_top=1.2\n")
    text = blocks.ramp_deck_text("* Ramp slope drift\nV1 a 0 {vdd}\n.control\nrun\n.endc\n.end\n", conditions, "kit.spice")
    lines = text.splitlines()
    assert lines[0] == "* Ramp slope drift"
    assert lines[1:4] == [f".include {conditions.header}", f".include {conditions.netlist}", ".include kit.spice"]
    assert lines[-1] == ".end" and "V1 a 0 {vdd}" in lines and ".param vdd=1.62" not in lines


def test_ramp_deck_defaults_give_way_to_the_corner(tmp_path):
    conditions = Header(tmp_path, "* corner\n.param vdd=1.62\n.param vref_top=1.2\n")
    text = blocks.ramp_deck_text("* Ramp\n.param vdd=1.8\nV1 a 0 {vdd}\n.end\n", conditions, "kit.spice")
    lines = text.splitlines()
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8")
    assert ".param vref_top=1.2" not in lines and lines[-1] == ".end"


@pytest.mark.parametrize("deck", ["V1 a 0 1\n.end\n", "* Ramp\nV1 a 0 1\n"])
def test_ramp_deck_without_title_or_end_fails(tmp_path, deck):
    with pytest.raises(blocks.BlockError):
        blocks.ramp_deck_text(deck, Header(tmp_path, "* corner\n"), "kit.spice")


def test_cold_ramp_text_switches_on_the_third_run_at_its_temperature():
    text = "* Ramp\n.param cold_run = 0\n.param cold_temp = 0\n.end\n"
    lines = blocks.cold_ramp_text(text, -5.5).splitlines()
    assert ".param cold_run = 1" in lines and ".param cold_temp = -5.5" in lines
    assert ".param cold_run = 0" not in lines and ".param cold_temp = 0" not in lines


def test_the_ramp_deck_has_the_cold_run_lines_that_the_model_sets():
    text = blocks.cold_ramp_text(blocks.RAMP_DECK.read_text(), 0)
    assert ".param cold_run = 1" in text.splitlines()


@pytest.mark.parametrize("text", ["* Ramp\n.param cold_temp = 0\n.end\n",
                                  "* Ramp\n.param cold_run = 0\n.param cold_run = 0\n.param cold_temp = 0\n.end\n",
                                  "* Ramp\n.param cold_run=0\n.param cold_temp = 0\n.end\n"])
def test_cold_ramp_text_fails_without_exactly_one_line_of_each(text):
    with pytest.raises(blocks.BlockError):
        blocks.cold_ramp_text(text, 0)


STUB = """* Ramp run stub
V1 a 0 1
R1 a 0 1k
.control
op
echo "slope_corner_v_per_us = 0.2487"
echo "slope_trim_v_per_us = 0.2493"
echo "start_corner_mv = 18.33"
echo "start_trim_mv = 17.86"
echo "slope_drift_pct = -0.2491"
echo "slope_corner_code40_v_per_us = 0.2541"
echo "slope_trim_code40_v_per_us = 0.2547"
.endc
.end
"""


def test_run_reads_the_ramp_figures_of_a_stub_deck(tmp_path):
    found = blocks.run("ramp", STUB, tmp_path, blocks.RAMP_FIGURES)
    assert found["slope_corner_code40_v_per_us"] == pytest.approx(0.2541)
    assert found["start_trim_mv"] == pytest.approx(17.86)


def test_run_fails_on_a_missing_figure_an_error_or_the_wrong_temperature(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run("ramp", STUB.replace('echo "slope_trim_code40_v_per_us = 0.2547"\n', ""), tmp_path,
                   blocks.RAMP_FIGURES)
    with pytest.raises(blocks.BlockError):
        blocks.run("ramp", STUB.replace("op\n", "op\nquit 1\n"), tmp_path, blocks.RAMP_FIGURES)
    deck = STUB.replace("op\n", "op\noption temp = 85\nop\n")
    assert blocks.run("ramp", deck, tmp_path, blocks.RAMP_FIGURES, temperatures=[27, 85])
    with pytest.raises(blocks.BlockError):
        blocks.run("ramp", deck, tmp_path, blocks.RAMP_FIGURES, temperatures=[27, 27])


def ramp_figures():
    return {"slope_corner_v_per_us": 0.26, "slope_trim_v_per_us": 0.24, "start_corner_mv": 20.0,
            "start_trim_mv": 18.0, "slope_drift_pct": 8.33, "slope_corner_code40_v_per_us": 0.2652,
            "slope_trim_code40_v_per_us": 0.2416}


def test_ramp_parameters_take_the_slope_law_from_two_codes():
    corner = blocks.ramp_parameters(ramp_figures(), "corner")
    trimmed = blocks.ramp_parameters(ramp_figures(), "trim")
    assert corner["slope"] == pytest.approx(0.26e6) and trimmed["slope"] == pytest.approx(0.24e6)
    # Codes 32 to 40 add 5.2 and 1.6 mV/us, so 650 and 200 V/s a code
    assert corner["slope_step"] == pytest.approx(650.0) and trimmed["slope_step"] == pytest.approx(200.0)
    # 20 mV at 0.26 V/us is 76.9 ns of ramp
    assert corner["ramp_start"] == pytest.approx(0.020) and corner["ramp_lead"] == pytest.approx(76.923, abs=1e-3)
    assert trimmed["ramp_lead"] == pytest.approx(75.0)


@pytest.mark.parametrize("change", [
    {"slope_trim_code40_v_per_us": 0.24}, {"slope_trim_code40_v_per_us": 0.23}, {"slope_trim_v_per_us": 0.0},
    {"start_trim_mv": -1.0},
])
def test_ramp_parameters_fail_on_a_flat_falling_or_negative_reading(change):
    with pytest.raises(blocks.BlockError):
        blocks.ramp_parameters(dict(ramp_figures(), **change), "trim")


def test_settling_takes_the_early_residue_and_its_decay():
    # 0.4 mV at 15 ns and 0.05 mV at 25 ns: a factor of 8 in 10 ns
    early, tau = blocks.settling(stepped_mv=1.05, settled_mv=1.0, tau_stepped_mv=1.4)
    assert early == pytest.approx(-0.4) and tau == pytest.approx(10 / math.log(8))
    # The sign follows the early residue, and the decay the magnitudes
    early, tau = blocks.settling(stepped_mv=0.95, settled_mv=1.0, tau_stepped_mv=0.6)
    assert early == pytest.approx(0.4) and tau == pytest.approx(10 / math.log(8))
    # A late residue below the floor counts as the floor
    early, tau = blocks.settling(stepped_mv=1.0, settled_mv=1.0, tau_stepped_mv=1.4)
    assert tau == pytest.approx(10 / math.log(0.4 / blocks.RESIDUE_FLOOR_MV))


def test_settling_fails_when_the_residue_grows():
    with pytest.raises(blocks.BlockError):
        blocks.settling(stepped_mv=1.5, settled_mv=1.0, tau_stepped_mv=1.2)


def hold_figures(bias):
    tag = blocks.bias_tag(bias)
    values = {"low_held_error_mv": 1.0, "high_held_error_mv": 3.0, "low_coupling_mv": 0.8, "high_coupling_mv": -1.0,
              "low_droop_mv_per_us": 0.0, "high_droop_mv_per_us": -2.0, "low_open_delay_ns": 1.5,
              "high_open_delay_ns": 1.5, "step_held_error_mv": 3.4, "step_open_delay_ns": 1.5,
              "tau_held_error_mv": 6.2, "tau_open_delay_ns": 1.5}
    found = {f"{name}_corner_{tag}": value for name, value in values.items()}
    found[f"low_held_error_mv_trim_{tag}"] = 5.0
    found[f"low_open_delay_ns_trim_{tag}"] = 0.9
    return found


def test_parameters_take_each_condition_and_sign():
    comparator = {"delay_low_ns_corner_8u0": 12.0, "delay_high_ns_corner_8u0": 14.0, "delay_low_ns_trim_8u0": 10.0,
                  "delay_high_ns_trim_8u0": 9.0}
    hold = hold_figures(8.0)
    corner = blocks.parameters(comparator, ramp_figures(), hold, Conditions, "corner", 8.0, 8.0)
    trimmed = blocks.parameters(comparator, ramp_figures(), hold, Conditions, "trim", 8.0, 8.0)
    assert (corner["delay_low"], corner["delay_high"]) == (12.0, 14.0)
    assert (trimmed["delay_low"], trimmed["delay_high"]) == (10.0, 9.0)
    assert corner["open_delay"] == 1.5 and trimmed["open_delay"] == 0.9
    assert corner["slope"] == pytest.approx(0.26e6) and trimmed["slope"] == pytest.approx(0.24e6)
    assert corner["held_offset"] == pytest.approx(1e-3)
    # 3 mV read 25 ns into a hold that falls 2 mV/us, so 3.05 mV at the opening
    assert blocks.HELD_READ == 25.0
    assert corner["held_gain"] == pytest.approx((3.05e-3 - 1e-3) / 0.4)
    assert corner["droop_high"] == pytest.approx(-2e3)
    # The step case settles 0.4 mV high at 25 ns, the tau case 3.2 mV high at 15 ns
    assert corner["settle_residue"] == pytest.approx(-3.2e-3 / 0.4)
    assert corner["settle_tau"] == pytest.approx(10 / math.log(8))
    assert corner["settle_time"] == pytest.approx(blocks.TAU_LEAD + 1.5)
    # The high case steps down 0.4 V and drops 1 mV less 0.15 mV of droop
    assert corner["coupling_low"] == pytest.approx(2e-3)
    assert corner["coupling_high"] == pytest.approx(0.85e-3 / 0.4)
    # Held values after the opening are the corner's in both sets
    for name in ("held_offset", "held_gain", "settle_residue", "settle_tau", "droop_low", "coupling_high"):
        assert trimmed[name] == corner[name]


def test_second_bias_takes_the_droop_and_trim_opening_of_the_first():
    first = hold_figures(8.0)
    second = {key: value for key, value in hold_figures(11.5).items()
              if "_corner_" in key and "droop" not in key}
    second["high_coupling_mv_corner_11u5"] = -2.0
    comparator = {f"delay_{side}_ns_{condition}_{tag}": 10.0 for side in ("low", "high")
                  for condition in ("corner", "trim") for tag in ("8u0", "11u5")}
    hold = {**first, **second}
    trimmed = blocks.parameters(comparator, ramp_figures(), hold, Conditions, "trim", 11.5, 8.0)
    corner = blocks.parameters(comparator, ramp_figures(), hold, Conditions, "corner", 11.5, 8.0)
    assert trimmed["open_delay"] == 0.9 and corner["open_delay"] == 1.5
    assert corner["droop_high"] == pytest.approx(-2e3)
    # 2 mV down less 0.15 mV of the first bias's droop
    assert corner["coupling_high"] == pytest.approx(1.85e-3 / 0.4)
    with pytest.raises(KeyError):
        blocks.parameters(comparator, ramp_figures(), hold, Conditions, "corner", 11.5, 11.5)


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


def test_slope_law_takes_the_measured_step_a_code(program):
    # A code 1 % of the slope: code 33 crosses 1.2 V 4 mV early, and a flat law not at all
    steep = run_model(program, {"slope_step": 2500.0}, slope=33)
    assert crossing_mv(steep[1]) == pytest.approx(-400 / 101, abs=0.02)
    flat = run_model(program, {"slope_step": 0.0}, slope=33)
    assert crossing_mv(flat[1]) == pytest.approx(0.0, abs=0.01)


def test_slope_code_turns_the_ramp_about_its_lead(program):
    # At code 40 the ramp is 8 x 2500 V/s steeper and has risen for 76 ns at t0,
    # so it is 1.52 mV higher there and crosses 1.2 V 1.52 mV / 0.27 V/us sooner
    changes = {"slope_step": 2500.0, "ramp_start": 0.019}
    turned = run_model(program, dict(changes, ramp_lead=76.0), slope=40, inputs=[1.2])
    pivot = run_model(program, dict(changes, ramp_lead=0.0), slope=40, inputs=[1.2])
    assert (pivot[0]["t_open"] - turned[0]["t_open"]) * 1e9 == pytest.approx(1.52 / 0.27, abs=0.01)
    same = run_model(program, dict(changes, ramp_lead=76.0), slope=32, inputs=[1.2])
    base = run_model(program, dict(changes, ramp_lead=0.0), slope=32, inputs=[1.2])
    assert same[0]["t_open"] == pytest.approx(base[0]["t_open"], abs=1e-12)


@pytest.mark.parametrize("tau, fraction", [(5.0, 0.01 * math.exp(-2)), (10.0, 0.01 * math.exp(-1))])
def test_settling_decays_from_its_anchor_with_its_time_constant(program, tau, fraction):
    # Entry 0 at step 0 and entry 31 from step 1, opened 25 ns after that step,
    # 10 ns after the anchor of the residue
    table = [0] + [31] * 31
    changes = {"settle_residue": 0.01, "settle_time": 15.0, "settle_tau": tau}
    conversion, = run_model(program, changes, inputs=[frame.step_centre(1)], table=table)
    assert conversion["held"] == pytest.approx(1.2 - 0.4 * fraction, abs=0.05e-3)


def test_trim_readings_do_not_depend_on_held_value_parameters(program):
    folder, compiled = program
    after = {"held_offset": 0.01, "held_gain": 0.1, "settle_residue": 0.5, "settle_tau": 20.0, "droop_low": 1e4,
             "droop_high": -1e4, "coupling_low": 0.1, "coupling_high": -0.1}
    readings = []
    for name, changes in (("plain", {"delay_high": 6.0}), ("held", dict(after, delay_high=6.0))):
        unit = model.Model(compiled, folder, dict(IDEAL, **changes), f"trim_{name}")
        readings.append([unit.reading(15, 32, vin).error_mv for vin in (0.8, 1.2)])
    assert readings[0] == readings[1] and readings[0][1] == pytest.approx(1.5, abs=0.01)


# Bias bounds

def test_sample_passes_only_at_both_bounds_with_the_worse_error():
    assert model.combine([(1, 2.0), (0, 7.0)]) == (0, 7.0)
    assert model.combine([(0, 7.0), (1, 2.0)]) == (0, 7.0)
    assert model.combine([(1, 5.9), (1, 2.0)]) == (1, 5.9)
    assert model.combine([(1, 2.0), (1, 5.9)]) == (1, 5.9)
    with pytest.raises(model.ModelError):
        model.combine([])


def test_block_runs_reach_the_deck_helpers():
    assert blocks.deck is deck_helpers and callable(blocks.deck.kit_cells)
