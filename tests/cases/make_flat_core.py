"""Writes comparator_core_flat.spice, which tests/test_azloop.py reads: python3 tests/cases/make_flat_core.py

The core of cells/comparator_core.spice in the form of an extraction: one flat subcircuit, the
devices renumbered, inner nets named x1_n, multi-finger devices split into fingers, and wire
capacitors on a few nets, XT among them.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "python"))

from weir import azloop  # noqa: E402

WIRES = [("XT", "0", 1.3e-15), ("PO", "0", 2.1e-15), ("VX", "PO", 0.4e-15), ("XT", "xautozero_AZM", 0.2e-15)]


def fingers(element):
    count = [value for value in element.values if value.startswith("nf=")]
    if not count:
        return [element]
    number = int(count[0].split("=")[1])
    values = []
    for value in element.values:
        key = value.split("=")[0]
        if key in ("w", "ad", "as", "pd", "ps"):
            values.append(f"{key}={element.size(key) / number:g}")
        elif key != "nf":
            values.append(value)
    return [azloop.Device(element.name, element.nodes, element.model, values)] * number


def main():
    top, devices = azloop.flatten(azloop.subcircuits((ROOT / "cells" / "comparator_core.spice").read_text()), "comparator_core")
    upper = {port: port.upper() for port in top.ports}
    lines = ["* comparator_core flattened as an extraction writes it, for tests",
             f".subckt comparator_core {' '.join(upper[port] for port in top.ports)}"]
    split = [finger for element in devices for finger in fingers(element)]
    for index, element in enumerate(split):
        # one inner net keeps an upper-case label, as a drawn label would
        nodes = [upper.get(node, node.replace("xautozero_azm", "xautozero_AZM")) for node in element.nodes]
        lines.append(" ".join([f"X{index}", *nodes, element.model, *element.values]))
    lines += [f"Cw{index} {a} {b} {farads:g}" for index, (a, b, farads) in enumerate(WIRES)]
    lines.append(".ends comparator_core")
    (HERE / "comparator_core_flat.spice").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
