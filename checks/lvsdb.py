#!/usr/bin/env python3

import sys

import klayout.db as kdb

MATCHED = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)


def device_text(device):
    sizes = " ".join(
        f"{parameter.name}={device.parameter(parameter.name):g}"
        for parameter in device.device_class().parameter_definitions()
        if parameter.is_primary
    )
    return f"{device.expanded_name()} {device.device_class().name} {sizes}"


def pair_text(kind, layout, schematic, describe):
    if schematic is None:
        return f"layout {kind} {describe(layout)} has no schematic match"
    if layout is None:
        return f"schematic {kind} {describe(schematic)} has no layout match"
    return f"layout {kind} {describe(layout)} against schematic {kind} {describe(schematic)}"


def unmatched(path):
    lvs = kdb.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    if xref is None:
        raise ValueError("holds no cross-reference")
    circuits = list(xref.each_circuit_pair())
    if not circuits:
        raise ValueError("holds no circuit pair")

    def name(item):
        return item.expanded_name() if hasattr(item, "expanded_name") else item.name()

    # devices first, since a size or model change shows there, and nets last
    lines = []
    for pair in circuits:
        if pair.status() not in MATCHED and (pair.first() is None or pair.second() is None):
            lines.append(pair_text("circuit", pair.first(), pair.second(), lambda circuit: circuit.name))
    for pair in circuits:
        for device in xref.each_device_pair(pair):
            if device.status() not in MATCHED:
                lines.append(pair_text("device", device.first(), device.second(), device_text))
    for pair in circuits:
        for pin in xref.each_pin_pair(pair):
            if pin.status() not in MATCHED:
                lines.append(pair_text("pin", pin.first(), pin.second(), name))
    for pair in circuits:
        for net in xref.each_net_pair(pair):
            if net.status() not in MATCHED:
                lines.append(pair_text("net", net.first(), net.second(), name))
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: lvsdb.py FILE.lvsdb", file=sys.stderr)
        return 2
    path = arguments[0]
    try:
        lines = unmatched(path)
    except (RuntimeError, ValueError) as error:
        print(f"lvsdb: {path}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
