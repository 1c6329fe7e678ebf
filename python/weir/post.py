"""Figures of the whole-column benches, from the tables their decks write in $SIGNOFF_DIR.

python3 -m weir.post BENCH
"""

import os
import sys
from pathlib import Path

from weir import codes


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(path)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise RuntimeError("SIGNOFF_VDD is not set")
    return float(value)


def column(name):
    return codes.read_table(folder() / f"{name}.txt")


def levels():
    points = codes.conversions(column("levels"), supply())
    if len(points) != 8:
        raise ValueError(f"expected 8 conversions, found {len(points)}")
    for point in points:
        print(f"level {point['vin']:.5f} V: code {point['code']}")
    print(f"code_error_max_lsb = {codes.code_error_max(points):.3f}")
    print(f"inl_max_lsb = {codes.inl_max(points):.3f}")


def step():
    table = column("step")
    vdd = supply()
    time = table["time"]
    points = codes.conversions(table, vdd)
    if len(points) != 8:
        raise ValueError(f"expected 8 conversions, found {len(points)}")
    differences, steps, taus = [], [], []
    for pair in range(4):
        plain, stepped = points[2 * pair], points[2 * pair + 1]
        sample = stepped["sample_s"]
        window = (time > sample - 40e-9) & (time < sample)
        fd = table["fd_s"]
        middle = 0.5 * (codes.value_at(time, fd, sample - 40e-9) + codes.value_at(time, fd, sample))
        edges = codes.crossings(time[window], fd[window], middle, rising=True)
        falls = codes.crossings(time[window], table["phi1"][window], vdd / 2, rising=False)
        if len(edges) != 1 or len(falls) != 1:
            raise ValueError(f"frame {2 * pair + 1}: no single step and phi1 edge before its sample")
        delay = edges[0] - falls[0]
        if delay < 2e-9:
            raise ValueError(f"the step came {delay * 1e9:.2f} ns after phi1 fell, earlier than 2 ns")
        before = codes.value_at(time, table["col"], edges[0] - 0.5e-9)
        settled = codes.value_at(time, table["col"], edges[0] + 120e-9)
        size = settled - before
        if abs(size - 0.020) > 0.001:
            raise ValueError(f"settled column step is {size * 1e3:.2f} mV, not 20 mV within 5%")
        target = before + 0.632 * size
        after = time > edges[0]
        rise = codes.crossings(time[after], table["col"][after], target, rising=True)
        taus.append(rise[0] - edges[0])
        steps.append(size)
        differences.append(stepped["code"] - plain["code"])
        print(f"pedestal {plain['vin']:.5f} V: codes {plain['code']} and {stepped['code']}, "
              f"step {size * 1e3:.3f} mV, {delay * 1e9:.2f} ns after phi1")
    capture = sum(differences) / 4 * codes.LSB / (sum(steps) / 4) * 100
    print(f"capture_pct = {capture:.2f}")
    print(f"tau_col_ns = {max(taus) * 1e9:.2f}")
    print(f"vx_min_v = {float(table['xcomp.vx'].min()):.3f}")


def wake():
    table = column("wake")
    vdd = supply()
    time = table["time"]
    rises = codes.crossings(time, table["pd"], vdd / 2, rising=True)
    falls = codes.crossings(time, table["pd"], vdd / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ValueError("the run has no single power-down pulse")
    release = falls[0]
    points = codes.conversions(table, vdd)
    after = [p for p in points if p["sample_s"] > release]
    if len(after) < 3:
        raise ValueError(f"only {len(after)} conversions after power-down release")
    readies = codes.crossings(time, table["drdy"], vdd / 2, rising=True)
    overlapped = [t for t in readies if rises[0] < t < after[0]["sample_s"]]
    steady = after[-1]["code"]
    first = len(after) - 1
    while first > 0 and abs(after[first - 1]["code"] - steady) <= 1:
        first -= 1
    for point in after:
        print(f"sample {point['sample_s'] * 1e6:.3f} us: code {point['code']}")
    print(f"overlapped_drdy = {len(overlapped)}")
    print(f"wakeup_us = {(after[first]['sample_s'] - release) * 1e6:.3f}")


BENCHES = {"levels": levels, "step": step, "wake": wake}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    BENCHES[argv[0]]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
