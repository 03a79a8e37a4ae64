#!/usr/bin/env python3

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

METALS = [(METAL1, VIA1, METAL2), (METAL2, VIA2, METAL3), (METAL3, VIA3, METAL4)]

# port labels as Magic writes them, on the text purpose of each metal
LABELS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# the kit's metal stack by its layer names
STACK = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
         "Metal5": METAL5, "TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}

LAYERS = [ACTIV, GATPOLY, CONT, PSD, NWELL, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4]


class GateError(Exception):
    pass


@dataclass
class Gate:
    kind: str
    box: kdb.Box
    area: int
    gate: int
    sides: tuple
    dummy: bool
    island: int


@dataclass
class Extraction:
    name: str
    dbu: float
    gates: list
    islands: list
    nwell: kdb.Region
    labels: dict = field(default_factory=dict)
    metals: dict = field(default_factory=dict)


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GateError(f"{path}: cannot read ({str(error).splitlines()[0]})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise GateError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if cell is not None and top.name != cell:
        raise GateError(f"{path}: top cell is {top.name}, expected {cell}")
    top.flatten(True)
    return layout, top


def extract(layout, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {layer: l2n.make_layer(layout.layer(*layer), f"layer_{layer[0]}_{layer[1]}")
              for layer in LAYERS}
    activ, poly, nwell, psd = (layers[layer] for layer in (ACTIV, GATPOLY, NWELL, PSD))

    # device diffusion is what is left of Activ once the taps are taken out
    taps = ((activ & psd) - nwell) + ((activ & nwell) - psd)
    device = activ - taps
    diffusion = device - poly
    l2n.register(diffusion, "diffusion")

    # connectivity
    for layer in [diffusion, poly, layers[METAL1], layers[METAL2], layers[METAL3], layers[METAL4]]:
        l2n.connect(layer)
    l2n.connect(diffusion, layers[CONT])
    l2n.connect(poly, layers[CONT])
    l2n.connect(layers[CONT], layers[METAL1])
    for lower, via, upper in METALS:
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    l2n.extract_netlist()

    # the layout is flat already, so the top cell of each deep region holds
    # every shape
    def flat(region):
        return kdb.Region(list(region.each())).merged()

    flat_device = flat(device)
    flat_diffusion = flat(diffusion)
    flat_nwell = flat(nwell)
    pieces = (flat_device & flat(poly)).merged()
    islands = sorted(flat_device.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))

    def net(region, point):
        found = l2n.probe_net(region, point)
        return None if found is None else found.cluster_id

    # a side is the diffusion in a strip two dbu wide against the gate edge,
    # probed at the middle of the strip
    def side(strip):
        touching = flat_diffusion & kdb.Region(strip)
        if touching.is_empty():
            return None
        return net(diffusion, next(touching.each()).bbox().center())

    gates = []
    for piece in pieces.each():
        box = piece.bbox()
        sides = (side(kdb.Box(box.left - 2, box.bottom, box.left, box.top)),
                 side(kdb.Box(box.right, box.bottom, box.right + 2, box.top)))
        if sides == (None, None):
            sides = (side(kdb.Box(box.left, box.bottom - 2, box.right, box.bottom)),
                     side(kdb.Box(box.left, box.top, box.right, box.top + 2)))

        # probe a bent gate inside one of its parts, as it need not cover
        # the middle of its bounding box
        gate = net(poly, piece.decompose_trapezoids()[0].bbox().center())

        present = [net_id for net_id in sides if net_id is not None]
        region = kdb.Region(piece)
        island = next(number for number, polygon in enumerate(islands)
                      if polygon.bbox().contains(box.center()) and not (region & kdb.Region(polygon)).is_empty())
        gates.append(Gate(
            kind="p" if not region.inside(flat_nwell).is_empty() else "n",
            box=box,
            area=piece.area(),
            gate=gate,
            sides=sides,
            dummy=bool(present) and all(net_id == gate for net_id in present),
            island=island))

    gates.sort(key=lambda gate: (gate.island, gate.box.bottom, gate.box.left))
    return Extraction(top.name, layout.dbu, gates, islands, flat_nwell,
                      read_labels(layout, top, l2n, layers), read_metals(layout, top))


# each label's text and the nets of the metal under it, None for a label
# that lies on no metal of its own layer
def read_labels(layout, top, l2n, layers):
    labels = {}
    for metal, purpose in LABELS.items():
        index = layout.find_layer(*purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            point = kdb.Point() + shape.text.trans.disp
            found = l2n.probe_net(layers[metal], point)
            labels.setdefault(shape.text.string, set()).add(None if found is None else found.cluster_id)
    return labels


# every metal of the stack, merged, an empty region for a layer not drawn
def read_metals(layout, top):
    metals = {}
    for name, layer in STACK.items():
        index = layout.find_layer(*layer)
        shapes = [] if index is None else top.begin_shapes_rec(index)
        metals[name] = kdb.Region(shapes).merged()
    return metals


def read(path, cell=None):
    layout, top = load(path, cell)
    extraction = extract(layout, top)
    return extraction.gates, extraction.dbu


def main(arguments):
    if not arguments:
        print("usage: gates.py GDS [GDS ...]", file=sys.stderr)
        return 2

    failed = False
    for argument in arguments:
        try:
            gates, dbu = read(argument)
        except GateError as error:
            print(f"gates FAIL {error}")
            failed = True
            continue
        dummies = sum(gate.dummy for gate in gates)
        area = sum(gate.area for gate in gates if not gate.dummy) * dbu * dbu
        print(f"gates {argument}: {len(gates) - dummies} active, {dummies} dummy,"
              f" active area {area:.4f} um2")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
