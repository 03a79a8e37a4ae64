import importlib.util
import os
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
    # a shared-diffusion row along x, one letter a gate: d a dummy tied to
    # the diffusion on both sides, a an active gate, t and b active gates
    # whose poly stops 0.1 um short of the top or the bottom of the Activ.
    # Returns the gate boxes
    def row(self, pattern, x0=0.0, y0=0.0, w=1.0, l=0.5, spacing=0.6, ends=0.4,
            gaps=None, pmos=False, dogbone=False):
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



def check(drawing, folder):
    return surroundings.check_file(drawing.write(folder), drawing.cell.name)


def test_row_passes(tmp_path):
    drawing = Drawing()
    drawing.row("daaaad")
    result = check(drawing, tmp_path)
    assert result.line() == "surroundings ok qd_pair_test: 4 active gates, pitch 1.1 um"


def test_two_rows_pass(tmp_path):
    drawing = Drawing("qd_mirror_test")
    drawing.row("daaad")
    drawing.row("daaad", y0=4)
    result = check(drawing, tmp_path)
    assert result.line() == "surroundings ok qd_mirror_test: 6 active gates, pitch 1.1 um"


def test_dogbone_row_passes(tmp_path):
    drawing = Drawing()
    drawing.row("daaad", w=0.15, l=0.13, spacing=0.44)
    result = check(drawing, tmp_path)
    assert result.line() == "surroundings ok qd_pair_test: 3 active gates, pitch 0.57 um"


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
    assert result.line() == "surroundings ok qd_mirror_test: 4 active gates, pitch 1.5 um"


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


def test_command(tmp_path):
    good = Drawing("qd_pair_good")
    good.row("daad")
    bad = Drawing("qd_pair_bad")
    bad.row("aad")
    good_path = good.write(tmp_path)
    bad_path = bad.write(tmp_path)

    passed = run(good_path, "qd_pair_good")
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == "surroundings ok qd_pair_good: 2 active gates, pitch 1.1 um\n"

    failed = run(good_path, "qd_pair_good", bad_path, "qd_pair_bad", tmp_path / "absent.gds", "qd_pair_absent")
    assert failed.returncode == 1
    lines = failed.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("surroundings ok qd_pair_good")
    assert lines[1].startswith("surroundings FAIL qd_pair_bad: no gate beside on the left")
    assert lines[2].startswith("surroundings FAIL qd_pair_absent: ") and "no such file" in lines[2]

    assert run(good_path).returncode == 2


def test_command_on_cases(tmp_path):
    cases = tmp_path / "cases.tcl"
    cases.write_text("set cases {\n"
                     "    {name pair_test generator pair arity pair_n\n"
                     "        options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 1}}\n"
                     "    {name ring_test generator guardring arity ring_ptap\n"
                     "        options {-type ptap -box {0 0 1 1} -width 0.3}}\n"
                     "}\n")
    cell = surroundings.read_cases(cases)["pair_test"]
    drawing = Drawing(cell)
    drawing.row("daaaad")
    drawing.row("daaaad", y0=4)
    drawing.write(tmp_path)

    passed = run("--cases", cases, "--gds", tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == f"surroundings ok {cell}: 8 active gates, pitch 1.1 um\n"

    failed = run("--cases", cases, "--gds", tmp_path / "absent")
    assert failed.returncode == 1
    assert failed.stdout.startswith(f"surroundings FAIL {cell}: ")


def test_command_given_only_a_fixture_fails(tmp_path):
    fixture = switch(FIXTURE).write(tmp_path)
    pair = Drawing("qd_pair_good")
    pair.row("daad")
    alone = run(fixture, FIXTURE)
    assert alone.returncode == 1
    assert alone.stdout.splitlines() == [
        f"surroundings n/a {FIXTURE}: a transmission gate, no matched group",
        "surroundings FAIL no mirror or pair among the cells given"]
    together = run(fixture, FIXTURE, pair.write(tmp_path), "qd_pair_good")
    assert together.returncode == 0, together.stdout


# the cases hold a ringless gate beside the pair, and the folder its cell
# and fixture, with and without the fixture's ring; only the pair is judged
@pytest.mark.parametrize("present", ["fixture", "ring_removed", "ringless_alone"])
def test_command_on_cases_with_fixture(tmp_path, present):
    cases = tmp_path / "cases.tcl"
    cases.write_text("set cases {\n"
                     "    {name pair_test generator pair arity pair_n\n"
                     "        options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 1}}\n"
                     "    {name tgate_test generator tgate arity tgate\n"
                     "        options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}\n"
                     "}\n")
    cell = surroundings.read_cases(cases)["pair_test"]
    assert list(surroundings.read_cases(cases)) == ["pair_test"]
    drawing = Drawing(cell)
    drawing.row("daaaad")
    drawing.row("daaaad", y0=4)
    drawing.write(tmp_path)
    switch(RINGLESS, ring=False).write(tmp_path)
    if present != "ringless_alone":
        switch(FIXTURE, ring=present == "fixture").write(tmp_path)

    passed = run("--cases", cases, "--gds", tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == f"surroundings ok {cell}: 8 active gates, pitch 1.1 um\n"


def test_command_without_cases_fails(tmp_path):
    cases = tmp_path / "cases.tcl"
    cases.write_text("set cases {\n"
                     "    {name ring_test generator guardring arity ring_ptap\n"
                     "        options {-type ptap -box {0 0 1 1} -width 0.3}}\n"
                     "}\n")
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout == "surroundings FAIL no mirror or pair case to check\n"


@pytest.mark.parametrize("text", ["set cases {\n", "set cases {{name broken generator pair options {-type q}}}\n"],
                         ids=["unclosed", "bad_options"])
def test_garbled_cases_fail(tmp_path, text):
    cases = tmp_path / "cases.tcl"
    cases.write_text(text)
    with pytest.raises(surroundings.CaseError):
        surroundings.read_cases(cases)
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout.startswith("surroundings FAIL cannot read")


def test_missing_cases_fail(tmp_path):
    with pytest.raises(surroundings.CaseError):
        surroundings.read_cases(tmp_path / "absent.tcl")


def remove_end_dummy(path, cell, folder):
    # deliberate test bug: the row of the first active gate loses its left
    # end dummy, cut away with its outer diffusion, in a copy of the built cell
    layout, top = gates.load(path, cell)
    extraction = gates.extract(layout, top)
    number = next(gate.island for gate in extraction.gates if not gate.dummy)
    end = min((gate for gate in extraction.gates if gate.island == number), key=lambda gate: gate.box.left)
    assert end.dummy, f"{cell}: the row does not start with a dummy"
    island = extraction.islands[number].bbox()
    cut = kdb.Region(kdb.Box(island.left, island.bottom, end.box.right, island.top))
    for layer in (gates.ACTIV, gates.GATPOLY):
        shapes = top.shapes(layout.layer(*layer))
        kept = kdb.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    copy = Path(folder) / f"{cell}.gds"
    layout.write(str(copy))
    return copy


# needs the layouts of make layout, which the test target of the Makefile
# builds first
@pytest.mark.built
def test_built_pair_without_end_dummy_fails(tmp_path):
    cell = surroundings.read_cases()["pair_n_rx"]
    path = surroundings.GDS / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layout before this test"

    built = surroundings.check_file(path, cell)
    assert built.ok, built.line()

    result = surroundings.check_file(remove_end_dummy(path, cell, tmp_path), cell)
    assert result.line().startswith(f"surroundings FAIL {cell}: no gate beside on the left")
