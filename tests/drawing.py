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
