#!/usr/bin/env python3

import argparse
import importlib.util
import os
import subprocess
import sys
from dataclasses import dataclass
from decimal import ROUND_CEILING, ROUND_FLOOR, ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "lib" / "params.tcl"
CASES = ROOT / "tests" / "cases" / "primitives.tcl"
GDS = ROOT / "build" / "gds"
OUTPUT = ROOT / "doc" / "sizes.rst"
GATES = ROOT / "checks" / "gates.py"
CENTROID = ROOT / "checks" / "centroid.py"

spec = importlib.util.spec_from_file_location("gates", GATES)
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

spec = importlib.util.spec_from_file_location("centroid", CENTROID)
centroid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centroid)

COMMAND = "python3 doc/sizes.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_LABEL = (126, 25)
VMIM = (129, 0)

# top plate to bottom-plate buses, in the order they connect
PLATE_STACK = [MIM, VMIM, TOPMETAL1, TOPVIA1, METAL5, VIA4, METAL4]
TOP_PORT = "TOP"

TRANSISTORS = ("mirror", "pair", "tgate")
MATCHED = ("mirror", "pair")
CAPACITORS = ("caparray",)
RINGS = ("guardring",)

# goals
SHARE_GOAL = Decimal(35)
SHARE_GENERATORS = ("pair", "mirror")
SHARE_UNIT_W = Decimal(1)
SHARE_ACTIVE_FLOOR = Decimal(100)
SLICE = ("pair_n_rx", "mirror1_p_load", "mirror3_n_bias", "mirror2_p_divider", "mirror5_n_trim_rx")
SLICE_GOAL = Decimal(8000)
SWITCHES = {"tgate_mux_bare": 6, "tgate_reset_bare": 5}
SWITCH_GOAL = Decimal(400)
ARRAYS = ("cap5_cf_dense", "cap4_cc_dense", "cap1_reset_bare")
ARRAY_GOAL = Decimal(12000)
ASPECT_GOAL = Decimal(4)

HEADER = ["Case", "Cell", "Width (um)", "Height (um)", "Aspect ratio",
          "Drawn gate (um²)", "Active gate (um²)", "Dummy share of gate (%)",
          "Active gate share of box (%)", "Active MIM (um²)", "Dummy MIM (um²)",
          "Worst centroid distance (um)"]
GOAL_HEADER = ["Goal", "Limit", "Measured", "Result"]

# name, generator and cell of every case, the cell name coming from the
# library so that the options are checked on the way. tclsh goes on after an
# error in a script read from standard input, so the reader catches every
# error and exits with status 1 itself
READER = r"""
if {[catch {
    source $env(QD_PARAMS)
    source $env(QD_CASES)
    foreach case $cases {
        set generator [dict get $case generator]
        puts [list case [dict get $case name] $generator \
            [quasi_diff::cellname $generator [dict get $case options]]]
    }
    puts [list cases [llength $cases]]
} message]} {
    puts stderr $message
    exit 1
}
"""


class SizeError(Exception):
    pass


@dataclass
class Case:
    name: str
    generator: str
    cell: str


@dataclass
class Size:
    case: Case
    width: Decimal
    height: Decimal
    drawn: Decimal = None
    active: Decimal = None
    unit_w: Decimal = None
    plate_active: Decimal = None
    plate_dummy: Decimal = None
    centroid: Decimal = None

    @property
    def box(self):
        return self.width * self.height

    @property
    def aspect(self):
        return max(self.width, self.height) / min(self.width, self.height)

    @property
    def dummy_share(self):
        return None if self.drawn is None else 100 * (self.drawn - self.active) / self.drawn

    @property
    def active_share(self):
        return None if self.active is None else 100 * self.active / self.box


@dataclass
class Goal:
    text: str
    limit: str
    measured: str
    met: bool


def read_cases(cases=CASES, params=PARAMS):
    environment = dict(os.environ, QD_PARAMS=str(params), QD_CASES=str(cases))
    try:
        run = subprocess.run(["tclsh"], input=READER, capture_output=True, text=True,
                             env=environment, timeout=60)
    except FileNotFoundError:
        raise SizeError("tclsh not found") from None
    except subprocess.TimeoutExpired:
        raise SizeError(f"reading {cases} took over 60 s") from None
    if run.returncode != 0 or run.stderr.strip():
        message = (run.stderr.strip() or run.stdout.strip()).splitlines()
        raise SizeError(f"cannot read {cases}: {message[0] if message else 'tclsh failed'}")

    found = []
    count = None
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["cases"] and len(words) == 2 and count is None and words[1].isdigit():
            count = int(words[1])
        elif words[:1] == ["case"] and len(words) == 4:
            found.append(Case(*words[1:]))
        else:
            raise SizeError(f"unparsed line from the case reader: '{line}'")

    if count is None or count != len(found):
        raise SizeError(f"case reader gave {len(found)} cases and a count of {count}")
    if not found:
        raise SizeError(f"no size case in {cases}")
    return found


def load(path, cell):
    try:
        return gates.load(path, cell)
    except gates.GateError as error:
        raise SizeError(str(error)) from None


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def measure(path, case):
    layout, top = load(path, case.cell)
    box = top.bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise SizeError(f"{path}: cell {case.cell} is empty")
    dbu = Decimal(repr(layout.dbu))
    size = Size(case, box.width() * dbu, box.height() * dbu)

    if case.generator in TRANSISTORS:
        measure_gates(size, path, layout, top, dbu)
    elif case.generator in CAPACITORS:
        measure_plates(size, path, layout, top, dbu)
    elif case.generator not in RINGS:
        raise SizeError(f"{case.name}: nothing to measure for generator '{case.generator}'")
    return size


def channel_width(box, diffusion):
    # source and drain sit against the two sides that are W long
    beside = kdb.Region(kdb.Box(box.left - 1, box.bottom, box.right + 1, box.top)) - kdb.Region(box)
    return box.width() if (beside & diffusion).is_empty() else box.height()


def measure_gates(size, path, layout, top, dbu):
    try:
        found, gate_dbu = gates.read(path, size.case.cell)
    except gates.GateError as error:
        raise SizeError(str(error)) from None
    active = [gate for gate in found if not gate.dummy]
    if not active:
        raise SizeError(f"{path}: no active gate in {size.case.cell}")

    square = Decimal(repr(gate_dbu)) ** 2
    size.drawn = sum(gate.area for gate in found) * square
    size.active = sum(gate.area for gate in active) * square

    diffusion = region(layout, top, ACTIV) - region(layout, top, GATPOLY)
    size.unit_w = min(channel_width(gate.box, diffusion) for gate in active) * dbu

    # the centroid check's own figure, so that the table and make test agree
    if size.case.generator in MATCHED:
        judged = centroid.check_file(path, size.case.cell)
        if judged.error is not None:
            raise SizeError(f"{path}: {judged.error}")
        size.centroid = Decimal(repr(judged.worst_distance))


def measure_plates(size, path, layout, top, dbu):
    top.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}") for layer in PLATE_STACK]
    label = l2n.make_text_layer(layout.layer(*TOPMETAL1_LABEL), "top_label")
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[PLATE_STACK.index(TOPMETAL1)], label)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    port = circuit.net_by_name(TOP_PORT) if circuit is not None else None
    if port is None:
        raise SizeError(f"{path}: no {TOP_PORT} label on TopMetal1")

    # the generator joins every active top plate to the TOP port on TopMetal1
    # and ties both plates of a dummy or spare to the Metal5 ring. A unit is
    # therefore taken as a dummy when its MIM is off the TOP net or shares a
    # net with the Metal5 under it
    mim = layers[PLATE_STACK.index(MIM)]
    metal5 = layers[PLATE_STACK.index(METAL5)]
    plates = region(layout, top, MIM).merged()
    if plates.is_empty():
        raise SizeError(f"{path}: no MIM in {size.case.cell}")
    active = dummy = 0
    for plate in plates.each():
        point = plate.bbox().center()
        upper = l2n.probe_net(mim, point)
        lower = l2n.probe_net(metal5, point)
        if upper is None or lower is None or not plate.inside(point):
            place = f"({point.x * dbu}, {point.y * dbu})"
            raise SizeError(f"{path}: MIM unit at {place} has no Metal5 bottom plate under its centre")
        if upper.cluster_id == port.cluster_id and upper.cluster_id != lower.cluster_id:
            active += plate.area()
        else:
            dummy += plate.area()
    if not active:
        raise SizeError(f"{path}: no MIM unit on the {TOP_PORT} net")
    size.plate_active = active * dbu * dbu
    size.plate_dummy = dummy * dbu * dbu


def share_goal(sizes):
    eligible = [size for size in sizes if size.case.generator in SHARE_GENERATORS
                and size.unit_w >= SHARE_UNIT_W and size.active > SHARE_ACTIVE_FLOOR]
    if not eligible:
        raise SizeError("no pair or mirror case is large enough for the gate share goal")
    least = min(eligible, key=lambda size: size.active_share)
    short = [f"``{size.case.name}`` {towards(size.active_share, '0.1', ROUND_FLOOR)} %"
             for size in eligible if size.active_share < SHARE_GOAL]
    return Goal(f"Active gate share of the box, for every pair and mirror with a unit W of"
                f" {number(SHARE_UNIT_W)} um or more and over {number(SHARE_ACTIVE_FLOOR)} um²"
                f" of active gate",
                f"at least {number(SHARE_GOAL)} %",
                f"{towards(least.active_share, '0.1', ROUND_FLOOR)} % (``{least.case.name}``)"
                + (f", missed by {len(short)} of {len(eligible)}: {', '.join(short)}" if short else ""),
                least.active_share >= SHARE_GOAL)


def area_goal(sizes, counts, limit, what):
    named = {size.case.name: size for size in sizes}
    missing = [name for name in counts if name not in named]
    if missing:
        raise SizeError(f"{what} cases not among the size cases: {', '.join(missing)}")
    total = sum(count * named[name].box for name, count in counts.items())
    listed = ", ".join(f"``{name}``" if count == 1 else f"{count} of ``{name}``"
                       for name, count in counts.items())
    return Goal(f"Box area of the slice's {what} together ({listed})",
                f"at most {number(limit)} um²",
                f"{towards(total, '0.1', ROUND_CEILING)} um²",
                total <= limit)


def slice_goal(sizes):
    return area_goal(sizes, dict.fromkeys(SLICE, 1), SLICE_GOAL, "cells")


def switch_goal(sizes):
    return area_goal(sizes, SWITCHES, SWITCH_GOAL, "switches")


def array_goal(sizes):
    return area_goal(sizes, dict.fromkeys(ARRAYS, 1), ARRAY_GOAL, "MIM arrays")


def aspect_goal(sizes):
    worst = max(sizes, key=lambda size: size.aspect)
    long = [f"``{size.case.name}`` {towards(size.aspect, '0.01', ROUND_CEILING)}"
            for size in sizes if size.aspect > ASPECT_GOAL]
    return Goal("Aspect ratio of every cell",
                f"at most {number(ASPECT_GOAL)}",
                f"{towards(worst.aspect, '0.01', ROUND_CEILING)} (``{worst.case.name}``)"
                + (f", missed by {len(long)} of {len(sizes)}: {', '.join(long)}" if long else ""),
                worst.aspect <= ASPECT_GOAL)


def goals(sizes):
    return [share_goal(sizes), slice_goal(sizes), switch_goal(sizes), array_goal(sizes),
            aspect_goal(sizes)]


def number(value):
    return format(value.normalize(), "f")


def rounded(value, step):
    return str(value.quantize(Decimal(step), rounding=ROUND_HALF_UP))


# goal figures are rounded towards a miss, so that a missed goal never shows
# the limit itself
def towards(value, step, rounding):
    return str(value.quantize(Decimal(step), rounding=rounding))


def row(size):
    def optional(value, step=None):
        if value is None:
            return "none"
        return number(value) if step is None else rounded(value, step)

    return [f"``{size.case.name}``", f"``{size.case.cell}``", number(size.width),
            number(size.height), rounded(size.aspect, "0.01"), optional(size.drawn),
            optional(size.active), optional(size.dummy_share, "0.1"),
            optional(size.active_share, "0.1"), optional(size.plate_active),
            optional(size.plate_dummy),
            "n/a" if size.centroid is None else rounded(size.centroid, "0.01")]


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def body(sizes, targets):
    lines = list_table("Size cases", HEADER, [row(size) for size in sizes])
    goal_rows = [[goal.text, goal.limit, goal.measured, "met" if goal.met else "missed"]
                 for goal in targets]
    lines += [""] + list_table("Layout goals", GOAL_HEADER, goal_rows)
    return "\n".join(lines) + "\n"


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
        # the table itself is left out, or every rerun would call the tree dirty
        status = subprocess.run(["git", "status", "--porcelain", "--", ".",
                                 f":!{OUTPUT.relative_to(ROOT)}"],
                                cwd=ROOT, capture_output=True, text=True, timeout=30)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        raise SizeError("cannot run git to name the commit") from None
    if commit.returncode != 0 or status.returncode != 0 or not commit.stdout.strip():
        raise SizeError(f"cannot name the commit: {(commit.stderr or status.stderr).strip()}")
    return commit.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def provenance(commit):
    return (f".. generated by doc/sizes.py from the GDS in build/gds at commit {commit},"
            f" rerun {COMMAND} after make layout\n\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="size-case table of the primitive generators")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true",
                        help="measure and compare with the table in --output, write nothing")
    options = parser.parse_args(arguments)

    try:
        sizes = [measure(options.gds / f"{case.cell}.gds", case) for case in read_cases(options.cases)]
        targets = goals(sizes)
        text = body(sizes, targets)
        commit = None if options.check else revision()
    except SizeError as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1

    for goal in targets:
        if not goal.met:
            print(f"sizes: goal missed: {goal.text}, {goal.measured}, {goal.limit}")

    # the first line names the commit that wrote the table, which is never the
    # commit that holds it, so the check compares what follows
    if options.check:
        try:
            committed = options.output.read_text()
        except OSError as error:
            print(f"sizes: cannot read {options.output} ({error.strerror})", file=sys.stderr)
            return 1
        if committed.partition("\n\n")[2] != text:
            print(f"sizes: {options.output} differs from the GDS in {options.gds},"
                  f" rerun {COMMAND}", file=sys.stderr)
            return 1
        print(f"sizes: {options.output} matches {len(sizes)} cases")
        return 0

    options.output.write_text(provenance(commit) + text)
    print(f"sizes: {len(sizes)} cases in {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
