import numpy as np
import pytest

from spiketime import current, deck, frame, measure, power, unit


def test_edges_are_one_clock_apart_and_on_rising_clock():
    first = deck.edge_time(1)
    assert first > deck.RESET_RELEASE
    assert first - deck.RESET_RELEASE < frame.CLOCK_PERIOD
    assert deck.edge_time(81) - first == pytest.approx(80 * frame.CLOCK_PERIOD)
    assert (first - 12.55e-9) / frame.CLOCK_PERIOD == pytest.approx(round((first - 12.55e-9) / frame.CLOCK_PERIOD))


def test_next_falling_edge_follows_a_rising_one_by_half_a_clock():
    rising = deck.edge_time(5)
    assert deck.next_falling(rising) == pytest.approx(rising + frame.CLOCK_PERIOD / 2)
    assert deck.next_falling(rising + 13e-9) == pytest.approx(rising + 1.5 * frame.CLOCK_PERIOD)


def test_bits_are_msb_first_and_range_checked():
    assert deck.bits(5, 4) == [0, 1, 0, 1]
    assert deck.bits(32, 6) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(deck.BenchError):
        deck.bits(16, 4)


def test_logic_wave_changes_half_a_clock_before_its_edge():
    text = deck.logic_wave([1, 0], [2, 4], 1.8)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0, 0, 1.8, 1.8, 0]
    assert times[1] == pytest.approx(deck.edge_time(2) - frame.CLOCK_PERIOD / 2)
    assert times[3] == pytest.approx(deck.edge_time(4) - frame.CLOCK_PERIOD / 2)


def test_print_value_is_read_and_a_failed_measure_is_none():
    assert unit.parse_print(["print topen3", "topen3 = 1.250000e-06"], "topen3") == pytest.approx(1.25e-6)
    missing = ["Warning from checkvalid: vector topen4 is not available or has zero length."]
    assert unit.parse_print(missing, "topen4") is None


def test_garbled_print_fails():
    with pytest.raises(deck.BenchError):
        unit.parse_print(["topen5 = 1.2.5e-06"], "topen5")
    with pytest.raises(deck.BenchError):
        unit.parse_print(["something else"], "topen6")


def test_opening_classes_at_the_window_edges():
    t0 = 5e-6
    period = frame.CLOCK_PERIOD
    late = measure.classify_opening(t0 + 68.2 * period, t0, 1.2, record_end=t0 + 70 * period)
    early = measure.classify_opening(t0 - 2 * period + 1e-9, t0, 0.8, record_end=t0 + 70 * period)
    fine = measure.classify_opening(t0 + 4e-9, t0, 0.8, record_end=t0 + 70 * period)
    assert late.kind == "late" and late.signed == float("inf")
    assert early.kind == "early" and early.signed == float("-inf")
    assert fine.error_mv == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.classify_opening(None, t0, 1.0, record_end=t0 + 10 * period)


def test_mean_current_is_positive_when_sourced():
    time = np.linspace(0, 2e-6, 2001)
    drawn = np.where(time < 1e-6, -100e-6, -300e-6)
    assert current.mean_sourced(time, drawn, 0.5e-6, 1.5e-6) == pytest.approx(200e-6, rel=1e-3)
    assert current.mean_sourced(time, -drawn, 0, 1e-6) == pytest.approx(-100e-6, rel=1e-3)


def test_mean_current_window_must_lie_in_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(deck.BenchError):
        current.mean_sourced(time, np.zeros(11), 0.5e-6, 2e-6)


REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           5.369169e-05 2.944565e-06 1.696385e-09 5.663795e-05  23.3%
------------------------------------------------------------------------
Total                1.583194e-04 8.500004e-05 3.762747e-09 2.433232e-04 100.0%
"""


def test_total_power_is_the_last_column_of_the_total_line():
    assert power.parse_total_power(REPORT) == pytest.approx(2.433232e-04)


def test_power_report_without_total_fails():
    with pytest.raises(deck.BenchError):
        power.parse_total_power(REPORT.replace("Total ", "Sum "))
    with pytest.raises(deck.BenchError):
        power.parse_total_power(REPORT.replace("2.433232e-04", "n/a"))


def test_first_edge_after_reset_is_clock_68():
    assert deck.frame_count(1) == frame.ARM_FALL
    assert deck.frame_count(13) == 0


def test_schedule_starts_each_table_after_its_load():
    plan = deck.schedule([5, 5])
    (first_load, first_t0s), (second_load, second_t0s) = plan
    assert first_load == deck.LOAD_FIRST_EDGE
    assert first_t0s[0] == 173
    assert [b - a for a, b in zip(first_t0s, first_t0s[1:])] == [80] * 4
    # The second load begins at clock 75, after the last sample of the first table.
    assert second_load == first_t0s[-1] + frame.TRACK_RISE
    # Its first clean conversion starts at the first clock 75 after the load.
    assert all(deck.frame_count(t0) == 0 for t0 in first_t0s + second_t0s)
    assert second_t0s[0] - frame.FRAME_CLOCKS + frame.TRACK_RISE > second_load + 160
    assert second_t0s[0] - frame.FRAME_CLOCKS * 2 + frame.TRACK_RISE <= second_load + 160


def test_run_check_fails_on_exit_code_or_error_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * deck\nNo. of Data Rows : 10\n")
    deck.check_run("clean", 0, log)
    with pytest.raises(deck.SimulationError):
        deck.check_run("crashed", 1, log)
    log.write_text("Error: unknown subckt: x1\n")
    with pytest.raises(deck.SimulationError):
        deck.check_run("erroneous", 0, log)


def test_load_sources_hold_load_en_for_160_clocks():
    load, data = deck.load_sources([31] + [0] * 31, 2, 1.8)
    values = [float(word) for word in load[4:-1].split()]
    times = values[0::2]
    assert times[1] == pytest.approx(deck.edge_time(2) - frame.CLOCK_PERIOD / 2)
    assert times[3] == pytest.approx(deck.edge_time(162) - frame.CLOCK_PERIOD / 2)
    data_values = [float(word) for word in data[4:-1].split()]
    # Entry 0 is 31, so load_data is high for its five bits and then falls.
    assert data_values[1::2] == [0, 0, 1.8, 1.8, 0]
    assert data_values[6] == pytest.approx(deck.edge_time(7) - frame.CLOCK_PERIOD / 2)


def test_guard_holds_breakpoints_at_its_step_inside_each_window_only():
    text = deck.guard_source([(2e-6, 2.1e-9 + 2e-6), (1e-6, 1e-6 + 0.05e-9)], step=10e-12)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert set(levels) == {0.0}
    assert times == sorted(times)
    assert times[0] == 0.0
    assert times[1] == pytest.approx(1e-6)
    assert len([t for t in times if 1e-6 <= t <= 1.00005e-6 + 1e-15]) == 6
    assert len([t for t in times if 2e-6 <= t]) == 211
    steps = np.diff([t for t in times if t >= 2e-6])
    assert steps == pytest.approx(np.full(210, 10e-12))


def test_guard_refuses_backward_or_overlapping_windows():
    with pytest.raises(deck.BenchError):
        deck.guard_source([(2e-6, 1e-6)])
    with pytest.raises(deck.BenchError):
        deck.guard_source([(1e-6, 2e-6), (1.5e-6, 3e-6)])


def held_row(point, held):
    return (point, 0.8, None, 0, held, 0.0, True)


def test_agreement_takes_the_worst_difference_in_either_order():
    transistor = [held_row(0, 0.8010), held_row(8, 1.1000)]
    modelled = [held_row(0, 0.8005), held_row(8, 1.1030)]
    assert unit.agreement_mv(transistor, modelled, lambda text: None) == pytest.approx(3.0)
    assert unit.agreement_mv(modelled, transistor, lambda text: None) == pytest.approx(3.0)
    assert unit.agreement_mv(transistor[::-1], modelled[::-1], lambda text: None) == pytest.approx(3.0)


def test_agreement_fails_on_unmatched_points():
    with pytest.raises(deck.BenchError):
        unit.agreement_mv([held_row(0, 0.8)], [held_row(8, 0.8)], lambda text: None)
    with pytest.raises(deck.BenchError):
        unit.agreement_mv([held_row(0, 0.8)], [], lambda text: None)


def test_a_failed_flow_fails_the_routed_logic_power(tmp_path, monkeypatch):
    from spiketime import flow

    def failed_run(command, log_path, env=None):
        raise flow.FlowError(f"{command[0]} exited with 2, see {log_path}")

    monkeypatch.setattr(flow, "run", failed_run)
    with pytest.raises(deck.BenchError, match="routed logic power"):
        current.routed_logic_power(tmp_path / "flow", [0] * 32, lambda text: None)


def test_a_flow_without_results_fails_the_routed_logic_power(tmp_path, monkeypatch):
    from spiketime import flow

    monkeypatch.setattr(flow, "run", lambda command, log_path, env=None: "")
    monkeypatch.setattr(flow, "flow_variable", lambda work, name: str(tmp_path / "no_results"))
    with pytest.raises(deck.BenchError, match="missing"):
        current.routed_logic_power(tmp_path / "flow", [0] * 32, lambda text: None)


def test_frame_power_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(deck.BenchError, match="missing"):
        power.frame_power(tmp_path / "power", tmp_path / "no_netlist.v", current.POWER_SCRIPT, [0] * 32)


def test_kit_root_needs_pdk_root(tmp_path):
    with pytest.raises(deck.BenchError, match="PDK_ROOT is not set"):
        deck.kit_root({})
    with pytest.raises(deck.BenchError, match="is missing"):
        deck.kit_root({"PDK_ROOT": str(tmp_path)})
    library = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    library.mkdir(parents=True)
    assert deck.kit_root({"PDK_ROOT": str(tmp_path)}) == library


class FakeConditions:
    header = "header.spice"
    netlist = "cells.spice"
    vref_trim, vref_bottom, vref_top = 0.77, 0.8, 1.2


def test_deck_text_picks_the_top_cell_and_the_held_input():
    unit_deck = deck.deck_text(FakeConditions, "kit.spice", 1.8, 7, 37, "dc 0.8", "dc 0", "dc 0", 1e-6, ["v(vout)"])
    assert ".include " + str(deck.UNIT_NETLIST) in unit_deck
    assert "vout out_valid spiketime vlogic=1.8" in unit_deck
    assert "Cheld" not in unit_deck

    trim_deck = deck.deck_text(FakeConditions, "kit.spice", 1.8, 7, 37, "dc 0.8", "dc 0", "dc 0", 1e-6, ["v(vout)"],
                               top="spiketime_trim", held_capacitance=20e-12)
    assert ".include " + str(deck.REDUCED_NETLIST) in trim_deck
    assert "vout out_valid spiketime_trim vlogic=1.8" in trim_deck
    assert "Cheld vin held_plate 2e-11" in trim_deck
    assert "Rheld held_plate 0 1e12" in trim_deck

    with pytest.raises(deck.BenchError, match="unknown top cell"):
        deck.deck_text(FakeConditions, "kit.spice", 1.8, 7, 37, "dc 0.8", "dc 0", "dc 0", 1e-6, [], top="nokit_top")
