import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import drawing

CHECKS = Path(__file__).resolve().parent.parent / "checks"
SURROUNDINGS = CHECKS / "surroundings.py"

spec = importlib.util.spec_from_file_location("surroundings", SURROUNDINGS)
surroundings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(surroundings)
gates = sys.modules["gates"]

FAR = surroundings.WELL_FAR_UM


class Drawing(drawing.Drawing):
    def __init__(self, name="qd_pair_test"):
        super().__init__(name)
        self.patterns = []

    # a shared-diffusion row along x, one letter a gate: d a dummy tied to
    # the diffusion on both sides, a an active gate, t and b active gates
    # whose poly stops 0.1 um short of the top or the bottom of the Activ.
    # Returns the gate boxes
    def row(self, pattern, x0=0.0, y0=0.0, w=1.0, l=0.5, spacing=0.6, ends=0.4,
            gaps=None, pmos=False, dogbone=False):
        self.patterns.append(pattern)
        gaps = list(gaps or [spacing] * (len(pattern) - 1))
        top = y0 + w
        boxes = []
        x = x0 + ends
        for index, letter in enumerate(pattern):
            boxes.append((x, y0, x + l, top))
            if index < len(gaps):
                x += l + gaps[index]
        x1 = boxes[-1][2] + ends
        self.box(gates.ACTIV, x0, y0, x1, top)

        # source and drain strips, widened round the contacts below 0.3 um
        edges = [x0] + [edge for box in boxes for edge in (box[0], box[2])] + [x1]
        middle = y0 + w / 2
        strips = []
        for left, right in zip(edges[0::2], edges[1::2]):
            if dogbone:
                self.box(gates.ACTIV, left, middle - 0.15, right, middle + 0.15)
            strips.append((left + right) / 2)
            self.contact(strips[-1], middle)

        for index, (letter, (left, bottom, right, _)) in enumerate(zip(pattern, boxes)):
            centre = (left + right) / 2
            if letter == "t":
                self.box(gates.GATPOLY, left, bottom - 0.2, right, top - 0.1)
                continue
            self.box(gates.GATPOLY, left, bottom + (0.1 if letter == "b" else -0.2), right, top + 0.55)
            self.contact(centre, top + 0.4)
            if letter == "d":
                self.box(gates.METAL1, strips[index] - 0.1, middle - 0.1, strips[index + 1] + 0.1, top + 0.5)

        if pmos:
            self.box(gates.PSD, x0 - 0.1, y0 - 0.3, x1 + 0.1, top + 0.7)
        return [kdb.DBox(*box) for box in boxes]

    def nwell(self, boxes, margin=3.0, notches=()):
        bounds = kdb.DBox()
        for box in boxes:
            bounds += box
        well = kdb.Region(bounds.enlarged(margin, margin).to_itype(self.layout.dbu))
        for box, distance in notches:
            notch = kdb.DBox(box.left, box.top + distance, box.right, box.top + 2 * margin)
            well -= kdb.Region(notch.to_itype(self.layout.dbu))
        self.cell.shapes(self.layout.layer(*gates.NWELL)).insert(well)



# a case asking for one end dummy and no full dummy rows, with a row of
# units for each active row drawn, so that these tests judge the geometry
def drawn_case(drawing):
    rows = ["u" * max(1, len(pattern.strip("d")) // 2) for pattern in drawing.patterns if pattern.strip("d")]
    return surroundings.Case("test", drawing.cell.name, 1, 0, rows or ["u"])


def check(drawing, folder):
    return surroundings.check_file(drawing.write(folder), drawing.cell.name, drawn_case(drawing))


def test_row_passes(tmp_path):
    drawing = Drawing()
    drawing.row("daaaad")
    result = check(drawing, tmp_path)
    assert result.line() == ("surroundings ok qd_pair_test: 4 active gates, pitch 1.1 um, 2 dummy gates,"
                             " Metal2 over each gate 0 um2")


def test_two_rows_pass(tmp_path):
    drawing = Drawing("qd_mirror_test")
    drawing.row("daaad")
    drawing.row("daaad", y0=4)
    result = check(drawing, tmp_path)
    assert result.line() == ("surroundings ok qd_mirror_test: 6 active gates, pitch 1.1 um, 4 dummy gates,"
                             " Metal2 over each gate 0 um2")


def test_dogbone_row_passes(tmp_path):
    drawing = Drawing()
    drawing.row("daaad", w=0.15, l=0.13, spacing=0.44)
    result = check(drawing, tmp_path)
    assert result.line() == ("surroundings ok qd_pair_test: 3 active gates, pitch 0.57 um, 2 dummy gates,"
                             " Metal2 over each gate 0 um2")


def test_pmos_row_far_from_well_edge_passes(tmp_path):
    drawing = Drawing("qd_mirror_test")
    drawing.nwell(drawing.row("daaad", spacing=1.0, pmos=True))
    result = check(drawing, tmp_path)
    assert result.ok, result.line()


@pytest.mark.parametrize("pattern", ["aaaad", "daaaa"], ids=["left", "right"])
def test_end_dummy_removed_fails(tmp_path, pattern):
    drawing = Drawing()
    drawing.row(pattern)
    result = check(drawing, tmp_path)
    side = "left" if pattern[0] == "a" else "right"
    assert f"no gate beside on the {side}" in result.line()


@pytest.mark.parametrize("odd", [0, -1], ids=["odd_first", "odd_last"])
def test_spacing_one_dbu_wider_fails(tmp_path, odd):
    drawing = Drawing()
    gaps = [0.6] * 4
    gaps[odd] = 0.601
    boxes = drawing.row("daaad", gaps=gaps)
    result = check(drawing, tmp_path)
    x = boxes[1 if odd == 0 else 3].center().x
    assert result.line().startswith(
        f"surroundings FAIL qd_pair_test: gate spacing 0.601 um against 0.6 um"
        f" (first offending gate at {x:g}, 0.5 um)")


@pytest.mark.parametrize("odd", [0, -1], ids=["odd_first", "odd_last"])
@pytest.mark.parametrize("notch", [0.001, 0.2])
def test_diffusion_notch_beside_one_gate_fails(tmp_path, odd, notch):
    drawing = Drawing()
    boxes = drawing.row("daaad")
    if odd == 0:
        notch_box = (boxes[0].right, 0, boxes[0].right + notch, 0.5)
        gate = boxes[1]
    else:
        notch_box = (boxes[-1].left - notch, 0, boxes[-1].left, 0.5)
        gate = boxes[-2]
    cut = kdb.Region(kdb.DBox(*notch_box).to_itype(0.001))
    shapes = drawing.cell.shapes(drawing.layout.layer(*gates.ACTIV))
    kept = kdb.Region(shapes) - cut
    shapes.clear()
    shapes.insert(kept)
    result = check(drawing, tmp_path)
    run = f"{round(0.6 - notch, 3):g}"
    assert result.line() == (
        f"surroundings FAIL qd_pair_test: diffusion beside the gate {run} and 0.6 um against"
        f" 0.6 and 0.6 um (first offending gate at {gate.center().x:g}, 0.5 um)")


@pytest.mark.parametrize("pattern", ["dtaaad", "daaatd", "dbaaad", "daaabd"])
def test_activ_beyond_short_gate_fails(tmp_path, pattern):
    drawing = Drawing()
    boxes = drawing.row(pattern)
    result = check(drawing, tmp_path)
    odd = 1 if pattern[1] != "a" else 4
    y = 0.45 if "t" in pattern else 0.55
    assert result.line() == (
        "surroundings FAIL qd_pair_test: Activ beyond the width ends 0 and 0.1 um against"
        f" 0 and 0 um (first offending gate at {boxes[odd].center().x:g}, {y:g} um)")


@pytest.mark.parametrize("odd", [1, -2], ids=["odd_first", "odd_last"])
def test_unequal_well_distance_fails(tmp_path, odd):
    drawing = Drawing("qd_mirror_test")
    boxes = drawing.row("daaaad", spacing=1.0, pmos=True)
    drawing.nwell(boxes, notches=[(boxes[odd], 0.5)])
    result = check(drawing, tmp_path)
    assert result.line() == (
        "surroundings FAIL qd_mirror_test: NWell edge at 0.5 um against 1 um or more"
        f" (first offending gate at {boxes[odd].center().x:g}, 0.5 um)")


@pytest.mark.parametrize("order", [(0.999, FAR), (FAR, 0.999)], ids=["under_first", "under_last"])
def test_well_distance_just_under_far_fails(tmp_path, order):
    drawing = Drawing("qd_mirror_test")
    boxes = drawing.row("daaaad", spacing=1.0, pmos=True)
    drawing.nwell(boxes, notches=[(boxes[1], order[0]), (boxes[-2], order[1])])
    result = check(drawing, tmp_path)
    odd = boxes[1] if order[0] < FAR else boxes[-2]
    assert result.line() == (
        "surroundings FAIL qd_mirror_test: NWell edge at 0.999 um against 1 um or more"
        f" (first offending gate at {odd.center().x:g}, 0.5 um)")


@pytest.mark.parametrize("order", [(FAR, 3.0), (3.0, FAR)], ids=["near_first", "near_last"])
def test_well_distances_past_far_pass(tmp_path, order):
    drawing = Drawing("qd_mirror_test")
    boxes = drawing.row("daaaad", spacing=1.0, pmos=True)
    drawing.nwell(boxes, margin=4.0, notches=[(boxes[1], order[0]), (boxes[-2], order[1])])
    result = check(drawing, tmp_path)
    assert result.line() == ("surroundings ok qd_mirror_test: 4 active gates, pitch 1.5 um, 2 dummy gates,"
                             " Metal2 over each gate 0 um2")


# metal over the gates

def cover(drawing, layer, box):
    drawing.box(layer, box.left + 0.1, 0.2, box.left + 0.4, 0.8)


@pytest.mark.parametrize("name", ["Metal1", "Metal3", "TopMetal1"])
@pytest.mark.parametrize("change", [1, -1], ids=["more", "less"])
@pytest.mark.parametrize("odd", [1, -2], ids=["odd_first", "odd_last"])
def test_metal_one_dbu2_off_fails(tmp_path, name, change, odd):
    drawing = Drawing()
    boxes = drawing.row("daaaad")
    layer = gates.STACK[name]
    for box in boxes[1:-1]:
        if box is not boxes[odd]:
            cover(drawing, layer, box)

    # the odd gate's metal gains a separate square of one dbu, or loses one
    # at a corner
    piece = kdb.Region(kdb.DBox(boxes[odd].left + 0.1, 0.2, boxes[odd].left + 0.4, 0.8).to_itype(0.001))
    corner = piece.bbox().p1
    square = kdb.Region(kdb.Box(corner, corner + kdb.Vector(1, 1)))
    piece = piece + square.moved(-2, -2) if change > 0 else piece - square
    drawing.cell.shapes(drawing.layout.layer(*layer)).insert(piece)

    result = check(drawing, tmp_path)
    area = "0.180001" if change > 0 else "0.179999"
    assert result.line() == (
        f"surroundings FAIL qd_pair_test: {name} over the gate {area} um2 against 0.18 um2"
        f" (first offending gate at {boxes[odd].center().x:g}, 0.5 um)")


def test_equal_metal_passes(tmp_path):
    drawing = Drawing()
    boxes = drawing.row("daaaad")
    for layer in gates.STACK.values():
        for box in boxes[1:-1]:
            cover(drawing, layer, box)
    result = check(drawing, tmp_path)
    assert result.line() == ("surroundings ok qd_pair_test: 4 active gates, pitch 1.1 um, 2 dummy gates,"
                             " Metal2 over each gate 0.18 um2")


@pytest.mark.parametrize("end", [0, -1], ids=["left", "right"])
def test_metal_over_dummy_alone_passes(tmp_path, end):
    drawing = Drawing()
    boxes = drawing.row("daaaad")
    cover(drawing, gates.METAL3, boxes[end])
    result = check(drawing, tmp_path)
    assert result.ok, result.line()


def test_nmos_ignores_well(tmp_path):
    drawing = Drawing()
    boxes = drawing.row("daaad")
    drawing.box(gates.NWELL, boxes[1].left - 0.5, 1.5, boxes[1].right + 0.5, 3)
    result = check(drawing, tmp_path)
    assert result.ok, result.line()


def test_only_dummies_fail(tmp_path):
    drawing = Drawing()
    drawing.row("ddd")
    result = check(drawing, tmp_path)
    assert result.line() == "surroundings FAIL qd_pair_test: no matched group (no active gate)"


def test_ring_fails(tmp_path):
    drawing = Drawing("qd_ring_ptap_test")
    ring = kdb.Region(kdb.Box(0, 0, 10000, 6000)) - kdb.Region(kdb.Box(500, 500, 9500, 5500))
    for layer in (gates.ACTIV, gates.METAL1, gates.PSD):
        drawing.cell.shapes(drawing.layout.layer(*layer)).insert(ring)
    result = check(drawing, tmp_path)
    assert result.line() == "surroundings FAIL qd_ring_ptap_test: no matched group (no active gate)"


def test_nmos_and_pmos_fail(tmp_path):
    drawing = Drawing("qd_mirror_test")
    drawing.row("daad")
    drawing.nwell(drawing.row("daad", y0=10, pmos=True))
    result = check(drawing, tmp_path)
    assert result.line() == "surroundings FAIL qd_mirror_test: no matched group (NMOS and PMOS gates)"


RINGLESS = "qd_tgate_wn4_wp8_l0p13_f2_rings0"
FIXTURE = RINGLESS + "_fixture"


# a transmission gate as two rows, NMOS below and PMOS in its well above,
# inside a ptap ring when ringed
def switch(name, ring=True):
    drawing = Drawing(name)
    drawing.row("aa")
    drawing.nwell(drawing.row("aa", y0=3, pmos=True), margin=0.5)
    if ring:
        loop = kdb.Region(kdb.Box(-1500, -1500, 5500, 6500)) - kdb.Region(kdb.Box(-1000, -1000, 5000, 6000))
        for layer in (gates.ACTIV, gates.METAL1, gates.PSD):
            drawing.cell.shapes(drawing.layout.layer(*layer)).insert(loop)
    return drawing


@pytest.mark.parametrize("name, ring", [(FIXTURE, True), (FIXTURE, False), (RINGLESS, False)],
                         ids=["fixture", "fixture_ring_removed", "ringless_alone"])
def test_transmission_gate_is_not_judged(tmp_path, name, ring):
    result = check(switch(name, ring), tmp_path)
    assert result.ok and not result.judged
    assert result.line() == f"surroundings n/a {name}: a transmission gate, no matched group"


def test_missing_fixture_fails(tmp_path):
    result = surroundings.check_file(tmp_path / "absent.gds", FIXTURE)
    assert not result.ok
    assert "no such file" in result.line()


def test_wrong_top_cell_fails(tmp_path):
    drawing = Drawing()
    drawing.row("daad")
    result = surroundings.check_file(drawing.write(tmp_path), "qd_pair_other")
    assert not result.ok
    assert "top cell is qd_pair_test" in result.line()


def test_missing_file_fails(tmp_path):
    result = surroundings.check_file(tmp_path / "absent.gds", "qd_pair_test")
    assert result.line().startswith("surroundings FAIL qd_pair_test: ")
    assert "no such file" in result.line()


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    result = surroundings.check_file(path, "qd_pair_test")
    assert not result.ok
    assert "cannot read" in result.line()


def run(*arguments):
    return subprocess.run([sys.executable, str(SURROUNDINGS), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


PAIR = ("{name pair_test generator pair arity pair_n\n"
        "    options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies %d -dummyrows %d}}")
TGATE = ("{name tgate_test generator tgate arity tgate\n"
         "    options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}")
RING = ("{name ring_test generator guardring arity ring_ptap\n"
        "    options {-type ptap -box {0 0 1 1} -width 0.3}}")

# a mirror with filler units, two of them at row ends in today's unit grid
MIRROR = ("{name mirror_test generator mirror arity mirror2_n\n"
          "    options {-type n -w 1 -l 1 -fingers 4 -ratios {1 3} -rows 3 -dummies 1 -dummyrows 0}}")


def write_cases(folder, *entries, before=""):
    path = Path(folder) / "cases.tcl"
    path.write_text(before + "set cases {\n" + "\n".join(entries) + "\n}\n")
    return path


def pair_case(folder, dummies=1, dummyrows=0):
    return surroundings.read_cases(write_cases(folder, PAIR % (dummies, dummyrows)))["pair_test"]


# active and full dummy rows from the bottom, 4 um apart; returns the gate
# boxes of each row
def draw_rows(cell, patterns):
    drawing = Drawing(cell)
    boxes = [drawing.row(pattern, y0=4.0 * index) for index, pattern in enumerate(patterns)]
    return drawing, boxes


# a row of the case as drawn: end dummies, then two gates for each unit
def unit_pattern(case, units):
    ends = "d" * case.dummies
    return ends + "".join("dd" if unit == "f" else "aa" for unit in units) + ends


def test_command(tmp_path):
    good = Drawing("qd_pair_good")
    good.row("daad")
    bad = Drawing("qd_pair_bad")
    bad.row("aad")
    good_path = good.write(tmp_path)
    bad_path = bad.write(tmp_path)

    failed = run(good_path, "qd_pair_good", bad_path, "qd_pair_bad", tmp_path / "absent.gds", "qd_pair_absent")
    assert failed.returncode == 1
    lines = failed.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("surroundings FAIL qd_pair_good")
    assert lines[1].startswith("surroundings FAIL qd_pair_bad: no gate beside on the left")
    assert lines[2].startswith("surroundings FAIL qd_pair_absent: ") and "no such file" in lines[2]

    assert run(good_path).returncode == 2


# a cell that no case names keeps its geometry verdict, but its dummy count
# is undecided, so it fails
def test_explicit_cell_without_case_fails(tmp_path):
    good = Drawing("qd_pair_good")
    good.row("daad")
    bad = Drawing("qd_pair_bad")
    bad.row("aad")
    result = run(good.write(tmp_path), "qd_pair_good", bad.write(tmp_path), "qd_pair_bad")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0] == ("surroundings FAIL qd_pair_good: 2 active gates, pitch 1.1 um,"
                        " dummy count not compared as no case names this cell")
    assert lines[1].startswith("surroundings FAIL qd_pair_bad: no gate beside on the left")
    assert lines[1].endswith(", dummy count not compared as no case names this cell")


def test_explicit_cell_takes_its_case(tmp_path):
    case = pair_case(tmp_path)
    drawing, _ = draw_rows(case.cell, ["daaaad", "daaaad"])
    path = drawing.write(tmp_path)
    passed = run("--cases", tmp_path / "cases.tcl", path, case.cell)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == (f"surroundings ok {case.cell}: 8 active gates, pitch 1.1 um, 4 dummy gates,"
                             " Metal2 over each gate 0 um2\n")


def test_command_on_cases(tmp_path):
    case = pair_case(tmp_path)
    drawing, _ = draw_rows(case.cell, ["daaaad", "daaaad"])
    drawing.write(tmp_path)

    passed = run("--cases", tmp_path / "cases.tcl", "--gds", tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == (f"surroundings ok {case.cell}: 8 active gates, pitch 1.1 um, 4 dummy gates,"
                             " Metal2 over each gate 0 um2\n")

    failed = run("--cases", tmp_path / "cases.tcl", "--gds", tmp_path / "absent")
    assert failed.returncode == 1
    assert failed.stdout.startswith(f"surroundings FAIL {case.cell}: ")


def test_case_without_gds_fails(tmp_path):
    cases = write_cases(tmp_path, PAIR % (1, 0), MIRROR)
    found = surroundings.read_cases(cases)
    drawing, _ = draw_rows(found["pair_test"].cell, ["daaaad", "daaaad"])
    drawing.write(tmp_path)
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    cell = found["mirror_test"].cell
    assert failed.stdout.splitlines() == [
        f"surroundings ok {found['pair_test'].cell}: 8 active gates, pitch 1.1 um, 4 dummy gates,"
        " Metal2 over each gate 0 um2",
        f"surroundings FAIL {cell}: {tmp_path / cell}.gds: no such file"]


def test_command_given_only_a_fixture_fails(tmp_path):
    fixture = switch(FIXTURE).write(tmp_path)
    alone = run(fixture, FIXTURE)
    assert alone.returncode == 1
    assert alone.stdout.splitlines() == [
        f"surroundings n/a {FIXTURE}: a transmission gate, no matched group",
        "surroundings FAIL no mirror or pair among the cells given"]

    case = pair_case(tmp_path)
    drawing, _ = draw_rows(case.cell, ["daaaad", "daaaad"])
    together = run("--cases", tmp_path / "cases.tcl", fixture, FIXTURE, drawing.write(tmp_path), case.cell)
    assert together.returncode == 0, together.stdout


# the cases hold a ringless gate beside the pair, and the folder its cell
# and fixture, with and without the fixture's ring; only the pair is judged
@pytest.mark.parametrize("present", ["fixture", "ring_removed", "ringless_alone"])
def test_command_on_cases_with_fixture(tmp_path, present):
    cases = write_cases(tmp_path, PAIR % (1, 0), TGATE)
    found = surroundings.read_cases(cases)
    assert list(found) == ["pair_test"]
    cell = found["pair_test"].cell
    drawing, _ = draw_rows(cell, ["daaaad", "daaaad"])
    drawing.write(tmp_path)
    switch(RINGLESS, ring=False).write(tmp_path)
    if present != "ringless_alone":
        switch(FIXTURE, ring=present == "fixture").write(tmp_path)

    passed = run("--cases", cases, "--gds", tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == (f"surroundings ok {cell}: 8 active gates, pitch 1.1 um, 4 dummy gates,"
                             " Metal2 over each gate 0 um2\n")


def test_command_without_cases_fails(tmp_path):
    cases = write_cases(tmp_path, RING)
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout == "surroundings FAIL no mirror or pair case to check\n"


@pytest.mark.parametrize("text", ["set cases {\n",
                                  "set cases {{name broken generator pair options {-type q}}}\n",
                                  "set cases {{name broken generator pair options {-w 1 -l 1 -dummyrows 2}}}\n",
                                  "set cases {{generator pair options {-w 1 -l 1}}}\n"],
                         ids=["unclosed", "bad_options", "bad_dummyrows", "no_name"])
def test_garbled_cases_fail(tmp_path, text):
    cases = tmp_path / "cases.tcl"
    cases.write_text(text)
    with pytest.raises(surroundings.CaseError):
        surroundings.read_cases(cases)
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout.startswith("surroundings FAIL cannot read")


# a cases file that writes to standard output leaves the reader a line it
# does not know
def test_unparsed_reader_line_fails(tmp_path):
    cases = write_cases(tmp_path, PAIR % (1, 0), before="puts {case pair_test qd_pair 1 0 uu ux}\n")
    with pytest.raises(surroundings.CaseError, match="unparsed line from the case reader: 'case pair_test qd_pair 1 0 uu ux'"):
        surroundings.read_cases(cases)
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout.startswith("surroundings FAIL unparsed line from the case reader")


# deliberate test bug: the cases file replaces unit_grid, which the reader
# has sourced before it, with one that returns a garbled grid
@pytest.mark.parametrize("grid, message", [
    ("{{IN OUT1} {IN OUT1 RAIL}}", "pair_test: unit 'IN OUT1' is neither a device nor dummy"),
    ("{{IN OUT1 RAIL} {IN OUT1 RAIL}} {dummy}", "unparsed line from the case reader: 'case pair_test"),
], ids=["bad_unit", "unequal_rows"])
def test_garbled_grid_fails(tmp_path, grid, message):
    override = f"proc quasi_diff::unit_grid {{generator arguments}} {{return {{{grid}}}}}\n"
    cases = write_cases(tmp_path, PAIR % (1, 0), before=override)
    with pytest.raises(surroundings.CaseError, match=re.escape(message)):
        surroundings.read_cases(cases)
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout.startswith("surroundings FAIL ")


def test_missing_cases_fail(tmp_path):
    with pytest.raises(surroundings.CaseError):
        surroundings.read_cases(tmp_path / "absent.tcl")
    failed = run("--cases", tmp_path / "absent.tcl", "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout.startswith("surroundings FAIL cannot read")
    explicit = run("--cases", tmp_path / "absent.tcl", tmp_path / "absent.gds", "qd_pair_test")
    assert explicit.returncode == 1
    assert explicit.stdout.startswith("surroundings FAIL cannot read")


def test_reader_gives_the_case_figures(tmp_path):
    found = surroundings.read_cases(write_cases(tmp_path, PAIR % (2, 1), MIRROR))
    pair, mirror = found["pair_test"], found["mirror_test"]
    assert (pair.cell, pair.dummies, pair.dummyrows, pair.rows) == (
        "qd_pair_n_w8_l10_f4_abab_rows2_d2_dr1", 2, 1, ["uu", "uu"])
    assert (pair.full_rows, pair.dummy_gates) == (2, 24)
    assert (mirror.dummies, mirror.dummyrows, mirror.full_rows) == (1, 0, 0)
    assert mirror.dummy_gates == 3 * 2 + 2 * sum(row.count("f") for row in mirror.rows)


# dummyrows auto resolves by the gate length: full dummy rows below 1 um
@pytest.mark.parametrize("length, rows", [(0.995, 1), (1, 0)])
def test_reader_resolves_auto_dummy_rows(tmp_path, length, rows):
    entry = PAIR.replace("-l 10", f"-l {length}").replace(" -dummyrows %d", "") % 1
    case = surroundings.read_cases(write_cases(tmp_path, entry))["pair_test"]
    assert case.dummyrows == rows
    assert case.full_rows == 2 * rows


# end dummies

@pytest.mark.parametrize("dummyrows", [0, 1])
def test_dummies_as_asked_pass(tmp_path, dummyrows):
    case = pair_case(tmp_path, dummies=2, dummyrows=dummyrows)
    rows = ["ddaaaadd", "ddaaaadd"]
    if dummyrows:
        rows = ["d" * 8] + rows + ["d" * 8]
    drawing, _ = draw_rows(case.cell, rows)
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    assert result.line() == (f"surroundings ok {case.cell}: 8 active gates, pitch 1.1 um,"
                             f" {8 + 16 * dummyrows} dummy gates, Metal2 over each gate 0 um2")


@pytest.mark.parametrize("pattern, found", [("dddaaaadd", 3), ("daaaadd", 1)], ids=["one_more", "one_less"])
@pytest.mark.parametrize("row, side", [(0, "left"), (1, "right")], ids=["first_row_left", "last_row_right"])
def test_end_dummies_one_off_fail(tmp_path, pattern, found, row, side):
    case = pair_case(tmp_path, dummies=2)
    rows = ["ddaaaadd", "ddaaaadd"]
    rows[row] = pattern if side == "left" else pattern[::-1]
    drawing, boxes = draw_rows(case.cell, rows)
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    outer = boxes[row][0 if side == "left" else -1].center()
    assert result.line() == (
        f"surroundings FAIL {case.cell}: {found} dummy gate{'s' if found > 1 else ''} at the {side} end"
        f" of row {row + 1} from the bottom against 2 (outermost gate at {outer.x:g}, {outer.y:g} um),"
        f" {6 + found} dummy gates against 8")


# one end too long and another too short leave the total as asked; the
# lower row is reported, whichever of the two it holds
@pytest.mark.parametrize("lower, upper", [("dddaaaadd", "ddaaaad"), ("daaaadd", "ddaaaaddd")],
                         ids=["more_below", "less_below"])
def test_lower_row_end_reported(tmp_path, lower, upper):
    case = pair_case(tmp_path, dummies=2)
    drawing, boxes = draw_rows(case.cell, [lower, upper])
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    found = len(lower) - len(lower.lstrip("d"))
    outer = boxes[0][0].center()
    assert result.line() == (
        f"surroundings FAIL {case.cell}: {found} dummy gate{'s' if found > 1 else ''} at the left end"
        f" of row 1 from the bottom against 2 (outermost gate at {outer.x:g}, {outer.y:g} um)")


def test_filler_inside_row_counted(tmp_path):
    case = pair_case(tmp_path, dummies=2)
    drawing, _ = draw_rows(case.cell, ["ddaaddaadd", "ddaaaadd"])
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    assert result.line() == f"surroundings FAIL {case.cell}: 10 dummy gates against 8"


def test_active_row_missing_fails(tmp_path):
    case = pair_case(tmp_path)
    drawing, _ = draw_rows(case.cell, ["daaaad"])
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    assert result.line() == f"surroundings FAIL {case.cell}: 1 active row against 2, 2 dummy gates against 4"


# full dummy rows

@pytest.mark.parametrize("missing", [0, -1], ids=["below", "above"])
def test_full_dummy_row_missing_fails(tmp_path, missing):
    case = pair_case(tmp_path, dummies=2, dummyrows=1)
    rows = ["d" * 8, "ddaaaadd", "ddaaaadd", "d" * 8]
    del rows[missing]
    drawing, _ = draw_rows(case.cell, rows)
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    assert result.line() == f"surroundings FAIL {case.cell}: 1 full dummy row against 2, 16 dummy gates against 24"


@pytest.mark.parametrize("extra", [0, 4], ids=["below", "above"])
def test_full_dummy_row_extra_fails(tmp_path, extra):
    case = pair_case(tmp_path, dummies=2, dummyrows=1)
    rows = ["d" * 8, "ddaaaadd", "ddaaaadd", "d" * 8]
    rows.insert(extra, "d" * 8)
    drawing, _ = draw_rows(case.cell, rows)
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    assert result.line() == f"surroundings FAIL {case.cell}: 3 full dummy rows against 2, 32 dummy gates against 24"


@pytest.mark.parametrize("extra", [0, 2], ids=["below", "above"])
def test_full_dummy_row_unasked_fails(tmp_path, extra):
    case = pair_case(tmp_path)
    rows = ["daaaad", "daaaad"]
    rows.insert(extra, "d" * 6)
    drawing, _ = draw_rows(case.cell, rows)
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    assert result.line() == f"surroundings FAIL {case.cell}: 1 full dummy row against 0, 10 dummy gates against 4"


# filler units at row ends, in the rows that unit_grid gives

def mirror_case(folder, dummies):
    entry = MIRROR.replace("-dummies 1", f"-dummies {dummies}")
    case = surroundings.read_cases(write_cases(folder, entry))["mirror_test"]
    ends = [(number, side, fillers) for number, row in enumerate(case.rows)
            for side, fillers in zip(("left", "right"), case.end_fillers(row)) if fillers]
    assert ends, f"no filler unit at a row end in {case.rows}, the test needs another case"
    return case, ends[0]


@pytest.mark.parametrize("dummies", [1, 2])
def test_filler_at_row_end_passes(tmp_path, dummies):
    case, _ = mirror_case(tmp_path, dummies)
    drawing, _ = draw_rows(case.cell, [unit_pattern(case, row) for row in case.rows])
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    active = 2 * sum(row.count("u") for row in case.rows)
    assert result.line() == (f"surroundings ok {case.cell}: {active} active gates, pitch 1.1 um,"
                             f" {case.dummy_gates} dummy gates, Metal2 over each gate 0 um2")


@pytest.mark.parametrize("change", [1, -1], ids=["one_more", "one_less"])
@pytest.mark.parametrize("dummies, ends", [(1, "1 end dummy"), (2, "2 end dummies")])
def test_filler_end_one_off_fails(tmp_path, change, dummies, ends):
    case, (number, side, fillers) = mirror_case(tmp_path, dummies)
    rows = [unit_pattern(case, row) for row in case.rows]
    if side == "left":
        rows[number] = rows[number][1:] if change < 0 else "d" + rows[number]
    else:
        rows[number] = rows[number][:-1] if change < 0 else rows[number] + "d"
    drawing, boxes = draw_rows(case.cell, rows)
    result = surroundings.check_file(drawing.write(tmp_path), case.cell, case)
    expected = case.dummies + 2 * fillers
    outer = boxes[number][0 if side == "left" else -1].center()
    units = "1 filler unit" if fillers == 1 else f"{fillers} filler units"
    assert result.line() == (
        f"surroundings FAIL {case.cell}: {expected + change} dummy gates at the {side} end of row {number + 1}"
        f" from the bottom against {expected}, {ends} beyond {units}"
        f" (outermost gate at {outer.x:g}, {outer.y:g} um), {case.dummy_gates + change} dummy gates"
        f" against {case.dummy_gates}")


# built cells

def built(name):
    case = surroundings.read_cases()[name]
    path = surroundings.GDS / f"{case.cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layout before this test"
    return case, path


def remove_end_dummy(path, cell, folder, side="left"):
    # deliberate test bug: the row of the first active gate loses its
    # outermost gate at one end, cut away with its outer diffusion, in a
    # copy of the built cell
    layout, top = gates.load(path, cell)
    extraction = gates.extract(layout, top)
    number = next(gate.island for gate in extraction.gates if not gate.dummy)
    row = [gate for gate in extraction.gates if gate.island == number]
    island = extraction.islands[number].bbox()
    if side == "left":
        end = min(row, key=lambda gate: gate.box.left)
        cut = kdb.Box(island.left, island.bottom, end.box.right, island.top)
    else:
        end = max(row, key=lambda gate: gate.box.right)
        cut = kdb.Box(end.box.left, island.bottom, island.right, island.top)
    assert end.dummy, f"{cell}: the row does not end in a dummy on the {side}"
    for layer in (gates.ACTIV, gates.GATPOLY):
        shapes = top.shapes(layout.layer(*layer))
        kept = kdb.Region(shapes) - kdb.Region(cut)
        shapes.clear()
        shapes.insert(kept)
    copy = Path(folder) / f"{cell}.gds"
    layout.write(str(copy))
    return copy


# needs the layouts of make layout, which the test target of the Makefile
# builds first
@pytest.mark.built
def test_built_pair_without_end_dummy_fails(tmp_path):
    case, path = built("pair_n_rx")
    built_result = surroundings.check_file(path, case.cell, case)
    assert built_result.ok, built_result.line()

    result = surroundings.check_file(remove_end_dummy(path, case.cell, tmp_path), case.cell, case)
    assert result.line().startswith(f"surroundings FAIL {case.cell}: no gate beside on the left")


# the outer of two end dummies leaves every active gate its neighbour, so
# only the count finds it
@pytest.mark.built
@pytest.mark.parametrize("side", ["left", "right"])
def test_built_pair_without_outer_end_dummy_fails(tmp_path, side):
    case, path = built("pair_n_ends_min")
    assert case.dummies == 2
    built_result = surroundings.check_file(path, case.cell, case)
    assert built_result.ok, built_result.line()

    result = surroundings.check_file(remove_end_dummy(path, case.cell, tmp_path, side), case.cell, case)
    assert result.line().startswith(
        f"surroundings FAIL {case.cell}: 1 dummy gate at the {side} end of row 1 from the bottom against 2")
    assert result.line().endswith(f", {case.dummy_gates - 1} dummy gates against {case.dummy_gates}")


@pytest.mark.built
def test_built_cell_given_explicitly_takes_its_case():
    case, path = built("pair_n_ends_min")
    passed = run(path, case.cell)
    assert passed.returncode == 0, passed.stdout
    assert passed.stdout.startswith(f"surroundings ok {case.cell}: ")


@pytest.mark.built
def test_built_cases_pass():
    passed = run("--cases", surroundings.CASES, "--gds", surroundings.GDS)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    lines = passed.stdout.splitlines()
    assert len(lines) == len(surroundings.read_cases())
    assert all(line.startswith("surroundings ok ") for line in lines), passed.stdout


# the generator ended a rail 0.15 um past the centre of its last via (half a
# via and the metal overlap)
RAIL_END = 150


def cut_rail_to_last_user(path, cell, folder, net):
    # deliberate test bug: the net's Metal2 rail over the row is cut back to
    # end at its last user's via, as rails ended before they ran the whole
    # row, in a copy of the built cell
    layout, top = gates.load(path, cell)
    label = next((shape.text for shape in top.shapes(layout.layer(*gates.LABELS[gates.METAL2])).each()
                  if shape.is_text() and shape.text.string == net), None)
    assert label is not None, f"{cell}: no {net} label on Metal2"
    metal = top.shapes(layout.layer(*gates.METAL2))
    point = kdb.Point() + label.trans.disp
    rail = next(polygon for polygon in kdb.Region(metal).merged().each() if polygon.inside(point)).bbox()
    vias = kdb.Region(top.shapes(layout.layer(*gates.VIA1))) & kdb.Region(rail)
    end = max(via.bbox().center().x for via in vias.each()) + RAIL_END
    assert end < rail.right, f"{cell}: the {net} rail already ends at its last via"

    kept = kdb.Region(metal) - kdb.Region(kdb.Box(end, rail.bottom, rail.right, rail.top))
    metal.clear()
    metal.insert(kept)
    copy = Path(folder) / f"{cell}.gds"
    layout.write(str(copy))
    return copy, rail


# the slice's PMOS load mirror, one row with the OUT1 rail over it; cut
# back, the rail leaves the last OUT1 gate bare
@pytest.mark.built
def test_built_mirror_rail_cut_back_fails(tmp_path):
    case, path = built("mirror1_p_load")
    built_result = surroundings.check_file(path, case.cell, case)
    assert built_result.ok, built_result.line()

    copy, rail = cut_rail_to_last_user(path, case.cell, tmp_path, "OUT1")
    layout, top = gates.load(path, case.cell)
    dbu = layout.dbu
    active = [gate for gate in gates.extract(layout, top).gates if not gate.dummy]
    last = max(active, key=lambda gate: gate.box.left)
    full = (kdb.Region(top.shapes(layout.layer(*gates.METAL2))) & kdb.Region(last.box)).area()
    bare = full - last.box.width() * rail.height()
    centre = last.box.center()
    result = surroundings.check_file(copy, case.cell, case)
    assert result.line() == (
        f"surroundings FAIL {case.cell}: Metal2 over the gate {bare * dbu * dbu:g} um2 against"
        f" {full * dbu * dbu:g} um2 (first offending gate at {centre.x * dbu:g}, {centre.y * dbu:g} um)")
