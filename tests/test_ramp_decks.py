import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STUBS = ROOT / "tests" / "cases" / "ramp_stubs.spice"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_deck(tmp_path, bench, deck_values=None, **values):
    """Run a bench deck on the stand-ins with some stub and deck parameters changed; return (exit code, figures)."""
    stubs = STUBS.read_text()
    for name, value in values.items():
        stubs, count = re.subn(rf"(?m)^\.param stub_{name} = .*$", f".param stub_{name} = {value}", stubs)
        assert count == 1, name
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    for name, value in (deck_values or {}).items():
        body, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", body)
        assert count == 1, name
    if bench == "startup":
        body = body.replace(" ramp\n", " ramp_startup\n")
    (tmp_path / "stubs.spice").write_text(stubs)
    (tmp_path / "run.sp").write_text(f"* {bench} on stand-ins\n.include stubs.spice\n{body}")
    print(f"running {bench} with {values or 'the default stand-ins'}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return done.returncode, figures


# Printed names

def test_each_deck_prints_the_figures_that_the_configuration_reads():
    config = tomllib.loads((ROOT / "signoff" / "spiketime.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "spiketime.limits.toml").read_text())
    decks = {bench["name"]: bench["deck"] for bench in config["bench"] if "deck" in bench}
    wanted = [row["figure"] for row in config.get("spec", []) + limits.get("spec", [])]
    checked = 0
    for figure in wanted:
        bench, name = figure.split(".")
        if bench in ("ramp_drift", "ramp_slope", "ramp_trim_step", "startup", "ramp_loop"):
            text = (ROOT / decks[bench]).read_text()
            assert f'echo "{name} = $&{name}"' in text, figure
            checked += 1
    assert checked >= 6


def test_ramp_drift_prints_each_model_figure_once():
    text = (BENCHES / "ramp_drift.sp").read_text()
    for name in ("slope_corner_v_per_us", "slope_trim_v_per_us", "start_corner_mv", "start_trim_mv",
                 "start_drift_mv", "slope_drift_pct", "slope_corner_code40_v_per_us",
                 "slope_trim_code40_v_per_us", "ibias_comparator_corner_ua", "ibias_buffer_corner_ua",
                 "ibias_comparator_trim_ua", "ibias_buffer_trim_ua"):
        assert text.count(f'echo "{name} = ') == 1, name


# Known answers on the stand-ins

@needs_ngspice
def test_ramp_drift_reads_slopes_start_and_bias_at_both_conditions(tmp_path):
    code, figures = run_deck(tmp_path, "ramp_drift")
    assert code == 0
    trim_gain = 1 + 0.01*(1.8 - 1.62)
    assert figures["slope_corner_v_per_us"] == pytest.approx(0.25, rel=1e-4)
    assert figures["slope_trim_v_per_us"] == pytest.approx(0.25*trim_gain, rel=1e-4)
    assert figures["slope_corner_code40_v_per_us"] == pytest.approx(0.25*1.02, rel=1e-4)
    assert figures["slope_trim_code40_v_per_us"] == pytest.approx(0.25*1.02*trim_gain, rel=1e-4)
    assert figures["slope_drift_pct"] == pytest.approx(100*(1/trim_gain - 1), abs=2e-3)
    assert figures["start_corner_mv"] == pytest.approx(0.25*74.5, abs=0.3)
    assert figures["start_drift_mv"] == pytest.approx(figures["start_corner_mv"] - figures["start_trim_mv"])
    assert figures["ibias_comparator_corner_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["ibias_buffer_trim_ua"] == pytest.approx(11, rel=1e-3)


@needs_ngspice
def test_ramp_drift_cold_run_reads_the_slope_at_the_cold_temperature(tmp_path):
    code, figures = run_deck(tmp_path, "ramp_drift", deck_values={"cold_run": 1, "cold_temp": 0}, per_kelvin=1e-3)
    assert code == 0
    trim_gain = 1 + 0.01*(1.8 - 1.62)
    cold_gain = 1 + 1e-3*(0 - 27)
    assert figures["slope_corner_v_per_us"] == pytest.approx(0.25, rel=1e-4)
    assert figures["slope_trim_v_per_us"] == pytest.approx(0.25*trim_gain, rel=1e-4)
    assert figures["slope_cold_v_per_us"] == pytest.approx(0.25*cold_gain, rel=1e-4)
    assert figures["slope_drift_cold_pct"] == pytest.approx(100*(cold_gain/trim_gain - 1), abs=2e-3)
    assert figures["slope_drift_pct"] == pytest.approx(100*(1/trim_gain - 1), abs=2e-3)


@needs_ngspice
def test_ramp_drift_prints_no_cold_figure_without_the_cold_run(tmp_path):
    code, figures = run_deck(tmp_path, "ramp_drift", per_kelvin=1e-3)
    assert code == 0
    assert "slope_drift_cold_pct" not in figures
    assert "slope_cold_v_per_us" not in figures


@needs_ngspice
@pytest.mark.parametrize("values", [{"gate_step": 2e-3}, {"gate_step": -2e-3}, {"slope": 0.15}])
def test_ramp_drift_fails_on_a_moving_loop_or_a_ramp_short_of_its_window(tmp_path, values):
    code, figures = run_deck(tmp_path, "ramp_drift", **values)
    assert code != 0
    assert "slope_drift_pct" not in figures


@needs_ngspice
@pytest.mark.parametrize("down, up", [(0.001, -0.0005), (0.0005, -0.001)])
def test_ramp_trim_step_reads_each_step_and_keeps_the_worst(tmp_path, down, up):
    code, figures = run_deck(tmp_path, "ramp_trim_step", down=down, up=up)
    assert code == 0
    assert figures["slope_code23"] == pytest.approx(0.25*(1 - 9*0.0025), rel=1e-4)
    assert figures["slope_code41"] == pytest.approx(0.25*(1 + 9*0.0025), rel=1e-4)
    assert figures["settle_down_pct"] == pytest.approx(100*down, abs=1e-4)
    assert figures["settle_up_pct"] == pytest.approx(100*up, abs=1e-4)
    assert figures["step_settle_pct"] == pytest.approx(100*max(abs(down), abs(up)), abs=1e-4)


@needs_ngspice
def test_ramp_trim_step_fails_when_a_ramp_misses_its_window(tmp_path):
    code, figures = run_deck(tmp_path, "ramp_trim_step", slope=0.18)
    assert code != 0
    assert "step_settle_pct" not in figures


@needs_ngspice
def test_ramp_slope_reads_three_codes_bias_and_supply(tmp_path):
    code, figures = run_deck(tmp_path, "ramp_slope")
    assert code == 0
    assert figures["slope_v_per_us"] == pytest.approx(0.25, rel=1e-4)
    assert figures["slope_code0"] == pytest.approx(0.25*(1 - 32*0.0025), rel=1e-4)
    assert figures["slope_code63"] == pytest.approx(0.25*(1 + 31*0.0025), rel=1e-4)
    assert figures["trim_low_pct"] == pytest.approx(-8, abs=2e-3)
    assert figures["trim_high_pct"] == pytest.approx(7.75, abs=2e-3)
    assert figures["lsb_pct"] == pytest.approx(15.75/63, abs=1e-4)
    assert figures["nonlinearity_mv"] < 0.01
    assert figures["ibias_comparator_ua"] == pytest.approx(10, rel=1e-3)
    assert figures["ibias_buffer_ua"] == pytest.approx(11, rel=1e-3)
    assert figures["current_ua"] == pytest.approx(20 + 10 + 11, rel=1e-3)


def bowed_ramp_nonlinearity_mv(slope, bow, start=0.786):
    """Worst distance from the least-squares line over 0.8 to 1.22 V of dv/dt = slope (1 + bow (v - 1))."""
    rate = slope*bow
    times = np.linspace(0, 2e-6, 200001)
    volts = 1 - 1/bow + (start - 1 + 1/bow)*np.exp(rate*times)
    inside = (volts >= 0.8) & (volts <= 1.22)
    fit = np.polyfit(times[inside], volts[inside], 1)
    return 1000*np.max(np.abs(volts[inside] - np.polyval(fit, times[inside])))


@needs_ngspice
def test_ramp_slope_finds_the_bow_of_a_curved_ramp(tmp_path):
    code, figures = run_deck(tmp_path, "ramp_slope", bow=0.05)
    assert code == 0
    expected = bowed_ramp_nonlinearity_mv(0.25e6*(1 + 31*0.0025), 0.05)
    assert expected > 0.5
    assert figures["nonlinearity_mv"] == pytest.approx(expected, rel=0.05)


@needs_ngspice
def test_ramp_slope_fails_when_a_code_misses_its_window(tmp_path):
    code, figures = run_deck(tmp_path, "ramp_slope", slope=0.18)
    assert code != 0
    assert "slope_v_per_us" not in figures


def settle_after_supply(tau, lead):
    """Band exit after the supply is final: 0.5 % of an exponential that starts lead before it, with the
    deck's two 20 ns poles, which delay a slow exponential by about 2 x 20 ns."""
    return tau*math.log(200) - lead + 2*20e-9


@needs_ngspice
@pytest.mark.parametrize("fast, slow", [(0.5e-6, 0.3e-6), (0.3e-6, 1.0e-6), (0.1e-6, 0.1e-6)])
def test_startup_reads_both_rises_and_keeps_the_later(tmp_path, fast, slow):
    code, figures = run_deck(tmp_path, "startup", tau_fast=fast, tau_slow=slow)
    assert code == 0
    expected_fast = max(0.0, settle_after_supply(fast, 2e-9))*1e6
    expected_slow = max(0.0, settle_after_supply(slow, 1e-6))*1e6
    assert figures["settle_fast_us"] == pytest.approx(expected_fast, abs=0.03)
    assert figures["settle_slow_us"] == pytest.approx(expected_slow, abs=0.03)
    assert figures["settle_us"] == pytest.approx(max(figures["settle_fast_us"], figures["settle_slow_us"]))


@needs_ngspice
@pytest.mark.parametrize("values", [{"tau_fast": 3e-6}, {"tau_slow": 3e-6}])
def test_startup_reports_a_slow_current_beyond_the_limit(tmp_path, values):
    code, figures = run_deck(tmp_path, "startup", **values)
    assert code != 0 or figures["settle_us"] > 10


@needs_ngspice
@pytest.mark.parametrize("values", [{"comparator_ua": 0}, {"buffer_ua": 0}])
def test_startup_fails_when_a_bias_output_stays_off(tmp_path, values):
    code, figures = run_deck(tmp_path, "startup", **values)
    assert code != 0
    assert "settle_us" not in figures
