#!/usr/bin/env python3

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "lib" / "params.tcl"
CASES = ROOT / "tests" / "cases" / "primitives.tcl"
GDS = ROOT / "build" / "gds"
OUTPUT = ROOT / "doc" / "sizes.rst"

COMMAND = "python3 doc/sizes.py"

HEADER = ["Case", "Cell", "Generator", "Width (um)", "Height (um)",
          "Aspect ratio", "Active gate area (um²)"]

# one line per case from the library's own parameter checks and cell names.
# tclsh goes on after an error in a script read from standard input, so the
# reader catches every error and exits with status 1 itself
READER = r"""
if {[catch {
    source $env(QD_PARAMS)
    source $env(QD_CASES)
    foreach case $cases {
        set name [dict get $case name]
        set generator [dict get $case generator]
        set options [dict get $case options]
        set checked [quasi_diff::params $generator $options]
        set cell [quasi_diff::cellname $generator $options]
        switch -- $generator {
            mirror {
                puts [list case $name $generator $cell [dict get $checked w] [dict get $checked l] \
                    [dict get $checked fingers] {*}[dict get $checked ratios]]
            }
            pair {
                puts [list case $name $generator $cell [dict get $checked w] [dict get $checked l] \
                    [dict get $checked fingers]]
            }
            tgate {
                puts [list case $name $generator $cell \
                    [expr {[dict get $checked wn] + [dict get $checked wp]}] [dict get $checked l] \
                    [dict get $checked fingers]]
            }
            default {
                puts [list case $name $generator $cell]
            }
        }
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
    w: int = 0
    l: int = 0
    fingers: int = 0
    ratios: tuple = ()

    def gate_area(self):
        if self.generator == "mirror":
            units = self.fingers * (1 + sum(self.ratios))
        elif self.generator == "pair":
            units = 2 * self.fingers
        elif self.generator == "tgate":
            units = 1
        elif self.generator in ("guardring", "caparray"):
            return None
        else:
            raise SizeError(f"{self.name}: no gate area for generator '{self.generator}'")
        return Decimal(units * self.w * self.l) / Decimal(10**6)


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

    # numbers after the cell: w and l in nm, fingers, then a mirror's ratios.
    # A transmission gate's w is the sum of its two devices' widths
    found = []
    count = None
    for line in run.stdout.splitlines():
        words = line.split()
        try:
            if words[0] == "cases" and len(words) == 2 and count is None:
                count = int(words[1])
                continue
            if words[0] != "case" or len(words) < 4:
                raise ValueError
            numbers = [int(word) for word in words[4:]]
            complete = {"mirror": len(numbers) >= 4, "pair": len(numbers) == 3,
                        "tgate": len(numbers) == 3}
            if not complete.get(words[2], not numbers):
                raise ValueError
        except (IndexError, ValueError):
            raise SizeError(f"unparsed line from the case reader: '{line}'") from None
        found.append(Case(*words[1:4], *numbers[:3], tuple(numbers[3:])))

    if count is None or count != len(found):
        raise SizeError(f"case reader gave {len(found)} cases and a count of {count}")
    if not found:
        raise SizeError(f"no size case in {cases}")
    return found


def measure(path, cell):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SizeError(f"{path}: cannot read ({str(error).splitlines()[0]})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise SizeError(f"{path}: {len(tops)} top cells, expected one")
    if tops[0].name != cell:
        raise SizeError(f"{path}: top cell {tops[0].name}, expected {cell}")
    box = tops[0].bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise SizeError(f"{path}: cell {cell} is empty")

    dbu = Decimal(repr(layout.dbu))
    return box.width() * dbu, box.height() * dbu


def aspect(width, height):
    ratio = max(width, height) / min(width, height)
    return ratio.quantize(Decimal("0.01"), rounding=ROUND_HALF_UP)


def number(value):
    return format(value.normalize(), "f")


def rows(cases, gds):
    table = []
    for case in cases:
        area = case.gate_area()
        width, height = measure(Path(gds) / f"{case.cell}.gds", case.cell)
        table.append([f"``{case.name}``", f"``{case.cell}``", f"``{case.generator}``",
                      number(width), number(height), str(aspect(width, height)),
                      "none" if area is None else number(area)])
    return table


def render(table):
    lines = [f".. generated by doc/sizes.py from the GDS in build/gds, rerun {COMMAND}"
             " after make layout", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + table:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="size-case table of the primitive generators")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(arguments)

    try:
        table = rows(read_cases(options.cases), options.gds)
    except SizeError as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    options.output.write_text(render(table))
    print(f"sizes: {len(table)} cases in {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
