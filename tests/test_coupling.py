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


@pytest.mark.parametrize("vout, gate, expected_mv", [(1.5e-16, 5e-18, 0.77), (5e-18, 1.5e-16, 2.80)])
def test_error_weighs_vout_by_the_swing_and_gates_by_the_supply(vout, gate, expected_mv):
    couplings = {"vout": vout, "vtable": 2e-17, "gate_s3n": gate, "gate_s2": 3e-17, "gate_sa": 1e-17, "vtop": 5e-15,
                 "vssa": 2e-15}
    error = coupling.coupling_error(couplings, 100e-15, 0.4, 1.8)
    assert error * 1e3 == pytest.approx(expected_mv)
    assert coupling.coupling_error(couplings, 200e-15, 0.4, 1.8) == pytest.approx(error / 2)
    with pytest.raises(coupling.CouplingError):
        coupling.coupling_error(couplings, 0.0, 0.4, 1.8)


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


def test_mim_deck_includes_the_header():
    deck = coupling.mim_deck(Path("/tmp/header.spice"), [("sky130_fd_pr__cap_mim_m3_1", 7.0, 7.0, 1.0)])
    assert deck.startswith("* ")
    assert ".include /tmp/header.spice" in deck
    assert "Xhold0 plate 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1" in deck


def test_run_prints_the_error(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": CASE, "SIGNOFF_DIR": tmp_path,
                       "SIGNOFF_VDD": 1.8, "SIGNOFF_VREF_TOP": 1.2, "SIGNOFF_VREF_BOTTOM": 0.8}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(coupling, "simulate_mim", lambda header, found, folder: 95e-15)
    coupling.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["hold_ff"]) == pytest.approx(100.0)
    assert float(figures["c_vout_ff"]) == pytest.approx(0.15)
    assert float(figures["coupling_error_mv"]) == pytest.approx(0.77, abs=1e-3)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(coupling.CouplingError):
        coupling.main()
