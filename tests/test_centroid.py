import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

import drawing

ROOT = Path(__file__).resolve().parent.parent
CENTROID = ROOT / "checks" / "centroid.py"

spec = importlib.util.spec_from_file_location("centroid", CENTROID)
centroid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centroid)
gates = sys.modules["gates"]

# the drawings' finger pitch is 1.1 um, so the limit along the rows is
# 0.55 um, and their rows stand 6 um apart
ROW = 6.0
ALONG = 0.55


def check(array, folder, labels=None):
    return centroid.check_file(array.finish(labels).write(folder), array.cell.name)


# an output in the outer rows and the input in the middle row, so that both
# centroids share their y and the outer rows' shift is the offset along x
def shifted(shift):
    array = drawing.Array()
    array.row("11", x0=shift)
    array.row("ii", y0=ROW)
    array.row("11", x0=shift, y0=2 * ROW)
    return array


@pytest.mark.parametrize("shift, ok", [(ALONG, True), (ALONG + 0.001, False),
                                       (-ALONG, True), (-ALONG - 0.001, False)],
                         ids=["plus_x_at_limit", "plus_x_past", "minus_x_at_limit", "minus_x_past"])
def test_limit_along_rows(tmp_path, shift, ok):
    result = check(shifted(shift), tmp_path)
    figures = f"OUT1 along {shift:g} um (limit 0.55 um), across 0 um (limit 6 um)"
    verdict = "ok qd_mirror_test: worst" if ok else "FAIL qd_mirror_test:"
    assert result.line() == f"centroid {verdict} {figures}"
    assert result.ok == ok


# the input in the row at one end, OUT2 split between both end rows and OUT1
# in the middle row, which is moved towards the far end: OUT2 stays at one
# row pitch and OUT1 goes past it by the move
@pytest.mark.parametrize("sense", [1, -1], ids=["plus_y", "minus_y"])
@pytest.mark.parametrize("move", [0.0, 0.001], ids=["at_limit", "past"])
def test_limit_across_rows(tmp_path, sense, move):
    array = drawing.Array()
    ends = ["2ii2", "2--2"] if sense > 0 else ["2--2", "2ii2"]
    array.row(ends[0])
    array.row("-11-", y0=ROW + sense * move)
    array.row(ends[1], y0=2 * ROW)
    result = check(array, tmp_path)
    across = f"{sense * (ROW + move):g}"
    out1 = f"OUT1 along 0 um (limit 0.55 um), across {across} um (limit 6 um)"
    if move:
        assert result.line() == f"centroid FAIL qd_mirror_test: {out1}"
    else:
        assert result.line() == f"centroid ok qd_mirror_test: worst {out1}"
    assert [(offset.name, float(offset.across) / 1000) for offset in result.offsets] == [
        ("OUT1", pytest.approx(sense * (ROW + move))), ("OUT2", pytest.approx(sense * ROW))]


# one row: every gate shares the row's y but for a notch in the Activ under
# one output gate's top end, which moves its centre down by half the notch
@pytest.mark.parametrize("notch, ok", [(0.008, True), (0.009, False)], ids=["within_one_dbu", "past"])
def test_single_row_across_tolerance(tmp_path, notch, ok):
    array = drawing.Array()
    boxes = array.row("1ii1")
    gate = boxes[1]
    shapes = array.cell.shapes(array.layout.layer(*gates.ACTIV))
    kept = kdb.Region(shapes) - kdb.Region(kdb.DBox(gate.left, gate.top - notch, gate.right, gate.top).to_itype(0.001))
    shapes.clear()
    shapes.insert(kept)
    result = check(array, tmp_path)

    # OUT1 has three whole gates and the notched one, all 0.5 um long
    full, cut = 1.0, 1.0 - notch
    y = (3 * full * full / 2 + cut * cut / 2) / (3 * full + cut)
    assert float(result.offsets[0].across) / 1000 == pytest.approx(y - 0.5, abs=1e-9)
    assert result.across_limit == 1
    assert result.ok == ok, result.line()
    assert "(limit 0.001 um)" in result.line()


# OUT1 in rows 1 and 3 and OUT2 in rows 0 and 4, each pair of rows moved on
# its own, the input in row 2
def two_outputs(out1, out2):
    array = drawing.Array()
    for number, (pattern, shift) in enumerate([("2", out2), ("1", out1), ("i", 0), ("1", out1), ("2", out2)]):
        array.row(pattern, x0=shift, y0=number * ROW)
    return array


@pytest.mark.parametrize("out1, out2, worst", [(0.2, -0.4, "OUT2"), (-0.4, 0.2, "OUT1")],
                         ids=["worst_last", "worst_first"])
def test_worst_output_named(tmp_path, out1, out2, worst):
    result = check(two_outputs(out1, out2), tmp_path)
    assert result.line() == (f"centroid ok qd_mirror_test: worst {worst} along -0.4 um"
                             " (limit 0.55 um), across 0 um (limit 6 um)")
    assert result.worst_distance == pytest.approx(0.4)


@pytest.mark.parametrize("out1, out2", [(0.6, -1.2), (-1.2, 0.6)], ids=["worse_last", "worse_first"])
def test_every_missing_output_named(tmp_path, out1, out2):
    result = check(two_outputs(out1, out2), tmp_path)
    assert result.line() == (f"centroid FAIL qd_mirror_test: OUT1 along {out1:g} um (limit 0.55 um),"
                             f" across 0 um (limit 6 um); OUT2 along {out2:g} um (limit 0.55 um),"
                             " across 0 um (limit 6 um)")
    assert result.worst_distance == pytest.approx(1.2)


def test_one_output_missing_is_named_alone(tmp_path):
    result = check(two_outputs(0.3, -0.56), tmp_path)
    assert result.line() == ("centroid FAIL qd_mirror_test: OUT2 along -0.56 um (limit 0.55 um),"
                             " across 0 um (limit 6 um)")


# labels

@pytest.mark.parametrize("labels, message", [
    ({"IN": "OUT1", "OUT1": "IN"}, "the diode-connected net carries OUT1, not IN"),
    ({"IN": None}, "the diode-connected net carries no label, not IN"),
    ({"OUT1": None}, "a drain net of 4 gates carries no label, not one OUTk label"),
    ({"OUT1": "RAIL"}, "a drain net of 4 gates carries RAIL, not one OUTk label"),
    ({"OUT1": "OUT2"}, "one OUTk label on two drain nets (OUT2, OUT2)"),
    ({"RAIL": "IN"}, "the label IN is also on another net than the diode-connected one"),
], ids=["in_and_out1_swapped", "no_in", "no_out1", "out1_named_rail", "out2_twice", "in_twice"])
def test_mirror_labels_that_do_not_fit_fail(tmp_path, labels, message):
    array = drawing.Array()
    array.row("1ii2")
    array.row("2ii1", y0=ROW)
    result = check(array, tmp_path, labels)
    assert result.line() == f"centroid FAIL qd_mirror_test: {message}"


def test_no_labels_fail(tmp_path):
    array = drawing.Array()
    array.row("1ii1")
    result = check(array, tmp_path, {net: None for net in ("IN", "OUT1", "RAIL")})
    assert result.line() == "centroid FAIL qd_mirror_test: no port labels on Metal1 to Metal4"


def test_no_diode_connected_net_fails(tmp_path):
    array = drawing.Array(devices={"i": ("BIAS", "IN"), "1": ("BIAS", "OUT1")})
    array.row("1ii1")
    result = check(array, tmp_path)
    assert result.line() == ("centroid FAIL qd_mirror_test: no diode-connected net"
                             " (the gate net of the active gates is no drain)")


def test_three_gate_nets_fail(tmp_path):
    array = drawing.Array(devices={"a": ("A", "X"), "b": ("B", "X"), "c": ("C", "Y")})
    array.row("abc")
    result = check(array, tmp_path)
    assert result.line() == ("centroid FAIL qd_mirror_test: no mirror or pair found"
                             " (3 gate nets among the active gates)")


# pairs

def pair(rows):
    array = drawing.Array("qd_pair_test", devices=drawing.PAIR, source="TAIL")
    for number, (pattern, shift) in enumerate(rows):
        array.row(pattern, x0=shift, y0=number * ROW)
    return array


def test_pair_passes(tmp_path):
    result = check(pair([("ab", 0), ("ba", 0)]), tmp_path)
    assert result.line() == ("centroid ok qd_pair_test: worst B along 0 um (limit 0.55 um),"
                             " across 0 um (limit 6 um)")


# one side in the middle row and the other split over the outer rows, which
# move 1.2 um to the right
@pytest.mark.parametrize("outer, along", [("b", "1.2"), ("a", "-1.2")], ids=["b_moved", "a_moved"])
def test_pair_side_judged_against_the_other(tmp_path, outer, along):
    inner = "b" if outer == "a" else "a"
    result = check(pair([(outer * 2, 1.2), (inner * 2, 0), (outer * 2, 1.2)]), tmp_path)
    assert result.line() == (f"centroid FAIL qd_pair_test: B along {along} um (limit 0.55 um),"
                             " across 0 um (limit 6 um)")


@pytest.mark.parametrize("labels, message", [
    ({"INN": "DN", "DN": "INN"}, "device B (INN, DN) has no gates"),
    ({"INP": None}, "no pair found (no nets carry the label INP)"),
    ({"DN": "DP"}, "no pair found (2 nets carry the label DP)"),
], ids=["inn_and_dn_swapped", "no_inp", "dp_twice"])
def test_pair_labels_that_do_not_fit_fail(tmp_path, labels, message):
    result = check(pair([("ab", 0), ("ba", 0)]), tmp_path, labels)
    assert result.line() == f"centroid FAIL qd_pair_test: {message}"


def test_pair_without_device_b_fails(tmp_path):
    # B's units drain into a net of their own, so no gate on INN has its
    # drain on DN
    array = drawing.Array("qd_pair_test", devices={"a": ("INP", "DP"), "b": ("INN", "DX")}, source="TAIL")
    array.row("abba")
    array.rail("DN", 3.5, 3.0)
    result = check(array, tmp_path)
    assert result.line() == "centroid FAIL qd_pair_test: device B (INN, DN) has no gates"


# geometry

def test_rows_along_y_fail(tmp_path):
    array = drawing.Array()
    array.row("1ii1")
    array.row("1ii1", y0=ROW)
    array.finish()
    array.cell.transform(kdb.Trans(kdb.Trans.R90))
    result = centroid.check_file(array.write(tmp_path), array.cell.name)
    assert result.line().startswith("centroid FAIL qd_mirror_test: gates do not form rows along x")


def test_unequal_finger_pitch_fails(tmp_path):
    array = drawing.Array()
    array.row("1ii1")
    array.spacing = 0.7
    array.row("1ii1", y0=ROW)
    result = check(array, tmp_path)
    assert result.line() == "centroid FAIL qd_mirror_test: the finger pitch is not one value (1.1 and 1.2 um)"


def test_nmos_and_pmos_fail(tmp_path):
    array = drawing.Array()
    array.row("1ii1")
    array.row("1ii1", y0=ROW)
    array.box(gates.NWELL, -1, ROW - 3, 12, ROW + 3)
    array.box(gates.PSD, -1, ROW - 0.5, 12, ROW + 1.5)
    result = check(array, tmp_path)
    assert result.line() == "centroid FAIL qd_mirror_test: no mirror or pair found (NMOS and PMOS gates)"


# files

def test_missing_gds_fails(tmp_path):
    result = centroid.check_file(tmp_path / "absent.gds", "qd_mirror_test")
    assert result.line().startswith("centroid FAIL qd_mirror_test: ")
    assert "no such file" in result.line()


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    result = centroid.check_file(path, "qd_mirror_test")
    assert not result.ok
    assert "cannot read" in result.line()


def test_wrong_top_cell_fails(tmp_path):
    array = drawing.Array()
    array.row("1ii1")
    result = centroid.check_file(array.finish().write(tmp_path), "qd_mirror_other")
    assert not result.ok
    assert "top cell is qd_mirror_test, expected qd_mirror_other" in result.line()


# the command

def run(*arguments):
    return subprocess.run([sys.executable, str(CENTROID), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_command(tmp_path):
    good = drawing.Array("qd_mirror_good")
    good.row("1ii1")
    bad = drawing.Array("qd_mirror_bad")
    bad.row("i11-")
    good_path = good.finish().write(tmp_path)
    bad_path = bad.finish().write(tmp_path)

    passed = run(good_path, "qd_mirror_good")
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == ("centroid ok qd_mirror_good: worst OUT1 along 0 um (limit 0.55 um),"
                             " across 0 um (limit 0.001 um)\n")

    failed = run(good_path, "qd_mirror_good", bad_path, "qd_mirror_bad", tmp_path / "absent.gds", "qd_mirror_absent")
    assert failed.returncode == 1
    lines = failed.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith("centroid ok qd_mirror_good")
    assert lines[1] == ("centroid FAIL qd_mirror_bad: OUT1 along 3.3 um (limit 0.55 um),"
                        " across 0 um (limit 0.001 um)")
    assert lines[2].startswith("centroid FAIL qd_mirror_absent: ") and "no such file" in lines[2]

    assert run(good_path).returncode == 2


def test_command_on_cases(tmp_path):
    cases = tmp_path / "cases.tcl"
    cases.write_text("set cases {\n"
                     "    {name pair_test generator pair arity pair_n\n"
                     "        options {-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 1}}\n"
                     "    {name tgate_test generator tgate arity tgate\n"
                     "        options {-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}\n"
                     "    {name ring_test generator guardring arity ring_ptap\n"
                     "        options {-type ptap -box {0 0 1 1} -width 0.3}}\n"
                     "}\n")
    cell = centroid.read_cases(cases)["pair_test"].cell
    array = drawing.Array(cell, devices=drawing.PAIR, source="TAIL")
    array.row("abab")
    array.row("baba", y0=ROW)
    array.finish().write(tmp_path)

    passed = run("--cases", cases, "--gds", tmp_path)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout == (f"centroid ok {cell}: worst B along 0 um (limit 0.55 um),"
                             " across 0 um (limit 6 um)\n")

    failed = run("--cases", cases, "--gds", tmp_path / "absent")
    assert failed.returncode == 1
    assert failed.stdout.startswith(f"centroid FAIL {cell}: ")


def test_command_without_cases_fails(tmp_path):
    cases = tmp_path / "cases.tcl"
    cases.write_text("set cases {\n"
                     "    {name ring_test generator guardring arity ring_ptap\n"
                     "        options {-type ptap -box {0 0 1 1} -width 0.3}}\n"
                     "}\n")
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout == "centroid FAIL no mirror or pair case to check\n"


def test_command_on_garbled_cases_fails(tmp_path):
    cases = tmp_path / "cases.tcl"
    cases.write_text("set cases {\n")
    failed = run("--cases", cases, "--gds", tmp_path)
    assert failed.returncode == 1
    assert failed.stdout.startswith("centroid FAIL cannot read")


# built cells

# each mirror case's units from the library, and the layout figures of
# draw_dense that set the finger pitch, in Magic's units of 5 nm
GRID = r"""
if {[catch {
    source $env(QD_PARAMS)
    source $env(QD_ROWS)
    source $env(QD_CASES)
    foreach case $cases {
        if {[dict get $case generator] ne "mirror"} continue
        set options [dict get $case options]
        set checked [quasi_diff::params mirror $options]
        puts [list case [dict get $case name] [quasi_diff::cellname mirror $options] \
            [dict get $checked w] [dict get $checked l]]
        foreach row [quasi_diff::unit_grid mirror $options] {
            puts [list row {*}[lmap unit $row {expr {$unit eq "dummy" ? "dummy" : [lindex $unit 1]}}]]
        }
    }
    puts [list rows $quasi_diff::contact $quasi_diff::contact_enclosure \
        $quasi_diff::gate_contact $quasi_diff::narrow_gate_contact]
} message]} {
    puts stderr $message
    exit 1
}
"""


def mirror_grids():
    environment = dict(os.environ, QD_PARAMS=str(ROOT / "lib" / "params.tcl"),
                       QD_ROWS=str(ROOT / "lib" / "rows.tcl"), QD_CASES=str(centroid.CASES))
    run = subprocess.run(["tclsh"], input=GRID, capture_output=True, text=True, env=environment, timeout=60)
    assert run.returncode == 0 and not run.stderr, run.stderr
    lines = [line.split() for line in run.stdout.splitlines()]
    assert lines and lines[-1][0] == "rows", run.stdout
    contact, enclosure, gap, narrow_gap = (5 * int(value) for value in lines[-1][1:])

    mirrors = []
    for words in lines[:-1]:
        if words[0] == "case":
            name, cell, w, l = words[1], words[2], int(words[3]), int(words[4])
            # strips narrower than a contact and its enclosure take the wider gap
            space = narrow_gap if w < 2 * enclosure + contact else gap
            pitch_um = (l + 2 * space + contact) / 1000
            mirrors.append((name, cell, pitch_um, []))
        else:
            assert words[0] == "row" and mirrors, words
            mirrors[-1][3].append(words[1:])
    return mirrors


# the offset of each output along the rows is its mean unit column less the
# input's, times the unit pitch of two fingers. Needs the layouts of make
# layout, which the test target of the Makefile builds first
@pytest.mark.built
def test_built_mirrors_against_unit_grid():
    mirrors = mirror_grids()
    assert mirrors
    misses = []
    for name, cell, pitch, grid in mirrors:
        path = centroid.GDS / f"{cell}.gds"
        assert path.is_file(), f"{path} is missing, run make layout before this test"
        result = centroid.check_file(path, cell)
        assert result.error is None, result.line()
        assert float(result.along_limit) * result.dbu == pytest.approx(pitch / 2, abs=1e-9), name

        columns = {}
        for row in grid:
            for column, drain in enumerate(row):
                columns.setdefault(drain, []).append(column)
        start = sum(columns["IN"]) / len(columns["IN"])
        expected = {drain: (sum(found) / len(found) - start) * 2 * pitch
                    for drain, found in columns.items() if drain.startswith("OUT")}
        measured = {offset.name: float(offset.along) * result.dbu for offset in result.offsets}
        assert measured.keys() == expected.keys(), name
        for output, value in expected.items():
            if measured[output] != pytest.approx(value, rel=0.01, abs=0.001):
                misses.append(f"{name} {output}: {measured[output]:g} um against {value:g} um")
    assert not misses, misses


# across the rows at one point: the bias mirror's one-unit OUT3 stands one row
# above its one-unit input, across a merged gate channel of 0.56 um, so it is
# w + 0.56 um = 1.56 um above, with the sign of the unit grid's row order
@pytest.mark.built
def test_bias_mirror_across_against_hand_calculation():
    found = {name: (cell, grid) for name, cell, pitch, grid in mirror_grids()}
    cell, grid = found["mirror3_n_bias"]
    rows = {drain: [index for index, row in enumerate(grid) for unit in row if unit == drain]
            for drain in ("IN", "OUT3")}
    assert rows == {"IN": [5], "OUT3": [6]}
    result = centroid.check_file(centroid.GDS / f"{cell}.gds", cell)
    assert result.error is None, result.line()
    across = {offset.name: float(offset.across) * result.dbu for offset in result.offsets}
    assert across["OUT3"] == pytest.approx((rows["OUT3"][0] - rows["IN"][0]) * (1.0 + 0.56), abs=0.001)
