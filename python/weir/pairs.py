"""Wiring capacitance of the matched nets of the extracted comparator core.

python3 -m weir.pairs CELLS.spice
"""

import sys
from pathlib import Path

from weir import azloop

CELL = "comparator_core"
PAIRS = (("x1", "x2"), ("p1", "p2"), ("s", "r"), ("vx", "vr"), ("po", "podummy"))


def capacitors(text, cell=CELL):
    """Every capacitor of the cell's subcircuit as (net, net, farads), nets in lower case."""
    try:
        circuit = azloop.subcircuits(text).get(cell)
    except ValueError as error:
        raise ValueError(f"no complete subcircuit {cell}: {error}") from None
    if circuit is None:
        raise ValueError(f"no complete subcircuit {cell}")
    found = []
    for words in circuit.elements:
        if words[0][0] != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"{words[0]}: a capacitor needs two nets and a value")
        try:
            value = azloop.number(words[3])
        except ValueError:
            raise ValueError(f"{words[0]}: {words[3]} is not a capacitance") from None
        if value < 0:
            raise ValueError(f"{words[0]}: negative capacitance {value}")
        found.append((words[1], words[2], value))
    return found


def wiring(found):
    """Each net's whole wiring capacitance, and the capacitance between each two nets."""
    total = {}
    between = {}
    for first, second, value in found:
        if first == second:
            continue
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
        key = frozenset((first, second))
        between[key] = between.get(key, 0.0) + value
    return total, between


def balance(found, pairs=PAIRS):
    """For each pair: both totals, their difference and the capacitance between them, in fF."""
    total, between = wiring(found)
    rows = []
    for first, second in pairs:
        missing = [net for net in (first, second) if net not in total]
        if missing:
            raise ValueError(f"the extraction has no wiring on {', '.join(missing)}")
        rows.append({"pair": f"{first}/{second}", "first_ff": total[first] * 1e15,
                     "second_ff": total[second] * 1e15,
                     "difference_ff": (total[first] - total[second]) * 1e15,
                     "between_ff": between.get(frozenset((first, second)), 0.0) * 1e15})
    return rows


def report(path):
    rows = balance(capacitors(Path(path).read_text()))
    for row in rows:
        print(f"wiring {row['pair']}: {row['first_ff']:.2f} and {row['second_ff']:.2f} fF, "
              f"difference {row['difference_ff']:+.2f} fF, between them {row['between_ff']:.2f} fF")
    worst = max(rows, key=lambda row: abs(row["difference_ff"]))
    print(f"pair_imbalance_ff = {abs(worst['difference_ff']):.3f}")
    return rows


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    report(argv[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
