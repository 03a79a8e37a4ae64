import os
from pathlib import Path

import klayout.db as kdb
import pytest

import drawing

gates = drawing.gates


class Drawing(drawing.Drawing):
    # one gate of length 0.5 um at x = 1 on Activ 1 um wide, with a contact on
    # each side and on the poly head above
    def device(self, left=True, right=True):
        self.box(gates.ACTIV, 0 if left else 1, 0, 2 if right else 1.5, 1)
        self.box(gates.GATPOLY, 1, -0.2, 1.5, 1.6)
        if left:
            self.contact(0.5, 0.5)
        if right:
            self.contact(1.75, 0.5)
        self.contact(1.25, 1.4)



def test_active_gate(tmp_path):
    drawing = Drawing()
    drawing.device()
    found, dbu = gates.read(drawing.write(tmp_path))
    assert dbu == 0.001
    assert len(found) == 1
    gate = found[0]
    assert (gate.kind, gate.box, gate.area, gate.island) == ("n", kdb.Box(1000, 0, 1500, 1000), 500000, 0)
    assert None not in gate.sides and len({gate.gate, *gate.sides}) == 3
    assert not gate.dummy


def test_shorted_dummy(tmp_path):
    drawing = Drawing()
    drawing.device()
    drawing.box(gates.METAL1, 0.4, 0.4, 1.85, 1.5)
    (gate,), _ = gates.read(drawing.write(tmp_path))
    assert gate.gate == gate.sides[0] == gate.sides[1]
    assert gate.dummy


@pytest.mark.parametrize("strap", ["left", "right"])
def test_gate_tied_to_one_side_only_is_active(tmp_path, strap):
    drawing = Drawing()
    drawing.device()
    x = 0.4 if strap == "left" else 1.65
    drawing.box(gates.METAL1, x, 0.4, x + 0.2, 1.5)
    drawing.box(gates.METAL1, min(x, 1.15), 1.3, max(x + 0.2, 1.35), 1.5)
    (gate,), _ = gates.read(drawing.write(tmp_path))
    assert not gate.dummy


def test_connection_through_upper_metals(tmp_path):
    drawing = Drawing()
    drawing.device()
    for x, y in [(0.5, 0.5), (1.75, 0.5), (1.25, 1.4)]:
        drawing.box(gates.VIA1, x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        drawing.box(gates.VIA2, x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        drawing.box(gates.VIA3, x - 0.05, y - 0.05, x + 0.05, y + 0.05)
        drawing.box(gates.METAL2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        drawing.box(gates.METAL3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box(gates.METAL4, 0.4, 0.4, 1.85, 1.5)
    (gate,), _ = gates.read(drawing.write(tmp_path))
    assert gate.dummy


@pytest.mark.parametrize("side", ["left", "right"])
def test_gate_with_one_side_of_diffusion(tmp_path, side):
    drawing = Drawing()
    drawing.device(left=side == "left", right=side == "right")
    (gate,), _ = gates.read(drawing.write(tmp_path))
    if side == "left":
        assert gate.sides[0] is not None and gate.sides[1] is None
    else:
        assert gate.sides[0] is None and gate.sides[1] is not None
    assert not gate.dummy


def test_pmos_in_nwell_and_taps_left_out(tmp_path):
    drawing = Drawing()
    drawing.device()
    drawing.box(gates.PSD, -0.2, -0.4, 2.2, 1.8)
    drawing.box(gates.NWELL, -1, -1, 3, 3)
    drawing.box(gates.ACTIV, -0.8, -0.8, 2.8, -0.5)
    drawing.box(gates.GATPOLY, 1, -0.9, 1.5, -0.4)
    found, _ = gates.read(drawing.write(tmp_path))
    assert [gate.kind for gate in found] == ["p"]


def test_islands_in_order(tmp_path):
    drawing = Drawing()
    drawing.device()
    drawing.box(gates.ACTIV, 3, 0, 5, 1)
    drawing.box(gates.GATPOLY, 3.75, -0.2, 4.25, 1.2)
    found, _ = gates.read(drawing.write(tmp_path))
    assert [(gate.box.left, gate.island) for gate in found] == [(1000, 0), (3750, 1)]


def test_flattens_hierarchy(tmp_path):
    drawing = Drawing("qd_mirror_test")
    child = drawing.cell
    top = drawing.layout.create_cell("qd_mirror_top")
    drawing.device()
    for x in (0, 5):
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(x, 0))))
    path = tmp_path / "hierarchy.gds"
    drawing.layout.write(str(path))
    found, _ = gates.read(path, "qd_mirror_top")
    assert [gate.box.left for gate in found] == [1000, 6000]


def test_wrong_top_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.device()
    with pytest.raises(gates.GateError, match="top cell is qd_pair_test"):
        gates.read(drawing.write(tmp_path), "qd_pair_other")


def test_two_top_cells_fail(tmp_path):
    drawing = Drawing()
    drawing.device()
    drawing.layout.create_cell("stray")
    with pytest.raises(gates.GateError, match="2 top cells"):
        gates.read(drawing.write(tmp_path))


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    with pytest.raises(gates.GateError, match="0 top cells"):
        gates.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gates.GateError, match="no such file"):
        gates.read(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    with pytest.raises(gates.GateError, match="cannot read"):
        gates.read(path)


def test_truncated_file_fails(tmp_path):
    drawing = Drawing()
    drawing.device()
    path = drawing.write(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gates.GateError, match="cannot read"):
        gates.read(path)


def test_labels_name_their_nets(tmp_path):
    drawing = Drawing()
    drawing.device()
    labels = drawing.layout.layer(*gates.LABELS[gates.METAL1])
    drawing.cell.shapes(labels).insert(kdb.DText("S", 0.5, 0.5))
    drawing.cell.shapes(labels).insert(kdb.DText("G", 1.25, 1.4))
    drawing.cell.shapes(labels).insert(kdb.DText("LOOSE", 5, 5))
    layout, top = gates.load(drawing.write(tmp_path))
    extraction = gates.extract(layout, top)
    (gate,) = extraction.gates
    assert extraction.labels == {"S": {gate.sides[0]}, "G": {gate.gate}, "LOOSE": {None}}
