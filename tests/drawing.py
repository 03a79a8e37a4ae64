import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

GATES = Path(__file__).resolve().parent.parent / "checks" / "gates.py"

if "gates" in sys.modules:
    gates = sys.modules["gates"]
else:
    spec = importlib.util.spec_from_file_location("gates", GATES)
    gates = importlib.util.module_from_spec(spec)
    sys.modules["gates"] = gates
    spec.loader.exec_module(gates)

CONTACT = 0.16


# a flat cell drawn on the kit's layers, in um
class Drawing:
    def __init__(self, name="qd_pair_test"):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))

    def contact(self, x, y):
        self.box(gates.CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        self.box(gates.METAL1, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


MIRROR = {"i": ("IN", "IN"), **{str(k): ("IN", f"OUT{k}") for k in range(1, 10)}}
PAIR = {"a": ("INP", "DP"), "b": ("INN", "DN")}


# rows of two-finger units along x, each unit a letter of `devices` naming
# its gate and drain nets, "-" a filler unit; every row has an end dummy at
# both ends, and filler and dummies are tied to the source. Each net has a
# Metal2 rail below the row for its strips or above it for its gates, and a
# Metal3 strap left of the rows joins the rails of one net
class Array(Drawing):
    def __init__(self, name="qd_mirror_test", devices=MIRROR, source="RAIL", w=1.0, l=0.5, spacing=0.6):
        super().__init__(name)
        self.devices, self.source = devices, source
        self.w, self.l, self.spacing = w, l, spacing
        self.rails = {}

    @property
    def pitch(self):
        return self.l + self.spacing

    def rail(self, net, y, x1):
        self.box(gates.METAL2, -2.5, y - 0.1, x1, y + 0.1)
        self.rails.setdefault(net, []).append(y)

    def row(self, pattern, x0=0.0, y0=0.0):
        w, l, spacing = self.w, self.l, self.spacing
        source = self.source
        gate_nets, strip_nets = [source], [source, source]
        for letter in pattern:
            gate, drain = (source, source) if letter == "-" else self.devices[letter]
            gate_nets += [gate, gate]
            strip_nets += [drain, source]
        gate_nets.append(source)
        strip_nets.append(source)

        lefts = [x0 + spacing + index * self.pitch for index in range(len(gate_nets))]
        x1 = lefts[-1] + l + spacing
        self.box(gates.ACTIV, x0, y0, x1, y0 + w)
        middle = y0 + w / 2

        below = list(dict.fromkeys(strip_nets))
        for number, net in enumerate(below):
            self.rail(net, y0 - 0.6 - 0.5 * number, x1)
        for index, net in enumerate(strip_nets):
            x = x0 + spacing / 2 + index * self.pitch
            level = y0 - 0.6 - 0.5 * below.index(net)
            self.contact(x, middle)
            self.box(gates.METAL1, x - 0.1, level - 0.1, x + 0.1, middle + 0.1)
            self.box(gates.VIA1, x - 0.05, level - 0.05, x + 0.05, level + 0.05)

        above = list(dict.fromkeys(gate_nets))
        for number, net in enumerate(above):
            self.rail(net, y0 + w + 0.7 + 0.5 * number, x1)
        for left, net in zip(lefts, gate_nets):
            x = left + l / 2
            level = y0 + w + 0.7 + 0.5 * above.index(net)
            self.box(gates.GATPOLY, left, y0 - 0.2, left + l, y0 + w + 0.45)
            self.contact(x, y0 + w + 0.3)
            self.box(gates.METAL1, x - 0.1, y0 + w + 0.2, x + 0.1, level + 0.1)
            self.box(gates.VIA1, x - 0.05, level - 0.05, x + 0.05, level + 0.05)
        return [kdb.DBox(left, y0, left + l, y0 + w) for left in lefts]

    # straps, and each net's label on its first rail; labels maps a net to
    # its label text, None leaving the net unlabelled
    def finish(self, labels=None):
        labels = labels or {}
        for number, (net, levels) in enumerate(self.rails.items()):
            x = -3.0 - 0.6 * number
            self.box(gates.METAL3, x - 0.1, min(levels) - 0.1, x + 0.1, max(levels) + 0.1)
            for level in levels:
                self.box(gates.METAL2, x - 0.1, level - 0.1, -2.5, level + 0.1)
                self.box(gates.VIA2, x - 0.05, level - 0.05, x + 0.05, level + 0.05)
            text = labels.get(net, net)
            if text is not None:
                self.cell.shapes(self.layout.layer(*gates.LABELS[gates.METAL2])).insert(
                    kdb.DText(text, x, levels[0]))
        return self
