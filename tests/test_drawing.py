import sys
from pathlib import Path

import klayout.db as db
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


PAIR = """* switch and dummy
.subckt pair vdda vssa a b g d
X1 a g b vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X2 b d b vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15
X3 a g vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
"""


def pair_cell(tmp_path, local=("b",)):
    path = tmp_path / "pair.spice"
    path.write_text(PAIR)
    return drawing.Cell("pair", path, local=local)


def merged(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*drawing.LAYERS[layer]))).merged()


def test_mirror_order_shares_the_inner_net(tmp_path):
    cell = pair_cell(tmp_path)
    row = drawing.Row(cell, [("X1", "X2", "X1")], rail="vssa")
    nets = [net for _, net in row.columns[0]]
    assert nets == ["a", "g", "b", "d", "b", "g", "a"]
    assert [width for _, width in row.groups[0]] == [1500, 1200, 1500]


def test_fingers_that_share_no_net_fail(tmp_path):
    cell = pair_cell(tmp_path)
    with pytest.raises(ValueError):
        drawing.Row(cell, [("X1", "X3")], rail="vssa")
    with pytest.raises(ValueError):
        drawing.chain([cell.devices["X2"], cell.devices["X3"]])


def test_local_net_stays_off_the_channel(tmp_path):
    cell = pair_cell(tmp_path)
    drawing.Row(cell, [("X1", "X2", "X1"), "X3"], rail="vssa")
    assert "b" not in {net for _, net in cell.pins}
    assert {"a", "g", "d"} <= {net for _, net in cell.pins}
    with pytest.raises(ValueError):
        drawing.Row(pair_cell(tmp_path, local=("g",)), ["X1"], rail="vssa")


@pytest.mark.parametrize("order", [("X1", "X2", "X1"), ("X2", "X1")])
def test_stepped_diffusion_is_one_piece(tmp_path, order):
    cell = pair_cell(tmp_path)
    row = drawing.Row(cell, [order], rail="vssa")
    row.draw(0)
    diffusion = merged(cell, "diff")
    assert diffusion.count() == 1
    gates = diffusion & merged(cell, "poly")
    widths = sorted(gate.bbox().height() for gate in gates.each())
    assert widths == sorted(width for _, width in row.groups[0])
    pads = cell.pads["b"]
    assert len(pads) == 2
    assert all(low < high <= 0 for _, low, high in pads)


def test_shield_keeps_its_gap_around_holes(tmp_path):
    cell = pair_cell(tmp_path)
    sheet = cell.shield("met3", 0, 0, 4000, 2000, holes=[(1000, 750, 1500, 1250)], gap=300)
    assert sheet.area() == 4000 * 2000 - 1100 * 1100
    assert (sheet & db.Region(db.Box(701, 451, 1799, 1549))).is_empty()
    assert not (sheet & db.Region(db.Box(699, 449, 1801, 1551))).is_empty()


def test_stack_reaches_metal4_with_large_pads(tmp_path):
    cell = pair_cell(tmp_path)
    cell.stack(0, 0)
    for layer in ("via1", "via2", "via3"):
        assert merged(cell, layer).count() == 1
    for layer in ("met3", "met4"):
        assert merged(cell, layer).area() >= 240000
    cell = pair_cell(tmp_path)
    cell.stack(0, 0, top="met3")
    assert merged(cell, "via3").is_empty()


@pytest.mark.parametrize("most, expected", [(None, 8), (2, 2), (1, 1)])
def test_contacts_of_a_net_can_be_capped(tmp_path, most, expected):
    cell = pair_cell(tmp_path, local=())
    row = drawing.Row(cell, ["X1"], rail="vssa", contacts={"a": most} if most else None)
    row.draw(0)
    contacts = merged(cell, "licon") & merged(cell, "diff")
    per_column = {}
    for shape in contacts.each():
        per_column[shape.bbox().center().x] = per_column.get(shape.bbox().center().x, 0) + 1
    columns = dict(row.columns[0])
    assert per_column[[x for x, net in columns.items() if net == "a"][0]] == expected
    assert per_column[[x for x, net in columns.items() if net == "b"][0]] == 8


def test_local_port_is_labelled_where_told(tmp_path):
    cell = pair_cell(tmp_path)
    row = drawing.Row(cell, [("X1", "X2")], rail="vssa")
    rails = {"vssa": row.draw(0), "vdda": (0, 5000)}
    cell.channel(1000)
    cell.port_labels(rails, {"b": ("met4", 123, -456)})
    texts = {}
    for layer, spec in drawing.LABELS.items():
        for shape in cell.top.shapes(cell.layout.layer(*spec)).each():
            texts[shape.text_string] = (layer, shape.text.x, shape.text.y)
    assert texts["b"] == ("met4", 123, -456)
    assert texts["a"][0] == "met2" and texts["vssa"][0] == "met1"
