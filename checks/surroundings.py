#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gates import GateError, extract, load

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "lib" / "params.tcl"
CASES = ROOT / "tests" / "cases" / "primitives.tcl"
GDS = ROOT / "build" / "gds"

# a transmission gate, ringed, ringless or in its fixture, holds no matched
# group, and the check names it without judging it
SWITCH_PREFIX = "qd_tgate_"

# the project's layout rule for matched PMOS: every gate has the same distance
# to the NWell edge, and 1 um or more counts as far. The extraction passes the
# kit's models no well proximity, and the kit's lv model cards take
# scref = 1e-6 m as their reference distance
WELL_FAR_UM = 1.0

# tclsh goes on after an error in a script read from standard input, so the
# reader catches every error and exits with status 1 itself. The rows of a
# case are printed bottom row first, one letter for each unit (u active, f
# filler)
READER = r"""
if {[catch {
    source $env(QD_PARAMS)
    source $env(QD_CASES)
    foreach case $cases {
        set generator [dict get $case generator]
        if {$generator ni {mirror pair}} {
            continue
        }
        set options [dict get $case options]
        set checked [quasi_diff::params $generator $options]
        set rows [lmap units [quasi_diff::unit_grid $generator $options] {
            join [lmap unit $units {
                if {$unit eq "dummy"} {
                    string cat f
                } elseif {[llength $unit] == 3} {
                    string cat u
                } else {
                    error "[dict get $case name]: unit '$unit' is neither a device nor dummy"
                }
            }] ""
        }]
        puts [list case [dict get $case name] [quasi_diff::cellname $generator $options] \
            [dict get $checked dummies] [dict get $checked dummyrows] {*}$rows]
    }
    puts end
} message]} {
    puts stderr $message
    exit 1
}
"""


# name, cell, end dummies, resolved dummyrows and the rows
CASE_LINE = re.compile(r"case (\S+) (\S+) ([1-9][0-9]*) ([01])((?: [uf]+)+)")


class CaseError(Exception):
    pass


@dataclass
class Case:
    name: str
    cell: str
    dummies: int
    dummyrows: int
    rows: list

    @property
    def full_rows(self):
        return 2 if self.dummyrows == 1 else 0

    # filler units at the left and the right end of a row
    @staticmethod
    def end_fillers(row):
        return len(row) - len(row.lstrip("f")), len(row) - len(row.rstrip("f"))

    @property
    def dummy_gates(self):
        length = 2 * self.dummies + 2 * len(self.rows[0])
        return sum(2 * self.dummies + 2 * row.count("f") for row in self.rows) + self.full_rows * length


def read_cases(cases=CASES, params=PARAMS):
    environment = dict(os.environ, QD_PARAMS=str(params), QD_CASES=str(cases))
    try:
        run = subprocess.run(["tclsh"], input=READER, capture_output=True, text=True,
                             env=environment, timeout=60)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise CaseError(f"cannot run tclsh ({error})") from None
    if run.returncode != 0 or run.stderr.strip():
        message = (run.stderr.strip() or run.stdout.strip() or "tclsh failed").splitlines()[0]
        raise CaseError(f"cannot read {cases}: {message}")

    lines = run.stdout.splitlines()
    if not lines or lines[-1] != "end":
        raise CaseError(f"case reader for {cases} stopped early")
    found = {}
    for line in lines[:-1]:
        match = CASE_LINE.fullmatch(line)
        rows = match.group(5).split() if match else []
        if not match or len({len(row) for row in rows}) != 1:
            raise CaseError(f"unparsed line from the case reader: '{line}'")
        name, cell, dummies, dummyrows = match.groups()[:4]
        found[name] = Case(name, cell, int(dummies), int(dummyrows), rows)
    return found


@dataclass
class Result:
    name: str
    problems: list = field(default_factory=list)
    count: int = 0
    pitch: float = 0.0
    dummies: int = 0
    metal2: str = ""
    judged: bool = True
    without_case: bool = False

    @property
    def ok(self):
        return not self.problems and not self.without_case

    def line(self):
        if not self.judged:
            return f"surroundings n/a {self.name}: a transmission gate, no matched group"
        if self.ok:
            return (f"surroundings ok {self.name}: {self.count} active gates, pitch {self.pitch:g} um,"
                    f" {self.dummies} dummy gates, Metal2 over each gate {self.metal2} um2")
        problems = list(self.problems)
        if self.without_case:
            if not problems:
                problems.append(f"{self.count} active gates, pitch {self.pitch:g} um")
            problems.append("dummy count not compared as no case names this cell")
        return f"surroundings FAIL {self.name}: {', '.join(problems)}"


def counted(number, one, many=None):
    return f"{number} {one if number == 1 else many or one + 's'}"


def um(value, dbu):
    return f"{round(value * dbu, 6):g}"


# exact, as an area in database units squared has a finite decimal form
def um2(value, dbu):
    return f"{(value * Decimal(str(dbu)) ** 2).normalize():f}"


def where(gate, dbu):
    center = gate.box.center()
    return f"(first offending gate at {um(center.x, dbu)}, {um(center.y, dbu)} um)"


# the reference is the most common value, the first gate's on a tie, so the
# gate reported is the odd one wherever it stands in the row
def odd_one(values):
    reference = Counter(value for _, value in values).most_common(1)[0][0]
    for gate, value in values:
        if value != reference:
            return gate, value, reference
    return None


def runs(gate, island, diffusion):
    box, limit = gate.box, island.bbox()

    def missing(x0, y0, x1, y1):
        if x0 >= x1 or y0 >= y1:
            return []
        return list((kdb.Region(kdb.Box(x0, y0, x1, y1)) - diffusion).each())

    # each run is the stretch of diffusion that covers the whole gate edge
    left = missing(limit.left, box.bottom, box.left, box.top)
    right = missing(box.right, box.bottom, limit.right, box.top)
    bottom = missing(box.left, limit.bottom, box.right, box.bottom)
    top = missing(box.left, box.top, box.right, limit.top)
    return (
        box.left - max((piece.bbox().right for piece in left), default=limit.left),
        min((piece.bbox().left for piece in right), default=limit.right) - box.right,
        box.bottom - max((piece.bbox().top for piece in bottom), default=limit.bottom),
        min((piece.bbox().bottom for piece in top), default=limit.top) - box.top,
    )


# exact for Manhattan edges, as the distance is taken to each edge's bounding
# box
def well_distance(box, nwell):
    nearest = math.inf
    for polygon in nwell.each():
        if not polygon.bbox().contains(box.center()):
            continue
        for edge in polygon.each_edge():
            dx = max(0, min(edge.x1, edge.x2) - box.right, box.left - max(edge.x1, edge.x2))
            dy = max(0, min(edge.y1, edge.y2) - box.top, box.bottom - max(edge.y1, edge.y2))
            nearest = min(nearest, math.hypot(dx, dy))
    return 0 if nearest == math.inf else round(nearest)


def check_extraction(extraction, case=None):
    result = Result(extraction.name, without_case=case is None)
    active = sorted((gate for gate in extraction.gates if not gate.dummy),
                    key=lambda gate: (gate.box.bottom, gate.box.left))

    if not active:
        result.problems.append("no matched group (no active gate)")
        return result
    if len({gate.kind for gate in active}) > 1:
        result.problems.append("no matched group (NMOS and PMOS gates)")
        return result
    result.count = len(active)
    check_geometry(extraction, active, result)
    if case is not None:
        check_dummies(extraction, case, result)
    return result


def check_geometry(extraction, active, result):
    dbu = extraction.dbu
    every = extraction.gates

    # gates beside each active gate
    spacings = []
    for gate in active:
        row = [other for other in every if other is not gate and other.island == gate.island
               and other.box.bottom < gate.box.top and gate.box.bottom < other.box.top]
        left = max((other.box.right for other in row if other.box.right <= gate.box.left), default=None)
        right = min((other.box.left for other in row if other.box.left >= gate.box.right), default=None)
        if left is None or right is None:
            side = "left" if left is None else "right"
            result.problems.append(f"no gate beside on the {side} {where(gate, dbu)}")
            return
        spacings += [(gate, gate.box.left - left), (gate, right - gate.box.right)]

    odd = odd_one(spacings)
    if odd:
        gate, value, reference = odd
        result.problems.append(
            f"gate spacing {um(value, dbu)} um against {um(reference, dbu)} um {where(gate, dbu)}")
    result.pitch = round((spacings[0][1] + active[0].box.width()) * dbu, 6)

    # diffusion beside and beyond each active gate
    diffusion = {}
    for number, island in enumerate(extraction.islands):
        boxes = kdb.Region([gate.box for gate in every if gate.island == number])
        diffusion[number] = kdb.Region(island) - boxes
    beside, beyond = [], []
    for gate in active:
        left, right, bottom, top = runs(gate, extraction.islands[gate.island], diffusion[gate.island])
        beside.append((gate, tuple(sorted((left, right)))))
        beyond.append((gate, tuple(sorted((bottom, top)))))

    for values, label in [(beside, "diffusion beside the gate"), (beyond, "Activ beyond the width ends")]:
        odd = odd_one(values)
        if odd:
            gate, value, reference = odd
            result.problems.append(
                f"{label} {um(value[0], dbu)} and {um(value[1], dbu)} um against"
                f" {um(reference[0], dbu)} and {um(reference[1], dbu)} um {where(gate, dbu)}")

    # distance to the NWell edge
    if active[0].kind == "p":
        far = round(WELL_FAR_UM / dbu)
        distances = [(gate, min(well_distance(gate.box, extraction.nwell), far)) for gate in active]
        odd = odd_one(distances)
        if odd:
            gate, value, reference = odd

            def text(distance):
                return f"{WELL_FAR_UM:g} um or more" if distance == far else f"{um(distance, dbu)} um"

            result.problems.append(
                f"NWell edge at {text(value)} against {text(reference)} {where(gate, dbu)}")

    # metal over each active gate, layer by layer
    for name, metal in extraction.metals.items():
        areas = [(gate, (metal & kdb.Region(gate.box)).area()) for gate in active]
        odd = odd_one(areas)
        if odd:
            gate, value, reference = odd
            result.problems.append(
                f"{name} over the gate {um2(value, dbu)} um2 against {um2(reference, dbu)} um2"
                f" {where(gate, dbu)}")
        if name == "Metal2":
            result.metal2 = um2(Counter(area for _, area in areas).most_common(1)[0][0], dbu)


# each diffusion island is one row, and its end dummies are counted from
# each end up to the first active gate, so a filler unit at the end counts
# with them
def check_dummies(extraction, case, result):
    dbu = extraction.dbu
    islands = {}
    for gate in extraction.gates:
        islands.setdefault(gate.island, []).append(gate)
    rows = sorted((sorted(gates, key=lambda gate: gate.box.left) for gates in islands.values()),
                  key=lambda gates: (extraction.islands[gates[0].island].bbox().bottom, gates[0].box.left))
    active = [row for row in rows if not all(gate.dummy for gate in row)]
    full = len(rows) - len(active)
    result.dummies = sum(gate.dummy for gate in extraction.gates)

    # row ends, bottom row first
    if len(active) != len(case.rows):
        result.problems.append(f"{counted(len(active), 'active row')} against {len(case.rows)}")
    else:
        problem = row_ends(active, case, dbu)
        if problem:
            result.problems.append(problem)

    if full != case.full_rows:
        result.problems.append(f"{counted(full, 'full dummy row')} against {case.full_rows}")
    if result.dummies != case.dummy_gates:
        result.problems.append(f"{counted(result.dummies, 'dummy gate')} against {case.dummy_gates}")


def row_ends(active, case, dbu):
    for number, (gates, units) in enumerate(zip(active, case.rows), 1):
        for side, ordered, fillers in zip(("left", "right"), (gates, gates[::-1]), Case.end_fillers(units)):
            found = next(index for index, gate in enumerate(ordered) if not gate.dummy)
            expected = case.dummies + 2 * fillers
            if found == expected:
                continue
            parts = ""
            if fillers:
                parts = f", {counted(case.dummies, 'end dummy', 'end dummies')} beyond {counted(fillers, 'filler unit')}"
            centre = ordered[0].box.center()
            return (f"{counted(found, 'dummy gate')} at the {side} end of row {number} from the bottom"
                    f" against {expected}{parts} (outermost gate at {um(centre.x, dbu)}, {um(centre.y, dbu)} um)")
    return None


def check_file(path, cell=None, case=None):
    try:
        layout, top = load(path, cell)
        if top.name.startswith(SWITCH_PREFIX):
            return Result(top.name, judged=False)
        extraction = extract(layout, top)
    except GateError as error:
        return Result(cell or str(path), problems=[str(error)])
    return check_extraction(extraction, case)


# the command line of the checks on built cells: the case file and GDS
# folder, or explicit GDS CELL pairs
def cell_options(description, arguments):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("pairs", nargs="*", metavar="GDS CELL")
    options = parser.parse_args(arguments)
    if len(options.pairs) % 2:
        parser.error("explicit cells are given as GDS CELL pairs")
    return options


def main(arguments):
    options = cell_options("equal surroundings of matched gates", arguments)

    try:
        cases = list(read_cases(options.cases).values())
    except CaseError as error:
        print(f"surroundings FAIL {error}")
        return 1

    # an explicit cell takes the figures of the case that names it; one
    # without a case is judged on its geometry and fails, because its dummy
    # count stays undecided
    if options.pairs:
        named = {case.cell: case for case in cases}
        targets = [(Path(path), cell, named.get(cell))
                   for path, cell in zip(options.pairs[0::2], options.pairs[1::2])]
    else:
        targets = [(options.gds / f"{case.cell}.gds", case.cell, case) for case in cases]

    if not targets:
        print("surroundings FAIL no mirror or pair case to check")
        return 1
    failed = False
    judged = 0
    for path, cell, case in targets:
        result = check_file(path, cell, case)
        print(result.line(), flush=True)
        failed = failed or not result.ok
        judged += result.judged
    if not judged:
        print("surroundings FAIL no mirror or pair among the cells given")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
