import importlib.util
import random
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "doc" / "sizes.py"

spec = importlib.util.spec_from_file_location("sizes", SIZES)
sizes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizes)

MIRROR = ("{name trim generator mirror arity mirror5_n options "
          "{-type n -w 1 -l 10 -fingers 2 -ratios {1 2 4 8 8} -dummies 1}}")
PAIR = ("{name amp generator pair arity pair_n options "
        "{-type n -w 2 -l 10 -fingers 2 -pattern ABBA -dummies 1}}")
RING = ("{name small generator guardring arity ring_ptap options "
        "{-type ptap -box {0 0 1 1} -width 0.3}}")
TGATE = ("{name switch generator tgate arity tgate options "
         "{-wn 8 -wp 16 -l 0.13 -fingers 4}}")
CAPS = ("{name cf generator caparray arity cap5 options "
        "{-w 6.3 -l 6.3 -weights {36 2 4 8 10}}}")


def write_cases(folder, *cases):
    path = Path(folder) / "cases.tcl"
    path.write_text("set cases {\n" + "\n".join(f"    {case}" for case in cases) + "\n}\n")
    return path


def draw(folder, name, boxes, child=None):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    if child is not None:
        (layer, box), (x, y) = child
        cell = layout.create_cell(f"{name}_child")
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def read_table(path):
    table = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("   * - "):
            table.append([line[7:]])
        elif line.startswith("     - "):
            table[-1].append(line[7:])
    return [[cell.strip("`") for cell in row] for row in table[1:]]


# bounding box

def test_box_of_drawn_cell(tmp_path):
    path = draw(tmp_path, "qd_test",
                [((1, 0), (0, 0, 10, 6)), ((31, 0), (-0.31, -0.31, 3, 2))],
                child=(((8, 0), (0, 0, 1, 1)), (12.005, 7)))
    assert sizes.measure(path, "qd_test") == (Decimal("13.315"), Decimal("8.31"))


@pytest.mark.parametrize("box", [(0, 0, 4, 2), (0, 0, 2, 4)], ids=["wide", "tall"])
def test_aspect_ratio_is_long_over_short(tmp_path, box):
    path = draw(tmp_path, "qd_test", [((1, 0), box)])
    assert sizes.aspect(*sizes.measure(path, "qd_test")) == Decimal("2.00")


def test_aspect_ratio_rounds_to_two_places():
    assert str(sizes.aspect(Decimal("13.315"), Decimal("8.31"))) == "1.60"
    assert str(sizes.aspect(Decimal("1"), Decimal("3"))) == "3.00"
    assert str(sizes.aspect(Decimal("3"), Decimal("2"))) == "1.50"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="no such file"):
        sizes.measure(tmp_path / "absent.gds", "absent")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "qd_test.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.measure(path, "qd_test")


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path, "qd_test", [((1, 0), (0, 0, 4, 2))])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.measure(path, "qd_test")


def test_other_top_cell_fails(tmp_path):
    path = draw(tmp_path, "qd_other", [((1, 0), (0, 0, 4, 2))])
    with pytest.raises(sizes.SizeError, match="expected qd_test"):
        sizes.measure(path, "qd_test")


def test_empty_cell_fails(tmp_path):
    path = draw(tmp_path, "qd_test", [])
    with pytest.raises(sizes.SizeError, match="empty"):
        sizes.measure(path, "qd_test")


# gate area from the size cases

def test_gate_area_by_hand(tmp_path):
    mirror, pair, ring = sizes.read_cases(write_cases(tmp_path, MIRROR, PAIR, RING))
    assert mirror.gate_area() == Decimal(480)
    assert pair.gate_area() == Decimal(80)
    assert ring.gate_area() is None


def test_tgate_gate_area_by_hand(tmp_path):
    (switch,) = sizes.read_cases(write_cases(tmp_path, TGATE))
    assert (switch.w, switch.l, switch.fingers) == (24000, 130, 4)
    assert switch.gate_area() == Decimal("3.12")


def test_unknown_generator_fails(tmp_path):
    case = "{name cap generator capacitor arity cap options {-w 1}}"
    with pytest.raises(sizes.SizeError, match="unknown generator"):
        sizes.read_cases(write_cases(tmp_path, MIRROR, case))


def test_refused_case_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="below the kit's minimum"):
        sizes.read_cases(write_cases(tmp_path, MIRROR.replace("-w 1 ", "-w 0.1 ")))


def test_case_without_gate_area_fails():
    case = sizes.Case("cap", "capacitor", "qd_cap")
    with pytest.raises(sizes.SizeError, match="no gate area"):
        case.gate_area()


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.read_cases(tmp_path / "absent.tcl")


def test_capacitor_array_has_no_gate_area(tmp_path):
    (array,) = sizes.read_cases(write_cases(tmp_path, CAPS))
    assert (array.generator, array.cell, array.gate_area()) == (
        "caparray", "qd_caparray_w6p3_l6p3_k36x2x4x8x10_ring1", None)


def test_no_cases_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="no size case"):
        sizes.read_cases(write_cases(tmp_path))


@pytest.mark.parametrize("output", [
    "case trim mirror qd_trim 1000 10000 2\ncases 1",
    "case amp pair qd_amp 2000 10000\ncases 1",
    "case small guardring qd_small 300\ncases 1",
    "case switch tgate qd_switch 24000 130\ncases 1",
    "case trim mirror qd_trim 1000 10000 two 1\ncases 1",
    "case small guardring qd_small\nstray line\ncases 2",
])
def test_unparsed_reader_line_fails(tmp_path, monkeypatch, output):
    monkeypatch.setattr(sizes, "READER", "".join(f"puts {{{line}}}\n" for line in output.splitlines()))
    with pytest.raises(sizes.SizeError, match="unparsed line"):
        sizes.read_cases(write_cases(tmp_path, RING))


@pytest.mark.parametrize("output", ["case small guardring qd_small", "case small guardring qd_small\ncases 2"],
                         ids=["no_count", "short"])
def test_reader_count_mismatch_fails(tmp_path, monkeypatch, output):
    monkeypatch.setattr(sizes, "READER", "".join(f"puts {{{line}}}\n" for line in output.splitlines()))
    with pytest.raises(sizes.SizeError, match="count of"):
        sizes.read_cases(write_cases(tmp_path, RING))


# the command

def run(*arguments):
    return subprocess.run([sys.executable, str(SIZES), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_command(tmp_path):
    cases = write_cases(tmp_path, MIRROR, RING)
    mirror, ring = sizes.read_cases(cases)
    draw(tmp_path, mirror.cell, [((1, 0), (0, 0, 30, 12.5))])
    draw(tmp_path, ring.cell, [((1, 0), (-0.33, -0.33, 1.33, 1.33))])
    output = tmp_path / "sizes.rst"

    done = run("--cases", cases, "--gds", tmp_path, "--output", output)
    assert done.returncode == 0, done.stdout + done.stderr
    text = output.read_text()
    assert text.startswith(".. generated by doc/sizes.py ")
    assert "python3 doc/sizes.py" in text.splitlines()[0]
    assert read_table(output) == [
        ["trim", mirror.cell, "mirror", "30", "12.5", "2.40", "480"],
        ["small", ring.cell, "guardring", "1.66", "1.66", "1.00", "none"],
    ]

    (tmp_path / f"{ring.cell}.gds").unlink()
    failed = run("--cases", cases, "--gds", tmp_path, "--output", output)
    assert failed.returncode != 0
    assert "no such file" in failed.stderr
    assert output.read_text() == text


# the committed table

def test_table_lists_the_cases():
    cases = sizes.read_cases()
    table = read_table(ROOT / "doc" / "sizes.rst")
    expected = [[case.name, case.cell, case.generator,
                 "none" if case.gate_area() is None else sizes.number(case.gate_area())]
                for case in cases]
    assert [[row[0], row[1], row[2], row[6]] for row in table] == expected
