import subprocess
from pathlib import Path

import pytest

from spiketime import coupling

CASE = Path(__file__).resolve().parent / "cases" / "coupling_sampler.spice"


def read(text=None):
    return coupling.read_netlist(text if text is not None else CASE.read_text(), "sampler")


def test_numbers_take_their_suffix():
    assert coupling.number("1.5f") == pytest.approx(1.5e-15)
    assert coupling.number("2e-17") == pytest.approx(2e-17)
    assert coupling.number("3M") == pytest.approx(3e-3)
    assert coupling.number("2meg") == pytest.approx(2e6)
    with pytest.raises(coupling.CouplingError):
        coupling.number("1.2x3f")


def test_couplings_on_the_hold_node_are_summed_in_either_node_order():
    capacitors, mims, nets = read()
    couplings = coupling.couplings_of(capacitors, ("vplate", "vn"))
    assert couplings["vout"] == pytest.approx(1.5e-16)
    assert couplings["vtable"] == pytest.approx(2e-17)
    assert couplings["gate_s3n"] == pytest.approx(5e-18)
    assert couplings["vssa"] == pytest.approx(2e-15)
    assert "vn" not in couplings and "vplate" not in couplings
    assert coupling.couplings_of(capacitors, "vn")["vplate"] == pytest.approx(9e-17)
    assert coupling.couplings_of(capacitors, "vout")["gate_s3n"] == pytest.approx(4e-16)
    assert {"gate_s1p", "latch_q", "enable_b", "vtop"} <= nets


def test_hold_capacitor_is_read_top_plate_first():
    _, mims, _ = read()
    assert coupling.hold_mims(mims, "vplate", "vtop") == [("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0, 1.0)]
    with pytest.raises(coupling.CouplingError):
        coupling.hold_mims(mims, "vtop", "vplate")


@pytest.mark.parametrize("vout, gate, expected_mv", [(1.5e-16, 5e-18, 1.49), (5e-18, 1.5e-16, 3.52)])
def test_estimate_weighs_vout_by_the_swing_and_every_gate_by_the_supply(vout, gate, expected_mv):
    couplings = {"vout": vout, "vtable": 2e-17, "gate_s3n": gate, "gate_s2": 3e-17, "gate_sa": 1e-17, "vtop": 5e-15,
                 "vssa": 2e-15}
    estimate = coupling.coupling_estimate(couplings, 100e-15, 0.4, 1.8)
    assert estimate * 1e3 == pytest.approx(expected_mv)
    assert coupling.coupling_estimate(couplings, 200e-15, 0.4, 1.8) == pytest.approx(estimate / 2)
    with pytest.raises(coupling.CouplingError):
        coupling.coupling_estimate(couplings, 0.0, 0.4, 1.8)


def test_missing_net_fails():
    text = CASE.read_text().replace("vplate", "vplate_renamed")
    _, _, nets = read(text)
    with pytest.raises(coupling.CouplingError):
        coupling.check_nets(nets, "case")
    _, _, nets = read()
    coupling.check_nets(nets, "case")


@pytest.mark.parametrize("line", ["Cw9 vn vout 1.2x3f", "Cw9 vn vout", "X9 vn vtop sky130_fd_pr__cap_mim_m3_1 w=7"])
def test_garbled_line_fails(line):
    text = CASE.read_text().replace(".ends sampler", line + "\n.ends sampler")
    with pytest.raises(coupling.CouplingError):
        read(text)


def test_schematic_without_wiring_fails():
    coupling.check_extracted({"vout": 1e-16, "vssa": 1e-15})
    with pytest.raises(coupling.CouplingError):
        coupling.check_extracted({"vssa": 1e-15, "vtop": 5e-15})


def test_missing_subcircuit_fails():
    with pytest.raises(coupling.CouplingError):
        coupling.read_netlist(CASE.read_text().replace("sampler", "other"), "sampler")


def test_reference_moves_every_hold_coupling_to_a_moving_net_onto_vssa():
    text, moved = coupling.reference_netlist(CASE.read_text(), "sampler", "sampler_reference")
    assert moved == pytest.approx({"vout": 1.5e-16, "vtable": 2e-17, "gate_s3n": 5e-18, "gate_s2": 3e-17})
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert lines[0] == ".subckt sampler_reference vdda vssa vtable vn vout trip_n track arm hold"
    assert lines[-1] == ".ends sampler_reference"
    assert "Cw0 vplate vssa 1e-16" in lines
    assert "Cw6 vn vssa 0.05f" in lines
    assert "Cw3 vplate vssa 3e-17" in lines

    # C_h's own plate, the supply, the hold node itself and lines away from it keep their couplings
    assert "Cw4 vplate vtop 5e-15" in lines
    assert "Cw5 vssa vplate 2e-15" in lines
    assert "Cw8 vn vplate 9e-17" in lines
    assert "Cw7 vout gate_s3n 4e-16" in lines
    capacitors, _, _ = coupling.read_netlist(text, "sampler_reference")
    couplings = coupling.couplings_of(capacitors, ("vplate", "vn"))
    assert set(couplings) == {"vssa", "vtop"}
    assert couplings["vssa"] == pytest.approx(2e-15 + 2.05e-16)


def test_reference_of_a_netlist_without_couplings_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(("Cw", "+")))
    with pytest.raises(coupling.CouplingError):
        coupling.reference_netlist(text, "sampler", "sampler_reference")
    with pytest.raises(coupling.CouplingError):
        coupling.reference_netlist(CASE.read_text(), "other", "other_reference")
    with pytest.raises(coupling.CouplingError):
        coupling.reference_netlist(CASE.read_text().replace(".ends sampler", ""), "sampler", "sampler_reference")
    with pytest.raises(coupling.CouplingError):
        coupling.reference_netlist(CASE.read_text().replace("Cw1 vtable vn 2e-17", "Cw1 vtable vn"), "sampler",
                                   "sampler_reference")


def test_deck_holds_both_samplers_both_taps_and_both_bounds():
    text = coupling.coupling_deck(Path("/h.spice"), Path("/n.spice"), Path("/k.spice"), Path("/r.spice"))
    assert text.startswith("* ")
    for path in ("/h.spice", "/n.spice", "/k.spice", "/r.spice"):
        assert f".include {path}" in text
    assert ".param ibias_low = 8e-06" in text and ".param ibias_high = 1.15e-05" in text
    for tap in ("low", "high"):
        assert f"X{tap}_extracted " in text and f"X{tap}_reference " in text
    assert "Xsampler vdda vssa vtable vn vout trip_n track arm hold sampler\n" in text
    assert "Xsampler vdda vssa vtable vn vout trip_n track arm hold sampler_reference\n" in text
    assert "coupling_high_{$bound}_mv" in text and "coupling_low_{$bound}_mv" in text
    assert "quit 1" in text


def test_figures_are_read_and_a_missing_or_garbled_one_fails():
    output = "noise\ncoupling_low_low_bias_mv = 0.12\ncoupling_high_low_bias_mv = -0.5\n"
    assert coupling.read_figures(output, ("coupling_low_low_bias_mv", "coupling_high_low_bias_mv")) == {
        "coupling_low_low_bias_mv": 0.12, "coupling_high_low_bias_mv": -0.5}
    with pytest.raises(coupling.CouplingError):
        coupling.read_figures(output, ("coupling_low_low_bias_mv", "coupling_high_high_bias_mv"))
    with pytest.raises(coupling.CouplingError):
        coupling.read_figures("coupling_low_low_bias_mv = 0.1.2\n", ("coupling_low_low_bias_mv",))


@pytest.mark.parametrize("values, expected", [((0.3, -0.5), -0.5), ((-0.5, 0.3), -0.5), ((0.6, -0.2), 0.6),
                                              ((-0.2, 0.6), 0.6)])
def test_worst_keeps_the_larger_magnitude_with_its_sign(values, expected):
    assert coupling.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(coupling.CouplingError):
        coupling.worst([])


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(coupling.deck, "kit_cells", lambda folder, netlist: folder / "kit.spice")

    def finished(output, code):
        return lambda *args, **kwargs: subprocess.CompletedProcess(args, code, output, "")

    monkeypatch.setattr(coupling.subprocess, "run", finished("coupling_low_low_bias_mv = 0.1\n", 0))
    with pytest.raises(coupling.CouplingError):
        coupling.simulate_coupling(Path("/h.spice"), CASE, tmp_path)
    figures = "".join(f"{name} = 0.1\n" for name in coupling.FIGURES)
    monkeypatch.setattr(coupling.subprocess, "run", finished(figures, 1))
    with pytest.raises(coupling.CouplingError):
        coupling.simulate_coupling(Path("/h.spice"), CASE, tmp_path)
    monkeypatch.setattr(coupling.subprocess, "run", finished(figures + "Error: no such vector\n", 0))
    with pytest.raises(coupling.CouplingError):
        coupling.simulate_coupling(Path("/h.spice"), CASE, tmp_path)
    monkeypatch.setattr(coupling.subprocess, "run", finished(figures, 0))
    found, moved = coupling.simulate_coupling(Path("/h.spice"), CASE, tmp_path)
    assert found == {name: 0.1 for name in coupling.FIGURES}
    assert "sampler_reference" in (tmp_path / "sampler_reference.spice").read_text()


def test_mim_deck_includes_the_header():
    deck = coupling.mim_deck(Path("/tmp/header.spice"), [("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0, 1.0)])
    assert deck.startswith("* ")
    assert ".include /tmp/header.spice" in deck
    assert "Xhold0 plate 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1" in deck


def test_run_prints_the_simulated_error_at_the_high_tap(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CASE, "SIGNOFF_DIR": tmp_path,
                       "SIGNOFF_VDD": 1.8, "SIGNOFF_VREF_TOP": 1.2, "SIGNOFF_VREF_BOTTOM": 0.8}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(coupling, "simulate_mim", lambda header, found, folder: 95e-15)
    simulated = {"coupling_low_low_bias_mv": 0.7, "coupling_low_high_bias_mv": -0.1,
                 "coupling_high_low_bias_mv": 0.3, "coupling_high_high_bias_mv": -0.45}
    monkeypatch.setattr(coupling, "simulate_coupling", lambda header, netlist, folder: (simulated, {"vout": 1e-16}))
    coupling.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["hold_ff"]) == pytest.approx(100.0)
    assert float(figures["c_vout_ff"]) == pytest.approx(0.15)
    assert float(figures["coupling_estimate_mv"]) == pytest.approx(1.31, abs=1e-3)
    assert float(figures["coupling_high_mv"]) == pytest.approx(-0.45)
    assert float(figures["coupling_low_mv"]) == pytest.approx(0.7)
    assert float(figures["coupling_error_mv"]) == pytest.approx(0.45)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(coupling.CouplingError):
        coupling.main()
