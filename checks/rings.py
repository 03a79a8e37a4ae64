#!/usr/bin/env python3

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

# longest stretch of loop allowed without a Cont, in um
CONTACT_GAP_UM = 2.0

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

RING_PREFIX = "qd_ring_"

# capacitor arrays are MIM on the top metals and hold no diffusion, so they
# need no ring
CAPACITOR_PREFIX = "qd_caparray_"

# a transmission gate without rings of its own is judged only inside its
# fixture, a ptap ring on VSS around it
SWITCH_PREFIX = "qd_tgate_"
RINGLESS_SUFFIX = "_rings0"
FIXTURE_SUFFIX = "_fixture"
FIXTURE_NET = "VSS"


def is_ringless(name):
    return name.startswith(SWITCH_PREFIX) and name.endswith(RINGLESS_SUFFIX)


def is_fixture(name):
    return is_ringless(name.removesuffix(FIXTURE_SUFFIX)) and name.endswith(FIXTURE_SUFFIX)


def merged(region):
    # the default merge joins shapes that meet only at a corner point, so a
    # ring with one corner square missing would still read as a closed loop.
    # minimum coherence keeps such shapes apart
    return region.merged(True, 0)


@dataclass
class Loop:
    kind: str
    box: kdb.DBox
    devices: int = 0

    def describe(self):
        return (f"{self.kind} loop {self.box.width():g} x {self.box.height():g} um"
                f" at ({self.box.left:g}, {self.box.bottom:g})")


@dataclass
class Result:
    name: str
    loops: list = field(default_factory=list)
    devices: int = 0
    enclosed: int = 0
    problems: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.problems

    def line(self):
        if self.ok and self.name.startswith(CAPACITOR_PREFIX):
            return f"ring ok {self.name}: no diffusion, no ring needed"
        if self.ok and is_ringless(self.name):
            return f"ring ok {self.name}: no ring of its own, judged inside {self.name}{FIXTURE_SUFFIX}"
        if self.ok and is_fixture(self.name):
            return (f"ring ok {self.name}: {len(self.loops)} loops, {self.enclosed} devices enclosed,"
                    f" ring on {FIXTURE_NET}")
        if self.ok:
            return f"ring ok {self.name}: {len(self.loops)} loops, {self.enclosed} devices enclosed"
        return f"ring FAIL {self.name}: {', '.join(self.problems)}"


def check_file(path):
    path = Path(path)
    result = Result(name=str(path))
    if not path.is_file():
        result.problems.append("no such file")
        return result

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        result.problems.append(f"cannot read ({str(error).splitlines()[0]})")
        return result

    tops = layout.top_cells()
    if len(tops) != 1:
        result.problems.append(f"{len(tops)} top cells, expected one")
        return result

    result.name = tops[0].name
    check_cell(layout, tops[0], result)
    return result


def check_cell(layout, top, result):
    dbu = layout.dbu

    def flat(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return merged(kdb.Region(top.begin_shapes_rec(index)))

    def near(region):
        center = next(region.each()).bbox().center()
        return f"({center.x * dbu:g}, {center.y * dbu:g})"

    activ = flat(ACTIV)
    gate_poly = flat(GATPOLY)
    contacts = flat(CONT)
    metal1 = flat(METAL1)
    psd = flat(PSD)
    nwell = flat(NWELL)

    # tap diffusion by type
    gates = merged(activ & gate_poly)
    diffusion = activ - gate_poly
    taps = {
        "ptap": merged((diffusion & psd) - nwell),
        "ntap": merged((diffusion & nwell) - psd),
    }
    result.devices = gates.count()

    # contacts are grown by a diamond rather than a square, so a stretch
    # that turns a corner of the loop is measured along both legs
    half = int(round(CONTACT_GAP_UM / 2 / dbu))
    diamond = kdb.Polygon([kdb.Point(-half, 0), kdb.Point(0, -half),
                           kdb.Point(half, 0), kdb.Point(0, half)])

    holes = kdb.Region()
    loops = []
    for kind, tap in taps.items():
        for polygon in tap.each():
            if polygon.holes() == 0:
                continue
            body = kdb.Region(polygon)
            hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
            inside = hull - body
            loop = Loop(kind, polygon.bbox().to_dtype(dbu),
                        gates.inside(inside).count())
            loops.append(loop)
            holes += inside

            # metal1 over the whole loop
            bare = body - metal1
            if not bare.is_empty():
                result.problems.append(
                    f"{loop.describe()}: no Metal1 near {near(bare)}")

            # contacts along the whole loop, where a piece that no grown
            # contact reaches and that runs from one edge of the loop to
            # another is a stretch without Cont
            reach = contacts.inside(body).minkowski_sum(diamond)
            stranded = body - reach
            edges = [body - hull.sized(-1)]
            for index in range(polygon.holes()):
                hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
                edges.append(hole.sized(1) & body)

            # such a piece can run round the whole of a wide loop, so the
            # gap is located where it crosses the centre line
            width = 2 * body.area() / body.perimeter()
            centre = body.sized(-int(width / 2) + 1)
            for piece in stranded.each():
                piece = kdb.Region(piece)
                touched = sum(1 for edge in edges if not (piece & edge).is_empty())
                if touched > 1:
                    crossing = piece & centre
                    where = near(piece if crossing.is_empty() else crossing)
                    result.problems.append(
                        f"{loop.describe()}: no Cont for over {CONTACT_GAP_UM:g} um"
                        f" near {where}")
                    break

    loops.sort(key=lambda loop: (loop.box.left, loop.box.bottom, loop.kind))
    result.loops = loops
    holes = merged(holes)
    result.enclosed = gates.inside(holes).count()

    # enclosure and cell type
    if result.name.startswith(CAPACITOR_PREFIX):
        if flat(MIM).is_empty():
            result.problems.append("no MIM in a capacitor array")
        if not activ.is_empty():
            result.problems.append(f"diffusion in a capacitor array near {near(activ)}")
        return

    if is_ringless(result.name):
        result.problems.append(
            f"no ring of its own, and its fixture {result.name}{FIXTURE_SUFFIX} was not checked")
        return

    if is_fixture(result.name):
        ptap = [loop for loop in loops if loop.kind == "ptap"]
        if len(loops) > 1 or (loops and not ptap):
            result.problems.append(f"{len(ptap)} ptap and {len(loops) - len(ptap)} ntap loops"
                                   f" in a fixture, expected one ptap loop")
        elif ptap and not tied(layout, top, taps["ptap"], metal1, FIXTURE_NET):
            result.problems.append(f"{ptap[0].describe()}: no {FIXTURE_NET} label on its Metal1")

    if result.name.startswith(RING_PREFIX):
        if len(loops) != 1:
            result.problems.append(f"{len(loops)} tap loops in a ring cell, expected one")
        if result.devices:
            result.problems.append(f"{result.devices} devices in a ring cell")
        return

    if not loops:
        result.problems.append("no closed tap loop")
    if not result.devices:
        result.problems.append("no device")
    outside = gates.not_inside(holes)
    if not outside.is_empty():
        result.problems.append(
            f"{outside.count()} devices outside every loop, one near {near(outside)}")


# a net's label on the Metal1 that covers a closed tap loop, in any cell
def tied(layout, top, taps, metal1, net):
    index = layout.find_layer(*METAL1_LABEL)
    if index is None:
        return False
    points = kdb.Region()
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text.string == net:
            point = kdb.Point() + shape.text.transformed(shapes.trans()).trans.disp
            points.insert(kdb.Box(point, point).enlarged(1, 1))
        shapes.next()
    loops = kdb.Region([polygon for polygon in taps.each() if polygon.holes()])
    return not metal1.interacting(loops).interacting(points).is_empty()


# a ringless switch takes the verdict of its fixture among the same files
def check_files(paths):
    results = [check_file(path) for path in paths]
    by_name = {result.name: result for result in results}
    for result in results:
        fixture = by_name.get(result.name + FIXTURE_SUFFIX)
        if not is_ringless(result.name) or fixture is None:
            continue
        result.problems = [] if fixture.ok else [f"its fixture {fixture.name} fails"]
    return results


def main(arguments):
    if not arguments:
        print("usage: rings.py GDS [GDS ...]", file=sys.stderr)
        return 2

    results = check_files(arguments)
    for result in results:
        print(result.line(), flush=True)
    return 0 if all(result.ok for result in results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
