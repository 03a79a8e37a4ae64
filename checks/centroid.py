#!/usr/bin/env python3

import math
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gates import GateError, extract, load
from surroundings import CASES, GDS, CaseError, cell_options, read_cases

OUTPUT = re.compile(r"OUT[0-9]+")
PAIR_LABELS = ("INP", "INN", "DP", "DN")


class CentroidError(Exception):
    pass


@dataclass
class Offset:
    name: str
    along: Fraction
    across: Fraction

    @property
    def distance(self):
        return math.hypot(self.along, self.across)


@dataclass
class Result:
    name: str
    dbu: float = 0.001
    offsets: list = field(default_factory=list)
    along_limit: Fraction = Fraction(0)
    across_limit: Fraction = Fraction(0)
    error: str = None

    def misses(self, offset):
        return abs(offset.along) > self.along_limit or abs(offset.across) > self.across_limit

    @property
    def missed(self):
        return [offset for offset in self.offsets if self.misses(offset)]

    @property
    def ok(self):
        return self.error is None and not self.missed

    # the largest distance, the first output on a tie
    @property
    def worst(self):
        return max(self.offsets, key=lambda offset: offset.distance, default=None)

    @property
    def worst_distance(self):
        return self.worst.distance * self.dbu

    def um(self, value):
        text = f"{float(value) * self.dbu + 0.0:.4f}".rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def figures(self, offset):
        return (f"{offset.name} along {self.um(offset.along)} um (limit {self.um(self.along_limit)} um),"
                f" across {self.um(offset.across)} um (limit {self.um(self.across_limit)} um)")

    def line(self):
        if self.error is not None:
            return f"centroid FAIL {self.name}: {self.error}"
        if self.missed:
            return f"centroid FAIL {self.name}: " + "; ".join(self.figures(offset) for offset in self.missed)
        return f"centroid ok {self.name}: worst {self.figures(self.worst)}"


def where(gate, dbu):
    centre = gate.box.center()
    return f"at {round(centre.x * dbu, 6):g}, {round(centre.y * dbu, 6):g} um"


# rows run along x: each row is an island whose gates stand side by side in
# x with source and drain beside them, and the rows are stacked in y
def rows_along_x(extraction, active):
    dbu = extraction.dbu
    every = extraction.gates
    numbers = sorted({gate.island for gate in active})
    rows = []
    for number in numbers:
        row = sorted((gate for gate in every if gate.island == number), key=lambda gate: gate.box.left)
        for left, right in zip(row, row[1:]):
            if (left.box.right > right.box.left or max(left.box.bottom, right.box.bottom)
                    >= min(left.box.top, right.box.top)):
                raise CentroidError(f"gates do not form rows along x (gate {where(right, dbu)})")
        boxes = kdb.Region([gate.box for gate in row])
        diffusion = kdb.Region(extraction.islands[number]) - boxes
        for gate in row:
            if gate.dummy:
                continue
            box = gate.box
            beside = [kdb.Box(box.left - 2, box.bottom, box.left, box.top),
                      kdb.Box(box.right, box.bottom, box.right + 2, box.top)]
            if any((diffusion & kdb.Region(strip)).is_empty() for strip in beside):
                raise CentroidError(f"gates do not form rows along x (no source and drain"
                                    f" beside the gate {where(gate, dbu)})")
        rows.append(row)

    spans = []
    for row in rows:
        box = extraction.islands[row[0].island].bbox()
        spans.append(((box.bottom, box.top), row))
    spans.sort(key=lambda span: span[0])
    for (lower, _), (upper, row) in zip(spans, spans[1:]):
        if upper[0] < lower[1]:
            raise CentroidError(f"gates do not form rows along x (rows overlap in y near"
                                f" the gate {where(row[0], dbu)})")
    return [row for _, row in spans]


def finger_pitch(rows, dbu):
    pitches = {row[index + 1].box.left + row[index + 1].box.right - row[index].box.left - row[index].box.right
               for row in rows for index in range(len(row) - 1)}
    if not pitches:
        raise CentroidError("no row holds two gates, so there is no finger pitch")
    if len(pitches) > 1:
        shown = " and ".join(f"{round(value / 2 * dbu, 6):g}" for value in sorted(pitches)[:2])
        raise CentroidError(f"the finger pitch is not one value ({shown} um)")
    return Fraction(pitches.pop(), 2)


def row_pitch(rows):
    levels = [Fraction(min(gate.box.bottom for gate in row) + max(gate.box.top for gate in row), 2)
              for row in rows]
    if len(levels) == 1:
        # every gate of a single row shares its y, so one dbu covers rounding
        return Fraction(1)
    return (levels[-1] - levels[0]) / (len(levels) - 1)


def centroid(gates):
    area = sum(gate.area for gate in gates)
    x = Fraction(sum(gate.area * (gate.box.left + gate.box.right) for gate in gates), 2 * area)
    y = Fraction(sum(gate.area * (gate.box.bottom + gate.box.top) for gate in gates), 2 * area)
    return x, y


def offset(name, device, reference):
    (x, y), (x0, y0) = centroid(device), centroid(reference)
    return Offset(name, x - x0, y - y0)


# source is the side net that every active gate shares, drain the other side
def drains(active, dbu):
    common = set.intersection(*(set(gate.sides) for gate in active)) - {None}
    if len(common) != 1:
        raise CentroidError(f"{len(common) or 'no'} side nets common to every active gate,"
                            f" so the source is not known")
    source = common.pop()
    found = {}
    for gate in active:
        others = [net for net in gate.sides if net != source]
        if len(others) != 1 or others[0] is None:
            raise CentroidError(f"the gate {where(gate, dbu)} has no drain beside its source")
        found.setdefault(others[0], []).append(gate)
    return found


def named(labels, net):
    return sorted(name for name, nets in labels.items() if net in nets)


def mirror_offsets(labels, gate_net, by_drain):
    if gate_net not in by_drain:
        raise CentroidError("no diode-connected net (the gate net of the active gates is no drain)")
    names = named(labels, gate_net)
    if "IN" not in names:
        carried = ", ".join(names) or "no label"
        raise CentroidError(f"the diode-connected net carries {carried}, not IN")
    if labels["IN"] - {None} != {gate_net}:
        raise CentroidError("the label IN is also on another net than the diode-connected one")

    outputs = []
    for net, gates in by_drain.items():
        if net == gate_net:
            continue
        names = named(labels, net)
        found = [name for name in names if OUTPUT.fullmatch(name)]
        if len(found) != 1:
            carried = ", ".join(names) or "no label"
            raise CentroidError(f"a drain net of {len(gates)} gates carries {carried},"
                                f" not one OUTk label")
        outputs.append((found[0], gates))
    if not outputs:
        raise CentroidError("the mirror has no output")
    seen = [name for name, _ in outputs]
    if len(set(seen)) != len(seen):
        raise CentroidError(f"one OUTk label on two drain nets ({', '.join(sorted(seen))})")

    outputs.sort(key=lambda item: int(item[0][3:]))
    reference = by_drain[gate_net]
    return [offset(name, gates, reference) for name, gates in outputs]


def pair_offsets(labels, active, by_drain):
    nets = {}
    for name in PAIR_LABELS:
        found = labels.get(name, set()) - {None}
        if len(found) != 1:
            raise CentroidError(f"no pair found ({'no' if not found else len(found)}"
                                f" nets carry the label {name})")
        nets[name] = found.pop()
    devices = {"A": ("INP", "DP"), "B": ("INN", "DN")}
    members = {device: [gate for gate in by_drain.get(nets[drain_label], []) if gate.gate == nets[gate_label]]
               for device, (gate_label, drain_label) in devices.items()}
    for device, gates in members.items():
        if not gates:
            gate_label, drain_label = devices[device]
            raise CentroidError(f"device {device} ({gate_label}, {drain_label}) has no gates")
    stray = len(active) - len(members["A"]) - len(members["B"])
    if stray:
        raise CentroidError(f"{stray} active gates belong to neither device A (INP, DP) nor B (INN, DN)")
    return [offset("B", members["B"], members["A"])]


def judge(extraction):
    dbu = extraction.dbu
    result = Result(extraction.name, dbu)
    active = [gate for gate in extraction.gates if not gate.dummy]
    if not active:
        raise CentroidError("no mirror or pair found (no active gate)")
    if len({gate.kind for gate in active}) > 1:
        raise CentroidError("no mirror or pair found (NMOS and PMOS gates)")
    labels = extraction.labels
    if not any(nets - {None} for nets in labels.values()):
        raise CentroidError("no port labels on Metal1 to Metal4")

    rows = rows_along_x(extraction, active)
    result.along_limit = 2 * finger_pitch(rows, dbu) / 4
    result.across_limit = row_pitch(rows)

    by_drain = drains(active, dbu)
    gate_nets = {gate.gate for gate in active}
    if len(gate_nets) == 1:
        result.offsets = mirror_offsets(labels, gate_nets.pop(), by_drain)
    elif len(gate_nets) == 2:
        result.offsets = pair_offsets(labels, active, by_drain)
    else:
        raise CentroidError(f"no mirror or pair found ({len(gate_nets)} gate nets among the active gates)")
    return result


def check_file(path, cell=None):
    try:
        layout, top = load(path, cell)
        return judge(extract(layout, top))
    except (GateError, CentroidError) as error:
        return Result(cell or str(path), error=str(error))


def main(arguments):
    options = cell_options("gate centroids of mirror outputs and pair sides", arguments)

    if options.pairs:
        targets = list(zip(options.pairs[0::2], options.pairs[1::2]))
    else:
        try:
            cells = [case.cell for case in read_cases(options.cases).values()]
        except CaseError as error:
            print(f"centroid FAIL {error}")
            return 1
        targets = [(options.gds / f"{cell}.gds", cell) for cell in cells]

    if not targets:
        print("centroid FAIL no mirror or pair case to check")
        return 1
    failed = False
    for path, cell in targets:
        result = check_file(path, cell)
        print(result.line(), flush=True)
        failed = failed or not result.ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
