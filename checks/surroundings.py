#!/usr/bin/env python3

import argparse
import math
import os
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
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
# reader catches every error and exits with status 1 itself
READER = r"""
if {[catch {
    source $env(QD_PARAMS)
    source $env(QD_CASES)
    foreach case $cases {
        set generator [dict get $case generator]
        if {$generator in {mirror pair}} {
            puts [list case [dict get $case name] [quasi_diff::cellname $generator [dict get $case options]]]
        }
    }
    puts end
} message]} {
    puts stderr $message
    exit 1
}
"""


class CaseError(Exception):
    pass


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
        words = line.split()
        if len(words) != 3 or words[0] != "case":
            raise CaseError(f"unparsed line from the case reader: '{line}'")
        found[words[1]] = words[2]
    return found


@dataclass
class Result:
    name: str
    problems: list = field(default_factory=list)
    count: int = 0
    pitch: float = 0.0
    judged: bool = True

    @property
    def ok(self):
        return not self.problems

    def line(self):
        if not self.judged:
            return f"surroundings n/a {self.name}: a transmission gate, no matched group"
        if self.ok:
            return f"surroundings ok {self.name}: {self.count} active gates, pitch {self.pitch:g} um"
        return f"surroundings FAIL {self.name}: {', '.join(self.problems)}"


def um(value, dbu):
    return f"{round(value * dbu, 6):g}"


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


def check_extraction(extraction):
    dbu = extraction.dbu
    result = Result(extraction.name)
    every = extraction.gates
    active = sorted((gate for gate in every if not gate.dummy),
                    key=lambda gate: (gate.box.bottom, gate.box.left))

    if not active:
        result.problems.append("no matched group (no active gate)")
        return result
    if len({gate.kind for gate in active}) > 1:
        result.problems.append("no matched group (NMOS and PMOS gates)")
        return result
    result.count = len(active)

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
            return result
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
    return result


def check_file(path, cell=None):
    try:
        layout, top = load(path, cell)
        if top.name.startswith(SWITCH_PREFIX):
            return Result(top.name, judged=False)
        extraction = extract(layout, top)
    except GateError as error:
        return Result(cell or str(path), problems=[str(error)])
    return check_extraction(extraction)


def main(arguments):
    parser = argparse.ArgumentParser(description="equal surroundings of matched gates")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("pairs", nargs="*", metavar="GDS CELL")
    options = parser.parse_args(arguments)
    if len(options.pairs) % 2:
        parser.error("explicit cells are given as GDS CELL pairs")

    if options.pairs:
        targets = list(zip(options.pairs[0::2], options.pairs[1::2]))
    else:
        try:
            cells = read_cases(options.cases).values()
        except CaseError as error:
            print(f"surroundings FAIL {error}")
            return 1
        targets = [(options.gds / f"{cell}.gds", cell) for cell in cells]

    if not targets:
        print("surroundings FAIL no mirror or pair case to check")
        return 1
    failed = False
    judged = 0
    for path, cell in targets:
        result = check_file(path, cell)
        print(result.line(), flush=True)
        failed = failed or not result.ok
        judged += result.judged
    if not judged:
        print("surroundings FAIL no mirror or pair among the cells given")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
