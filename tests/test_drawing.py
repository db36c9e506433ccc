import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import drawing  # noqa: E402

SCHEMATIC = ROOT / "spice" / "comparator.spice"


def channel_of(pins):
    cell = drawing.Cell("comparator", SCHEMATIC)
    for x, net in pins:
        cell.pin(net, x)
    top = cell.channel(1000)
    return cell.tracks, top


def test_comparator_schematic_is_read():
    devices, others, ports = drawing.read_schematic(SCHEMATIC, "comparator")
    assert ports == ["vdda", "vssa", "vin", "vramp", "phi_sample", "phi_zero", "phi_ramp", "ibias", "trip_n"]
    switch = devices["Xsw3_p"]
    assert (switch.drain, switch.gate, switch.source, switch.body) == ("vramp", "ramp_b", "n1", "vdda")
    assert (switch.w, switch.l, switch.pmos, switch.lvt) == (8000, 350, True, True)
    assert not devices["Xb_nd"].lvt and not devices["Xb_nd"].pmos
    assert others["Xc1"] == (["n2", "n1"], "sky130_fd_pr__cap_mim_m3_1", {"w": 10.0, "l": 10.0})


def test_continued_line_is_joined(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nX1 a b b b sky130_fd_pr__nfet_01v8\n+ w=0.42 l=0.15\n.ends cell\n")
    devices, _, _ = drawing.read_schematic(path, "cell")
    assert (devices["X1"].w, devices["X1"].l) == (420, 150)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other a b\nX1 a b b b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends other\n")
    with pytest.raises(ValueError):
        drawing.read_schematic(path, "cell")
    with pytest.raises(OSError):
        drawing.read_schematic(tmp_path / "absent.spice", "cell")


@pytest.mark.parametrize("order", [1, -1])
def test_nets_apart_share_a_track_and_overlapping_ones_do_not(order):
    pins = [(0, "a"), (1000, "a"), (5000, "b"), (6000, "b"), (500, "c"), (5500, "c")][::order]
    tracks, top = channel_of(pins)
    assert tracks["a"] == tracks["b"] != tracks["c"]
    assert top == 1000 + 2 * drawing.TRACK


@pytest.mark.parametrize("order", [1, -1])
def test_track_sharing_keeps_its_gap(order):
    near = [(0, "a"), (1000, "a"), (1730, "b"), (2000, "b")]
    apart = [(0, "a"), (1000, "a"), (1735, "b"), (2000, "b")]
    tracks, _ = channel_of(near[::order])
    assert tracks["a"] != tracks["b"]
    tracks, _ = channel_of(apart[::order])
    assert tracks["a"] == tracks["b"]
