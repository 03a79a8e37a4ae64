import importlib.util
import random
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb
import pytest

import drawing

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "doc" / "sizes.py"

spec = importlib.util.spec_from_file_location("sizes", SIZES)
sizes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizes)

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
OUTLINE = (189, 4)

MIRROR = ("{name trim generator mirror arity mirror5_n options "
          "{-type n -w 1 -l 10 -fingers 2 -ratios {1 2 4 8 8} -rows 8 -dummies 1}}")
RING = ("{name small generator guardring arity ring_ptap options "
        "{-type ptap -box {0 0 1 1} -width 0.3}}")
CAPS = ("{name cf generator caparray arity cap5 options "
        "{-w 6.3 -l 6.3 -weights {36 2 4 8 10}}}")

# the slice's cases under their own names. Only the names matter here, so
# the options are kept to what the library accepts before and after the
# change to even finger counts
SLICE_CASES = [
    "{name pair_n_rx generator pair arity pair_n options "
    "{-type n -w 8 -l 10 -fingers 4 -pattern ABAB -rows 2 -dummies 1}}",
    "{name mirror1_p_load generator mirror arity mirror1_p options "
    "{-type p -w 7.5 -l 2 -fingers 4 -ratios {1} -rows 2 -dummies 1}}",
    "{name mirror3_n_bias generator mirror arity mirror3_n options "
    "{-type n -w 1 -l 20 -fingers 2 -ratios {9 22 1} -rows 11 -dummies 1}}",
    "{name mirror2_p_divider generator mirror arity mirror2_p options "
    "{-type p -w 0.5 -l 5 -fingers 2 -ratios {1 34} -rows 8 -dummies 1}}",
    "{name mirror5_n_trim_rx generator mirror arity mirror5_n options "
    "{-type n -w 0.3 -l 10 -fingers 2 -ratios {1 2 4 8 8} -rows 8 -dummies 1}}",
]

SWITCH_CASES = [
    "{name tgate_mux_bare generator tgate arity tgate options "
    "{-wn 4 -wp 8 -l 0.13 -fingers 2 -rings 0}}",
    "{name tgate_reset_bare generator tgate arity tgate options "
    "{-wn 8 -wp 16 -l 0.13 -fingers 4 -rings 0}}",
]

ARRAY_CASES = [
    "{name cap5_cf_dense generator caparray arity cap5 options "
    "{-w 8.79 -l 8.79 -weights {18 1 2 4 5} -top north}}",
    "{name cap4_cc_dense generator caparray arity cap4 options "
    "{-w 8.79 -l 8.79 -weights {17 1 2 4} -top west}}",
    "{name cap1_reset_bare generator caparray arity cap1_bare options "
    "{-w 25.5 -l 25.5 -weights {4} -ring 0 -top west}}",
]


def write_cases(folder, *cases):
    path = Path(folder) / "cases.tcl"
    path.write_text("set cases {\n" + "\n".join(f"    {case}" for case in cases) + "\n}\n")
    return path


def write(layout, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def draw(folder, name, boxes, child=None, texts=(), turn=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    for layer, text, x, y in texts:
        top.shapes(layout.layer(*layer)).insert(kdb.DText(text, x, y))
    if child is not None:
        (layer, box), (x, y) = child
        cell = layout.create_cell(f"{name}_child")
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(x, y)))
    if turn:
        top.transform(kdb.Trans(kdb.Trans.R90))
    return write(layout, folder, name)


def contact(x, y):
    return [(CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]


def transistors(folder, name, w=2, l=10, dummy_l=5, turn=False):
    # one row of nmos fingers: a dummy, two gates on G between VSS and D,
    # a dummy. Every diffusion but D and the dummies' gates go to VSS below
    diffusion = 1
    lengths = [dummy_l, l, l, dummy_l]
    edges = [0]
    for length in lengths:
        edges += [edges[-1] + diffusion, edges[-1] + diffusion + length]
    right = edges[-1] + diffusion
    middle = w / 2
    boxes = [(ACTIV, (0, 0, right, w)), (OUTLINE, (-1, -3, right + 1, w + 2.5)),
             (METAL1, (0, -2.5, right, -2))]

    for number, left in enumerate(edges[0::2]):
        centre = left + diffusion / 2
        boxes += contact(centre, middle)
        if number == 2:
            boxes.append((METAL1, (centre - 0.2, middle - 0.2, centre + 0.2, middle + 0.2)))
        else:
            boxes.append((METAL1, (centre - 0.2, -2.5, centre + 0.2, middle + 0.2)))

    for number, length in enumerate(lengths):
        left = edges[2 * number + 1]
        centre = left + length / 2
        if number in (0, 3):
            boxes.append((GATPOLY, (left, -1.5, left + length, w + 0.3)))
            boxes += contact(centre, -1.3)
            boxes.append((METAL1, (centre - 0.2, -2.5, centre + 0.2, -1.1)))
        else:
            boxes.append((GATPOLY, (left, -0.3, left + length, w + 1.5)))
            boxes += contact(centre, w + 1.2)
    first, second = (edges[3] + l / 2, edges[5] + l / 2)
    boxes.append((METAL1, (first - 0.2, w + 0.9, second + 0.2, w + 1.5)))
    return draw(folder, name, boxes, turn=turn)


def capacitors(folder, name, label=True, bottoms=True):
    # two 4 um units on TOP, a 2 um unit with both plates on its own net,
    # a 2 um unit on TOP with its plates shorted and a 2 um unit left open
    boxes = []

    def unit(x, size):
        boxes.append((sizes.MIM, (x, 0, x + size, size)))
        if bottoms:
            boxes.append((sizes.METAL5, (x - 0.6, -0.6, x + size + 0.6, size + 0.6)))

    def short(x, size):
        boxes.append((sizes.TOPVIA1, (x + size + 0.1, 0.5, x + size + 0.4, 1.5)))

    for x in (0, 10):
        unit(x, 4)
        boxes.append((sizes.VMIM, (x + 1, 1, x + 3, 3)))
    boxes.append((sizes.TOPMETAL1, (0.2, 0.2, 13.8, 3.8)))

    unit(20, 2)
    boxes += [(sizes.VMIM, (20.5, 0.5, 21.5, 1.5)), (sizes.TOPMETAL1, (20.2, 0.2, 22.5, 1.8))]
    short(20, 2)

    unit(30, 2)
    boxes += [(sizes.VMIM, (30.5, 0.5, 31.5, 1.5)), (sizes.TOPMETAL1, (30.2, 0.2, 32.5, 3.8)),
              (sizes.TOPMETAL1, (13, 3, 30.8, 3.8))]
    short(30, 2)

    unit(40, 2)
    texts = [(sizes.TOPMETAL1_LABEL, "TOP", 7, 2)] if label else []
    return draw(folder, name, boxes, texts=texts)


def read_tables(path):
    tables = []
    for line in Path(path).read_text().splitlines():
        if line.startswith(".. list-table::"):
            tables.append([])
        elif line.startswith("   * - "):
            tables[-1].append([line[7:]])
        elif line.startswith("     - "):
            tables[-1][-1].append(line[7:])
    return [[[cell.strip("`") for cell in row] for row in table[1:]] for table in tables]


def case(name="qd_test", generator="guardring", cell=None):
    return sizes.Case(name, generator, cell or name)


def size(name="amp", generator="pair", width=20, height=20, active=140, unit_w=1):
    return sizes.Size(case(name, generator), Decimal(width), Decimal(height),
                      drawn=Decimal(active) * 2, active=Decimal(active), unit_w=Decimal(unit_w))


# bounding box

def test_box_of_drawn_cell(tmp_path):
    path = draw(tmp_path, "qd_test",
                [((1, 0), (0, 0, 10, 6)), ((31, 0), (-0.31, -0.31, 3, 2))],
                child=(((8, 0), (0, 0, 1, 1)), (12.005, 7)))
    measured = sizes.measure(path, case())
    assert (measured.width, measured.height) == (Decimal("13.315"), Decimal("8.31"))


@pytest.mark.parametrize("box", [(0, 0, 4, 2), (0, 0, 2, 4)], ids=["wide", "tall"])
def test_aspect_ratio_is_long_over_short(tmp_path, box):
    path = draw(tmp_path, "qd_test", [((1, 0), box)])
    assert sizes.measure(path, case()).aspect == Decimal(2)


def test_aspect_ratio_rounds_to_two_places():
    assert sizes.row(size(width="13.315", height="8.31"))[4] == "1.60"
    assert sizes.row(size(width=1, height=3))[4] == "3.00"
    assert sizes.row(size(width=3, height=2))[4] == "1.50"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="no such file"):
        sizes.measure(tmp_path / "absent.gds", case("absent"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "qd_test.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.measure(path, case())


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path, "qd_test", [((1, 0), (0, 0, 4, 2))])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.measure(path, case())


def test_other_top_cell_fails(tmp_path):
    path = draw(tmp_path, "qd_other", [((1, 0), (0, 0, 4, 2))])
    with pytest.raises(sizes.SizeError, match="expected qd_test"):
        sizes.measure(path, case())


def test_empty_cell_fails(tmp_path):
    path = draw(tmp_path, "qd_test", [])
    with pytest.raises(sizes.SizeError, match="empty"):
        sizes.measure(path, case())


# gates

@pytest.mark.parametrize("turn", [False, True], ids=["across", "along"])
def test_gate_areas_by_hand(tmp_path, turn):
    path = transistors(tmp_path, "qd_test", w=2, l=10, dummy_l=5, turn=turn)
    measured = sizes.measure(path, case(generator="tgate"))

    # 2 x 10 um twice, 2 x 5 um twice, box 37 x 7.5 um
    assert float(measured.drawn) == pytest.approx(60, abs=1e-6)
    assert float(measured.active) == pytest.approx(40, abs=1e-6)
    assert float(measured.dummy_share) == pytest.approx(100 * 20 / 60, abs=1e-6)
    assert float(measured.box) == pytest.approx(37 * 7.5, abs=1e-6)
    assert float(measured.active_share) == pytest.approx(100 * 40 / 277.5, abs=1e-6)
    assert measured.unit_w == Decimal(2)
    assert sizes.row(measured)[5:] == ["60", "40", "33.3", "14.4", "none", "none", "n/a"]


def test_unit_w_is_the_narrowest_active_gate(tmp_path):
    path = transistors(tmp_path, "qd_test", w=0.5, l=2, dummy_l=0.13)
    assert sizes.measure(path, case(generator="tgate")).unit_w == Decimal("0.5")


@pytest.mark.parametrize("gate", [True, False], ids=["shorted_dummy", "no_gate"])
def test_cell_without_active_gate_fails(tmp_path, gate):
    boxes = [(ACTIV, (0, 0, 3, 2)), (METAL1, (0.3, 0.8, 2.7, 3))]
    boxes += contact(0.5, 1) + contact(2.5, 1)
    if gate:
        boxes += [(GATPOLY, (1, -0.3, 2, 3.2))] + contact(1.5, 2.8)
    path = draw(tmp_path, "qd_test", boxes)
    with pytest.raises(sizes.SizeError, match="no active gate"):
        sizes.measure(path, case(generator="pair"))


def test_ring_has_no_gate_figures(tmp_path):
    path = draw(tmp_path, "qd_test", [(ACTIV, (0, 0, 4, 2))])
    assert sizes.row(sizes.measure(path, case()))[5:] == ["none"] * 6 + ["n/a"]


# gate centroids, as the centroid check measures them

def mirror(folder, rows, name="qd_test", labels=None):
    array = drawing.Array(name)
    for number, (pattern, shift) in enumerate(rows):
        array.row(pattern, x0=shift, y0=6 * number)
    return array.finish(labels).write(folder)


@pytest.mark.parametrize("pattern", ["1i-2", "2i-1"], ids=["worst_last", "worst_first"])
def test_centroid_distance_is_the_worst_output(tmp_path, pattern):
    # unit pitch 2.2 um: one output a unit left of the input, the other two
    # units right of it
    measured = sizes.measure(mirror(tmp_path, [(pattern, 0)]), case(generator="mirror"))
    assert float(measured.centroid) == pytest.approx(4.4)
    assert sizes.row(measured)[-1] == "4.40"


def test_centroid_distance_is_euclidean(tmp_path):
    # OUT1 one row pitch of 6 um above the input and 4.5 um to the right
    measured = sizes.measure(mirror(tmp_path, [("i", 0), ("1", 4.5)]), case(generator="mirror"))
    assert sizes.row(measured)[-1] == "7.50"


def test_centroid_distance_of_a_pair_is_b_against_a(tmp_path):
    array = drawing.Array("qd_test", devices=drawing.PAIR, source="TAIL")
    array.row("aabb")
    path = array.finish().write(tmp_path)
    assert sizes.row(sizes.measure(path, case(generator="pair")))[-1] == "4.40"


def test_centroid_that_cannot_be_judged_fails(tmp_path):
    path = mirror(tmp_path, [("1ii1", 0)], labels={"IN": "OUT1", "OUT1": "IN"})
    with pytest.raises(sizes.SizeError, match="the diode-connected net carries OUT1, not IN"):
        sizes.measure(path, case(generator="mirror"))


def test_unlabelled_pair_fails(tmp_path):
    path = transistors(tmp_path, "qd_test", w=0.5, l=2, dummy_l=0.13)
    with pytest.raises(sizes.SizeError, match="no port labels"):
        sizes.measure(path, case(generator="pair"))


# capacitor arrays

def test_plate_areas_by_hand(tmp_path):
    path = capacitors(tmp_path, "qd_test")
    measured = sizes.measure(path, case(generator="caparray"))
    assert float(measured.plate_active) == pytest.approx(2 * 4 * 4, abs=1e-6)
    assert float(measured.plate_dummy) == pytest.approx(3 * 2 * 2, abs=1e-6)
    assert sizes.row(measured)[5:] == ["none"] * 4 + ["32", "12", "n/a"]


def test_array_without_top_label_fails(tmp_path):
    path = capacitors(tmp_path, "qd_test", label=False)
    with pytest.raises(sizes.SizeError, match="no TOP label"):
        sizes.measure(path, case(generator="caparray"))


def test_unit_without_bottom_plate_fails(tmp_path):
    path = capacitors(tmp_path, "qd_test", bottoms=False)
    with pytest.raises(sizes.SizeError, match="no Metal5 bottom plate"):
        sizes.measure(path, case(generator="caparray"))


def test_array_without_mim_fails(tmp_path):
    path = draw(tmp_path, "qd_test", [(sizes.TOPMETAL1, (0, 0, 4, 4))],
                texts=[(sizes.TOPMETAL1_LABEL, "TOP", 2, 2)])
    with pytest.raises(sizes.SizeError, match="no MIM"):
        sizes.measure(path, case(generator="caparray"))


# goals

def slice_sizes(box=1600):
    return [size(name, "mirror", width=40, height=Decimal(box) / 40, active=1)
            for name in sizes.SLICE]


def worst(goal):
    return goal.measured.split(", missed by")[0]


@pytest.mark.parametrize("active, met, shown", [
    ("140", True, "35.0"), ("139.6", False, "34.9"), ("139.99", False, "34.9")])
def test_share_goal_at_limit(active, met, shown):
    goal = sizes.share_goal([size(active=active)])
    assert (goal.met, worst(goal)) == (met, f"{shown} % (``amp``)")


@pytest.mark.parametrize("order", [1, -1], ids=["least_first", "least_last"])
def test_share_goal_takes_least(order):
    cases = [size("wide", active=200), size("narrow", "mirror", active=120)][::order]
    goal = sizes.share_goal(cases)
    assert (goal.met, goal.measured) == (False, "30.0 % (``narrow``), missed by 1 of 2: ``narrow`` 30.0 %")


@pytest.mark.parametrize("order", [1, -1], ids=["worse_first", "worse_last"])
def test_share_goal_lists_every_miss(order):
    cases = [size("wide", active=200), size("narrow", "mirror", active=120),
             size("middle", "mirror", active=130)][::order]
    listed = sizes.share_goal(cases).measured.split(": ")[1].split(", ")
    assert sorted(listed) == ["``middle`` 32.5 %", "``narrow`` 30.0 %"]


@pytest.mark.parametrize("unit_w, active, counted", [
    ("1", "100.001", True), ("0.999", "100.001", False), ("1", "100", False)])
def test_share_goal_selection_limits(unit_w, active, counted):
    cases = [size("big", active=400), size("small", unit_w=unit_w, active=active)]
    assert worst(sizes.share_goal(cases)).endswith("(``small``)") == counted


def test_share_goal_leaves_out_other_generators():
    cases = [size("big", active=400), size("switch", "tgate", active=120)]
    assert sizes.share_goal(cases).measured == "100.0 % (``big``)"


def test_share_goal_without_case_fails():
    with pytest.raises(sizes.SizeError, match="large enough"):
        sizes.share_goal([size(unit_w="0.5")])


@pytest.mark.parametrize("box, met, shown", [("1600", True, "8000.0"), ("1600.1", False, "8000.1"),
                                             ("1600.01", False, "8000.1")])
def test_slice_goal_at_limit(box, met, shown):
    cases = slice_sizes()
    cases[2] = slice_sizes(box)[2]
    goal = sizes.slice_goal(cases + [size("other", width=500, height=500)])
    assert (goal.met, goal.measured) == (met, f"{shown} um²")


def test_slice_goal_without_slice_case_fails():
    with pytest.raises(sizes.SizeError, match="mirror3_n_bias"):
        sizes.slice_goal([case for case in slice_sizes() if case.case.name != "mirror3_n_bias"])


def switch_sizes(mux=20, reset=56):
    return [size("tgate_mux_bare", "tgate", width=2, height=Decimal(mux) / 2, active=1),
            size("tgate_reset_bare", "tgate", width=4, height=Decimal(reset) / 4, active=1)]


@pytest.mark.parametrize("mux, reset, met, shown", [
    ("20", "56", True, "400.0"), ("20.02", "56", False, "400.2"), ("20", "56.02", False, "400.1"),
    ("20.001", "56", False, "400.1")])
def test_switch_goal_at_limit(mux, reset, met, shown):
    goal = sizes.switch_goal(switch_sizes(mux, reset) + [size("other", width=500, height=500)])
    assert (goal.met, goal.measured) == (met, f"{shown} um²")


def test_switch_goal_counts_each_size_by_its_own_number():
    assert sizes.switch_goal(switch_sizes(10, 0.01)).measured == "60.1 um²"
    assert sizes.switch_goal(switch_sizes(0.01, 10)).measured == "50.1 um²"


def test_switch_goal_without_switch_case_fails():
    with pytest.raises(sizes.SizeError, match="tgate_reset_bare"):
        sizes.switch_goal(switch_sizes()[:1])


@pytest.mark.parametrize("width, height, met, shown", [
    (40, 10, True, "4.00"), (10, 40, True, "4.00"), ("40.1", 10, False, "4.01"),
    (10, "40.1", False, "4.01"), ("40.001", 10, False, "4.01")])
def test_aspect_goal_at_limit(width, height, met, shown):
    goal = sizes.aspect_goal([size("square"), size("long", width=width, height=height)])
    assert (goal.met, worst(goal)) == (met, f"{shown} (``long``)")
    assert ("missed by 1 of 2" in goal.measured) != met


@pytest.mark.parametrize("order", [1, -1], ids=["worst_first", "worst_last"])
def test_aspect_goal_takes_worst(order):
    cases = [size("long", width=45, height=10), size("longer", width=10, height=50)][::order]
    assert sizes.aspect_goal(cases).measured == "5.00 (``longer``), missed by 2 of 2: " + \
        ", ".join(["``long`` 4.50", "``longer`` 5.00"][::order])


# the size cases

def test_cases_read_through_the_library(tmp_path):
    found = sizes.read_cases(write_cases(tmp_path, MIRROR, RING, CAPS))
    assert [(item.name, item.generator) for item in found] == [
        ("trim", "mirror"), ("small", "guardring"), ("cf", "caparray")]
    assert found[0].cell.startswith("qd_mirror_n_w1_l10_f2_r1x2x4x8x8_rows8_d1")
    assert found[1].cell == "qd_ring_ptap_0_0_1_1_w0p3"
    assert found[2].cell == "qd_caparray_w6p3_l6p3_k36x2x4x8x10_ring1_tn_bw"


@pytest.mark.parametrize("line", [
    "{name broken generator mirror arity mirror5_n options}",
    "{name broken arity mirror5_n options {-type n -w 1 -l 10}}",
    "{name broken generator mirror arity mirror5_n options {-type n -w 1 -l 10",
], ids=["odd", "no_generator", "open_brace"])
def test_garbled_case_line_fails(tmp_path, line):
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.read_cases(write_cases(tmp_path, RING, line))


def test_unknown_generator_fails(tmp_path):
    line = "{name cap generator capacitor arity cap options {-w 1}}"
    with pytest.raises(sizes.SizeError, match="unknown generator"):
        sizes.read_cases(write_cases(tmp_path, MIRROR, line))


def test_refused_case_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="below the kit's minimum"):
        sizes.read_cases(write_cases(tmp_path, MIRROR.replace("-w 1 ", "-w 0.1 ")))


def test_missing_cases_file_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="cannot read"):
        sizes.read_cases(tmp_path / "absent.tcl")


def test_no_cases_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="no size case"):
        sizes.read_cases(write_cases(tmp_path))


@pytest.mark.parametrize("output", [
    "case small guardring\ncases 1",
    "case small guardring qd_small extra\ncases 1",
    "case small guardring qd_small\ncases one",
    "case small guardring qd_small\nstray line\ncases 2",
    "case small guardring qd_small\n\ncases 1",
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


def array_sizes(cf=4000, cc=4000, reset=4000):
    return [size("cap5_cf_dense", "caparray", width=40, height=Decimal(cf) / 40),
            size("cap4_cc_dense", "caparray", width=50, height=Decimal(cc) / 50),
            size("cap1_reset_bare", "caparray", width=20, height=Decimal(reset) / 20)]


@pytest.mark.parametrize("cf, cc, reset, met, shown", [
    ("4000", "4000", "4000", True, "12000.0"), ("4000.2", "4000", "4000", False, "12000.2"),
    ("4000", "4000", "4000.04", False, "12000.1")])
def test_array_goal_at_limit(cf, cc, reset, met, shown):
    goal = sizes.array_goal(array_sizes(cf, cc, reset) + [size("other", width=500, height=500)])
    assert (goal.met, goal.measured) == (met, f"{shown} um²")


def test_array_goal_sums_each_array_once_in_any_order():
    assert sizes.array_goal(array_sizes(100, 20, 3)).measured == "123.0 um²"
    assert sizes.array_goal(array_sizes(3, 20, 100)[::-1]).measured == "123.0 um²"


def test_array_goal_without_array_case_fails():
    with pytest.raises(sizes.SizeError, match="cap4_cc_dense"):
        sizes.array_goal([item for item in array_sizes() if item.case.name != "cap4_cc_dense"])


# the command

def run(*arguments):
    return subprocess.run([sys.executable, str(SIZES), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def built(tmp_path):
    cases = write_cases(tmp_path, *SLICE_CASES, *SWITCH_CASES, RING, CAPS, *ARRAY_CASES)
    found = {item.name: item for item in sizes.read_cases(cases)}
    for name in sizes.SLICE:
        pair = name.startswith("pair")
        array = drawing.Array(found[name].cell, drawing.PAIR if pair else drawing.MIRROR,
                              "TAIL" if pair else "RAIL", w=2, l=15, spacing=1)
        array.row("ab" if pair else "i1")
        array.box(OUTLINE, -6, -2, 98, 4)
        array.finish().write(tmp_path)
    for name in sizes.SWITCHES:
        transistors(tmp_path, found[name].cell, w=2, l=1, dummy_l=1)
    draw(tmp_path, found["small"].cell, [(ACTIV, (-0.33, -0.33, 1.33, 1.33))])
    capacitors(tmp_path, found["cf"].cell)
    for name in sizes.ARRAYS:
        capacitors(tmp_path, found[name].cell)
    return cases, found, tmp_path / "sizes.rst"


def test_command(built):
    cases, found, output = built
    done = run("--cases", cases, "--gds", cases.parent, "--output", output)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "goal missed: Aspect ratio" in done.stdout

    first = output.read_text().splitlines()[0]
    assert first.startswith(".. generated by doc/sizes.py from the GDS in build/gds at commit ")
    assert "python3 doc/sizes.py" in first

    # the slice's cells are one row of two units of 2 x 15 um fingers between
    # end dummies, 104 x 6 um to their outline, with 180 um² of gate, 120 um²
    # of it active, and the output one unit pitch of 32 um from the input
    table, goals = read_tables(output)
    assert [row[:2] for row in table] == [[item.name, item.cell] for item in found.values()]
    transistor = ["104", "6", "17.33", "180", "120", "33.3", "19.2", "none", "none", "32.00"]
    assert all(row[2:] == transistor for row in table[:5])

    # switches 11 x 7.5 um with 8 um² of gate, 4 um² of it active
    switch = ["11", "7.5", "1.47", "8", "4", "50.0", "4.8", "none", "none", "n/a"]
    assert all(row[2:] == switch for row in table[5:7])
    assert table[7][2:] == ["1.66", "1.66", "1.00"] + ["none"] * 6 + ["n/a"]
    assert table[8][2:] == ["43.2", "5.2", "8.31"] + ["none"] * 4 + ["32", "12", "n/a"]
    slice_cells = [item.name for item in found.values()][:5]
    assert [row[1:] for row in goals] == [
        ["at least 35 %", "19.2 % (``pair_n_rx``), missed by 5 of 5: "
         + ", ".join(f"``{name}`` 19.2 %" for name in slice_cells), "missed"],
        ["at most 8000 um²", "3120.0 um²", "met"],
        ["at most 400 um²", "907.5 um²", "missed"],
        ["at most 12000 um²", "674.0 um²", "met"],
        ["at most 4", "17.34 (``pair_n_rx``), missed by 9 of 12: "
         + ", ".join([f"``{name}`` 17.34" for name in slice_cells]
                     + [f"``{name}`` 8.31" for name in ["cf", *sizes.ARRAYS]]), "missed"],
    ]


def test_check_compares_all_but_the_first_line(built):
    cases, found, output = built
    assert run("--cases", cases, "--gds", cases.parent, "--output", output).returncode == 0
    text = output.read_text()

    output.write_text(text.replace(" at commit ", " at commit 0000000 "))
    checked = run("--check", "--cases", cases, "--gds", cases.parent, "--output", output)
    assert checked.returncode == 0, checked.stderr

    output.write_text(text.replace("     - 3120.0 um²", "     - 3119.9 um²"))
    stale = run("--check", "--cases", cases, "--gds", cases.parent, "--output", output)
    assert stale.returncode == 1
    assert "differs" in stale.stderr
    assert "3119.9" in output.read_text()


def test_check_without_table_fails(built):
    cases, found, output = built
    checked = run("--check", "--cases", cases, "--gds", cases.parent, "--output", output)
    assert checked.returncode == 1
    assert "cannot read" in checked.stderr


def garble(path):
    path.write_bytes(random.Random(2).randbytes(2048))


def rename(path):
    layout = kdb.Layout()
    layout.read(str(path))
    layout.top_cell().name = "qd_other"
    layout.write(str(path))


@pytest.mark.parametrize("spoil, message", [
    (Path.unlink, "no such file"), (garble, "cannot read"), (rename, "expected qd_")],
    ids=["missing", "garbled", "other_top_cell"])
def test_command_fails_on_bad_gds(built, spoil, message):
    cases, found, output = built
    output.write_text("kept\n")
    spoil(cases.parent / f"{found['mirror3_n_bias'].cell}.gds")
    failed = run("--cases", cases, "--gds", cases.parent, "--output", output)
    assert failed.returncode == 1
    assert message in failed.stderr
    assert output.read_text() == "kept\n"


def test_command_fails_on_garbled_case_line(built):
    cases, found, output = built
    cases.write_text(cases.read_text().replace("{name small generator guardring",
                                               "{name small generator"))
    failed = run("--cases", cases, "--gds", cases.parent, "--output", output)
    assert failed.returncode == 1
    assert "cannot read" in failed.stderr
    assert not output.exists()


# the committed table

def test_table_lists_the_cases():
    table = read_tables(ROOT / "doc" / "sizes.rst")[0]
    assert [row[:2] for row in table] == [[item.name, item.cell] for item in sizes.read_cases()]


# the slice's pair is 2 sides of 4 fingers of 8 um by 10 um with one end dummy
# at each end of its 2 rows: 640 um² active and 4 dummies of 80 um². Needs the
# layouts of make layout, which the test target of the Makefile builds first
@pytest.mark.built
def test_built_pair_against_hand_count():
    case = next(case for case in sizes.read_cases() if case.name == "pair_n_rx")
    path = sizes.GDS / f"{case.cell}.gds"
    assert path.is_file(), f"{path} is missing, run make layout before this test"
    measured = sizes.measure(path, case)
    assert float(measured.active) == pytest.approx(2 * 4 * 8 * 10, abs=1e-6)
    assert float(measured.drawn) == pytest.approx(2 * 4 * 8 * 10 + 4 * 8 * 10, abs=1e-6)
    assert measured.unit_w == Decimal(8)
