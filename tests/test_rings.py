import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

RINGS = Path(__file__).resolve().parent.parent / "checks" / "rings.py"

spec = importlib.util.spec_from_file_location("rings", RINGS)
rings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rings)

GAP = rings.CONTACT_GAP_UM
GRID = 0.005
CONTACT = 0.16
SPACE = 0.2


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))

    def contact_row(self, x0, x1, y):
        count = max(1, int((x1 - x0 - CONTACT) // (CONTACT + SPACE)))
        pitch = (x1 - x0 - CONTACT) / count
        for step in range(count + 1):
            left = x0 + step * pitch
            self.box(rings.CONT, left, y - CONTACT / 2, left + CONTACT, y + CONTACT / 2)

    def contact_column(self, x, y0, y1):
        count = max(1, int((y1 - y0 - CONTACT) // (CONTACT + SPACE)))
        pitch = (y1 - y0 - CONTACT) / count
        for step in range(count + 1):
            bottom = y0 + step * pitch
            self.box(rings.CONT, x - CONTACT / 2, bottom, x + CONTACT / 2, bottom + CONTACT)

    def ring(self, x0, y0, x1, y1, width=0.5, kind="ptap", leave_out=None,
             metal_short=0.0, contact_gap=None, corner_gap=None):
        sides = {
            "bottom": (x0 - width, y0 - width, x1 + width, y0),
            "top": (x0 - width, y1, x1 + width, y1 + width),
            "left": (x0 - width, y0, x0, y1),
            "right": (x1, y0, x1 + width, y1),
        }
        for side, (a, b, c, d) in sides.items():
            if side == leave_out:
                continue
            self.box(rings.ACTIV, a, b, c, d)
            if side == "bottom":
                c -= metal_short
            self.box(rings.METAL1, a, b, c, d)
            if kind == "ptap":
                self.box(rings.PSD, a - 0.03, b - 0.03, c + 0.03, d + 0.03)
        if kind == "ntap":
            self.box(rings.NWELL, x0 - width - 0.31, y0 - width - 0.31,
                     x1 + width + 0.31, y1 + width + 0.31)

        # contact rows on the centre line, corners on the bottom and top rows
        left, right = x0 - width / 2, x1 + width / 2
        bottom, top = y0 - width / 2, y1 + width / 2
        start, end = left - CONTACT / 2, right + CONTACT / 2
        if contact_gap is not None:
            middle = (start + end - contact_gap) / 2
            self.contact_row(start, middle, bottom)
            self.contact_row(middle + contact_gap, end, bottom)
        elif corner_gap is not None:
            self.contact_row(start, right - corner_gap, bottom)
        elif leave_out != "bottom":
            self.contact_row(start, end, bottom)
        if leave_out != "top":
            self.contact_row(start, end, top)
        column_start = bottom + CONTACT / 2 + SPACE
        column_end = top - CONTACT / 2 - SPACE
        if leave_out != "left":
            self.contact_column(left, column_start, column_end)
        if leave_out != "right":
            if corner_gap is not None:
                column_start = bottom + corner_gap
            self.contact_column(right, column_start, column_end)

    def cut(self, x0, y0, x1, y1):
        square = kdb.DBox(x0, y0, x1, y1).to_itype(self.layout.dbu)
        for layer in (rings.ACTIV, rings.METAL1, rings.PSD):
            shapes = self.cell.shapes(self.layout.layer(*layer))
            kept = kdb.Region(shapes) - kdb.Region(square)
            shapes.clear()
            shapes.insert(kept)
        contacts = self.cell.shapes(self.layout.layer(*rings.CONT))
        for shape in list(contacts.each()):
            if shape.bbox().overlaps(square):
                contacts.erase(shape)

    def device(self, x, y, well=False):
        self.box(rings.ACTIV, x, y, x + 1.0, y + 0.5)
        self.box(rings.GATPOLY, x + 0.43, y - 0.18, x + 0.56, y + 0.68)
        if well:
            self.box(rings.PSD, x - 0.03, y - 0.03, x + 1.03, y + 0.53)

    def label(self, text, x, y):
        index = self.layout.layer(*rings.METAL1_LABEL)
        self.cell.shapes(index).insert(kdb.DText(text, kdb.DTrans(x, y)))

    # a ringless switch as the generator draws it: NMOS over a ptap strip,
    # PMOS in an NWell under an ntap strip, no loop
    def switch(self):
        self.box(rings.ACTIV, 0.5, 0, 4.5, 0.3)
        self.box(rings.PSD, 0.47, -0.03, 4.53, 0.33)
        self.box(rings.METAL1, 0.5, 0, 4.5, 0.3)
        self.contact_row(0.6, 4.4, 0.15)
        self.device(2, 1.5)
        self.box(rings.NWELL, 0.5, 2.7, 4.5, 5.6)
        self.device(2, 3.5, well=True)
        self.box(rings.ACTIV, 0.74, 5.0, 4.26, 5.3)
        self.box(rings.METAL1, 0.5, 5.0, 4.5, 5.3)
        self.contact_row(0.8, 4.2, 5.15)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def check(drawing, folder):
    return rings.check_file(drawing.write(folder))


RINGLESS = "qd_tgate_test_rings0"
FIXTURE = RINGLESS + "_fixture"


# the switch in a ptap ring whose left side carries the VSS label
def fixture(label="VSS", label_x=-0.75, leave_out=None):
    drawing = Drawing(FIXTURE)
    drawing.switch()
    drawing.ring(-0.5, -1, 5.5, 6.5, leave_out=leave_out)
    if label:
        drawing.label(label, label_x, 3)
    return drawing


def ringless():
    drawing = Drawing(RINGLESS)
    drawing.switch()
    return drawing


# a copy of a fixture without its ring: every closed tap loop is cut out of
# the top cell's diffusion, implant, contacts and Metal1
def remove_ring(path, folder):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.flatten(True)

    def region(layer):
        index = layout.find_layer(*layer)
        return kdb.Region() if index is None else kdb.Region(top.shapes(index))

    taps = rings.merged((region(rings.ACTIV) & region(rings.PSD)) - region(rings.NWELL))
    loops = kdb.Region([polygon for polygon in taps.each() if polygon.holes()])
    assert not loops.is_empty(), f"{path}: no ring to remove"
    cut = loops.sized(int(0.05 / layout.dbu))
    for layer in (rings.ACTIV, rings.PSD, rings.CONT, rings.METAL1):
        shapes = top.shapes(layout.layer(*layer))
        kept = kdb.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    copy = Path(folder) / "removed" / path.name
    copy.parent.mkdir(exist_ok=True)
    layout.write(str(copy))
    return copy


def test_closed_ring_passes(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    result = check(drawing, tmp_path)
    assert result.ok, result.line()
    assert result.line() == "ring ok qd_ring_ptap_test: 1 loops, 0 devices enclosed"


def test_ntap_ring_passes(tmp_path):
    drawing = Drawing("qd_ring_ntap_test")
    drawing.ring(0, 0, 10, 6, kind="ntap")
    result = check(drawing, tmp_path)
    assert result.ok, result.line()
    assert [loop.kind for loop in result.loops] == ["ntap"]


def test_ptap_ring_in_nwell_is_no_loop(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    drawing.box(rings.NWELL, -1, -1, 11, 7)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "0 tap loops" in result.line()


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_segment_left_out_fails(tmp_path, side):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6, leave_out=side)
    assert not check(drawing, tmp_path).ok


def test_pair_with_segment_left_out_fails(tmp_path):
    drawing = Drawing("qd_pair_test")
    drawing.ring(0, 0, 10, 6, leave_out="right")
    drawing.device(4, 2)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "no closed tap loop" in result.line()


def corner(name, x0=0, y0=0, x1=10, y1=6, width=0.5):
    left = x0 - width if "left" in name else x1
    bottom = y0 - width if "bottom" in name else y1
    return left, bottom, left + width, bottom + width


CORNERS = ["bottom_left", "bottom_right", "top_left", "top_right"]


@pytest.mark.parametrize("name", CORNERS)
def test_ring_with_corner_left_out_fails(tmp_path, name):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    drawing.cut(*corner(name))
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "0 tap loops" in result.line()


@pytest.mark.parametrize("name", CORNERS)
def test_pair_with_corner_left_out_fails(tmp_path, name):
    drawing = Drawing("qd_pair_test")
    drawing.ring(0, 0, 10, 6)
    drawing.device(4, 2)
    drawing.cut(*corner(name))
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "no closed tap loop" in result.line()


# what is left of the corner is a strip one grid step wide that meets the
# next side along an edge one grid step long, so the loop closes through a
# 5 nm neck
@pytest.mark.parametrize("short", ["x", "y"])
def test_corner_cut_short_by_one_grid_step_passes(tmp_path, short):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    x0, y0, x1, y1 = corner("bottom_left")
    if short == "x":
        x1 -= GRID
    else:
        y1 -= GRID
    drawing.cut(x0, y0, x1, y1)
    result = check(drawing, tmp_path)
    assert result.line() == "ring ok qd_ring_ptap_test: 1 loops, 0 devices enclosed"
    assert (round(result.loops[0].box.width(), 3), round(result.loops[0].box.height(), 3)) == (11.0, 7.0)


def test_metal1_short_by_one_grid_step_fails(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6, metal_short=GRID)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "no Metal1" in result.line()


def test_contact_gap_just_over_limit_fails(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6, contact_gap=GAP + GRID)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "no Cont" in result.line()


def test_contact_gap_just_under_limit_passes(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6, contact_gap=GAP - GRID)
    result = check(drawing, tmp_path)
    assert result.ok, result.line()


def test_contact_gap_just_under_limit_in_wide_ring_passes(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6, width=3.0, contact_gap=GAP - GRID)
    result = check(drawing, tmp_path)
    assert result.ok, result.line()


def test_contact_gap_round_corner_counts_both_legs(tmp_path):
    # the straight distance between the last contacts is under the limit,
    # the walk round the corner is over it
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6, corner_gap=0.7 * GAP)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "no Cont" in result.line()


def test_device_inside_ring_passes(tmp_path):
    drawing = Drawing("qd_pair_test")
    drawing.ring(0, 0, 10, 6)
    drawing.device(4, 2)
    result = check(drawing, tmp_path)
    assert result.line() == "ring ok qd_pair_test: 1 loops, 1 devices enclosed"


def test_device_outside_ring_fails(tmp_path):
    drawing = Drawing("qd_pair_test")
    drawing.ring(0, 0, 10, 6)
    drawing.device(4, 2)
    drawing.device(12, 2)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "1 devices outside every loop" in result.line()


def test_device_without_ring_fails(tmp_path):
    drawing = Drawing("qd_pair_test")
    drawing.device(4, 2)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "no closed tap loop" in result.line()


def test_ring_without_device_fails_outside_ring_cells(tmp_path):
    drawing = Drawing("qd_pair_test")
    drawing.ring(0, 0, 10, 6)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "no device" in result.line()


def test_capacitor_array_needs_no_ring(tmp_path):
    drawing = Drawing("qd_caparray_test")
    drawing.box(rings.MIM, 0, 0, 6, 6)
    result = check(drawing, tmp_path)
    assert result.line() == "ring ok qd_caparray_test: no diffusion, no ring needed"


@pytest.mark.parametrize("extra", ["device", "ring"])
def test_capacitor_array_with_diffusion_fails(tmp_path, extra):
    drawing = Drawing("qd_caparray_test")
    drawing.box(rings.MIM, 0, 0, 6, 6)
    if extra == "device":
        drawing.device(8, 2)
    else:
        drawing.ring(-2, -2, 8, 8)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "diffusion in a capacitor array" in result.line()


def test_capacitor_array_without_mim_fails(tmp_path):
    drawing = Drawing("qd_caparray_test")
    drawing.box(rings.METAL1, 0, 0, 6, 6)
    result = check(drawing, tmp_path)
    assert result.line() == "ring FAIL qd_caparray_test: no MIM in a capacitor array"


def test_ring_cell_with_device_fails(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    drawing.device(4, 2)
    assert not check(drawing, tmp_path).ok


def test_ring_cell_with_two_loops_fails(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    drawing.ring(14, 0, 18, 4)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "2 tap loops" in result.line()


BIG = (0, 0, 10, 6)
SMALL = (14, 0, 18, 4)


@pytest.mark.parametrize("order", [(BIG, SMALL), (SMALL, BIG)], ids=["big_first", "small_first"])
@pytest.mark.parametrize("holder", [0, 1], ids=["device_in_first", "device_in_second"])
def test_two_loops_of_unequal_size(tmp_path, order, holder):
    drawing = Drawing("qd_mirror_test")
    for box in order:
        drawing.ring(*box)
    x0, y0, x1, y1 = order[holder]
    drawing.device((x0 + x1) / 2 - 0.5, (y0 + y1) / 2 - 0.25)
    result = check(drawing, tmp_path)

    assert result.line() == "ring ok qd_mirror_test: 2 loops, 1 devices enclosed"
    sizes = {(round(loop.box.width(), 3), round(loop.box.height(), 3)): loop.devices
             for loop in result.loops}
    holder_size = (x1 - x0 + 1.0, y1 - y0 + 1.0)
    other = order[1 - holder]
    other_size = (other[2] - other[0] + 1.0, other[3] - other[1] + 1.0)
    assert sizes == {holder_size: 1, other_size: 0}


def test_ptap_and_ntap_loops_side_by_side(tmp_path):
    drawing = Drawing("qd_tgate_test")
    drawing.ring(0, 0, 4, 3)
    drawing.device(1.5, 1.25)
    drawing.ring(6, 0, 10, 5, kind="ntap")
    drawing.device(7.5, 2.25, well=True)
    result = check(drawing, tmp_path)
    assert result.line() == "ring ok qd_tgate_test: 2 loops, 2 devices enclosed"
    assert [(loop.kind, loop.devices) for loop in result.loops] == [("ptap", 1), ("ntap", 1)]


def test_device_in_nwell_outside_its_loop_fails(tmp_path):
    drawing = Drawing("qd_tgate_test")
    drawing.ring(0, 0, 4, 3)
    drawing.device(1.5, 1.25)
    drawing.ring(6, 0, 10, 5, kind="ntap")
    drawing.box(rings.NWELL, 10.5, 0, 14, 5)
    drawing.device(12, 2.25, well=True)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "1 devices outside every loop" in result.line()


def test_fixture_with_ring_on_vss_passes(tmp_path):
    result = check(fixture(), tmp_path)
    assert result.line() == f"ring ok {FIXTURE}: 1 loops, 2 devices enclosed, ring on VSS"


def test_fixture_with_ring_removed_fails(tmp_path):
    path = fixture().write(tmp_path)
    assert rings.check_file(path).ok
    result = rings.check_file(remove_ring(path, tmp_path))
    assert not result.ok
    assert "no closed tap loop" in result.line()
    assert "2 devices outside every loop" in result.line()


@pytest.mark.parametrize("side", ["bottom", "right"])
def test_fixture_with_open_ring_fails(tmp_path, side):
    result = check(fixture(leave_out=side), tmp_path)
    assert not result.ok
    assert "no closed tap loop" in result.line()


@pytest.mark.parametrize("label, label_x", [(None, 0), ("VDD", -0.75), ("VSS", -0.1)],
                         ids=["no_label", "other_net", "off_the_ring"])
def test_fixture_ring_not_on_vss_fails(tmp_path, label, label_x):
    drawing = fixture(label, label_x)
    drawing.box(rings.METAL1, -0.2, 2.8, 0.1, 3.2)
    result = check(drawing, tmp_path)
    assert not result.ok
    assert result.line().endswith("no VSS label on its Metal1")


def test_fixture_with_second_loop_fails(tmp_path):
    drawing = fixture()
    drawing.ring(0.5, 2.7, 4.5, 4.6, width=0.2, kind="ntap")
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "1 ptap and 1 ntap loops in a fixture" in result.line()


def test_ringless_switch_alone_fails(tmp_path):
    result = check(ringless(), tmp_path)
    assert result.line() == (f"ring FAIL {RINGLESS}: no ring of its own,"
                             f" and its fixture {FIXTURE} was not checked")


@pytest.mark.parametrize("order", [1, -1], ids=["switch_first", "fixture_first"])
def test_ringless_switch_takes_its_fixture_verdict(tmp_path, order):
    switch = ringless().write(tmp_path)
    good = fixture().write(tmp_path)
    results = {result.name: result for result in rings.check_files([switch, good][::order])}
    assert results[RINGLESS].line() == f"ring ok {RINGLESS}: no ring of its own, judged inside {FIXTURE}"

    results = {result.name: result for result in
               rings.check_files([switch, remove_ring(good, tmp_path)][::order])}
    assert results[RINGLESS].line() == f"ring FAIL {RINGLESS}: its fixture {FIXTURE} fails"
    assert not results[FIXTURE].ok


def test_ringless_switch_beside_another_fixture_fails(tmp_path):
    other = fixture()
    other.cell.name = "qd_tgate_other_rings0_fixture"
    results = rings.check_files([ringless().write(tmp_path), other.write(tmp_path)])
    assert [result.ok for result in results] == [False, True]


BUILT = Path(__file__).resolve().parent.parent / "build" / "gds"


# needs the layouts of make layout, which the test target of the Makefile
# builds first
@pytest.mark.built
def test_built_fixtures(tmp_path):
    fixtures = sorted(BUILT.glob("qd_tgate_*_rings0_fixture.gds"))
    assert fixtures, f"no fixture in {BUILT}, run make layout before this test"
    for path in fixtures:
        switch = path.with_name(path.name.replace("_fixture", ""))
        assert rings.check_file(path).ok, rings.check_file(path).line()
        assert [result.ok for result in rings.check_files([switch, path])] == [True, True]
        assert not rings.check_file(switch).ok
        removed = rings.check_file(remove_ring(path, tmp_path))
        assert "no closed tap loop" in removed.line()


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    result = rings.check_file(path)
    assert not result.ok
    assert "0 top cells" in result.line()


def test_empty_cell_fails(tmp_path):
    result = check(Drawing("qd_pair_test"), tmp_path)
    assert not result.ok


def test_two_top_cells_fail(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    drawing.layout.create_cell("stray")
    result = check(drawing, tmp_path)
    assert not result.ok
    assert "2 top cells" in result.line()


def test_missing_file_fails(tmp_path):
    result = rings.check_file(tmp_path / "absent.gds")
    assert not result.ok
    assert "no such file" in result.line()


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    result = rings.check_file(path)
    assert not result.ok
    assert "cannot read" in result.line()


def test_truncated_file_fails(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    drawing.ring(0, 0, 10, 6)
    path = drawing.write(tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = rings.check_file(path)
    assert not result.ok
    assert "cannot read" in result.line()


def run(*arguments):
    return subprocess.run([sys.executable, str(RINGS), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_command(tmp_path):
    good = Drawing("qd_ring_ptap_test")
    good.ring(0, 0, 10, 6)
    bad = Drawing("qd_pair_test")
    bad.ring(0, 0, 10, 6, leave_out="left")
    bad.device(4, 2)
    good_path = good.write(tmp_path)
    bad_path = bad.write(tmp_path)

    passed = run(good_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == "ring ok qd_ring_ptap_test: 1 loops, 0 devices enclosed\n"

    failed = run(good_path, bad_path, tmp_path / "absent.gds")
    assert failed.returncode != 0
    lines = failed.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("ring ok qd_ring_ptap_test")
    assert lines[1].startswith("ring FAIL qd_pair_test: ")
    assert lines[2].startswith("ring FAIL ") and "no such file" in lines[2]

    assert run().returncode != 0

    switch = ringless().write(tmp_path)
    alone = run(switch)
    assert alone.returncode != 0
    assert alone.stdout.startswith(f"ring FAIL {RINGLESS}: ")
    together = run(switch, fixture().write(tmp_path))
    assert together.returncode == 0, together.stdout
    assert together.stdout.splitlines()[0].startswith(f"ring ok {RINGLESS}: ")
