"""Figures of the whole-column benches, from the tables their decks write in $SIGNOFF_DIR.

python3 -m weir.post BENCH
python3 -m weir.post op      only the check of the deck's operating point
python3 -m weir.post c2      that check, and the wiring of the core's matched nets in the extraction
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from weir import codes, pairs

# frames that wake the column after reset, converted but never judged
SETTLING = 1

FRAME = 16 * codes.CLOCK
STEP = 0.020
STEP_DELAY = 2e-9
SETTLED_AFTER = 120e-9
QUARTER = codes.LSB / 4

STEADY = 3
RELEASE_MARGIN = 5e-9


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


# ngspice's words when every stepping method failed and it fell back to a transient operating point
FAILED_OPERATING_POINT = ("source stepping failed", "Transient op started")


def operating_point(log=None):
    """Refuses a run whose deck reached its operating point only through ngspice's transient fallback."""
    path = log or folder() / "run.log"
    text = path.read_text(errors="replace")
    for words in FAILED_OPERATING_POINT:
        if words in text:
            raise SystemExit(f"{path}: the operating point failed ('{words}')")
    print("operating point converged")


def column(name):
    return codes.read_table(folder() / f"{name}.txt")


def judged(points, count):
    """The conversions after the settling frames, which are printed as discarded."""
    if len(points) != SETTLING + count:
        raise ValueError(f"expected {SETTLING} settling and {count} judged conversions, found {len(points)}")
    for point in points[:SETTLING]:
        print(f"settling frame, sample at {point['sample_s'] * 1e6:.3f} us: {point['vin']:.5f} V, "
              f"code {point['code']}, discarded")
    return points[SETTLING:]


def vx_range(table, vdd, points):
    """Lowest and highest VX over the SAR cycles of the judged frames, PHI2 falling to PHI2 rising."""
    time = table["time"]
    rising = codes.crossings(time, table["phi2"], vdd / 2, rising=True)
    windows = []
    for point in points:
        ends = rising[rising > point["sample_s"]]
        if ends.size == 0:
            raise ValueError(f"phi2 never rose after the sample at {point['sample_s'] * 1e6:.3f} us")
        windows.append((point["sample_s"], ends[0]))
    return codes.extremes(time, table["xcomp.vx"], windows)


def levels_figures(table, vdd):
    points = judged(codes.conversions(table, vdd), 8)
    for point in points:
        print(f"level {point['vin']:.5f} V, sample at {point['sample_s'] * 1e6:.3f} us: code {point['code']}")
    vx_min, vx_max = vx_range(table, vdd, points)
    return {"code_error_max_lsb": codes.code_error_max(points), "inl_max_lsb": codes.inl_max(points),
            "vx_min_v": vx_min, "vx_max_v": vx_max}


def levels():
    figures = levels_figures(column("levels"), supply())
    print(f"code_error_max_lsb = {figures['code_error_max_lsb']:.3f}")
    print(f"inl_max_lsb = {figures['inl_max_lsb']:.3f}")
    print(f"vx_min_v = {figures['vx_min_v']:.3f}")
    print(f"vx_max_v = {figures['vx_max_v']:.3f}")


def step_edge(table, vdd, sample):
    """Time and sign of the fd step and time of phi1 falling, each the only one in the 40 ns before a sample."""
    time, fd = table["time"], table["fd_s"]
    start = sample - 40e-9
    window = (time > start) & (time < sample)
    before, after = codes.value_at(time, fd, start), codes.value_at(time, fd, sample)
    sign = 1.0 if after > before else -1.0
    edges = codes.crossings(time[window], fd[window], 0.5 * (before + after), rising=sign > 0)
    falls = codes.crossings(time[window], table["phi1"][window], vdd / 2, rising=False)
    if len(edges) != 1 or len(falls) != 1:
        raise ValueError(f"sample at {sample * 1e6:.3f} us: no single fd step and phi1 falling edge before it")
    return edges[0], falls[0], sign


def step_figures(table, vdd):
    time, col = table["time"], table["col"]
    points = judged(codes.conversions(table, vdd), 8)
    plain, stepped = points[0::2], points[1::2]

    # pedestal spacing
    for first, second in zip(plain, plain[1:]):
        gap = second["vin"] - first["vin"]
        if abs(gap - QUARTER) > 0.1 * QUARTER:
            raise ValueError(f"pedestals {first['vin']:.6f} and {second['vin']:.6f} V are {gap * 1e3:.4f} mV apart, "
                             f"not {QUARTER * 1e3:.4f} mV within 10%")

    # each stepped frame minus its plain frame one frame earlier, so that the column's kicks from phi1 falling and
    # the tg opening, which both frames share, leave the step response alone
    pairs = []
    for low, high in zip(plain, stepped):
        if not codes.inside_segment(low["code"], high["code"]):
            raise ValueError(f"codes {low['code']} and {high['code']} do not lie inside one 32-code segment")
        sample = high["sample_s"]
        period = sample - low["sample_s"]
        if abs(period - FRAME) > 1e-9:
            raise ValueError(f"the stepped frame at {sample * 1e6:.3f} us does not follow its plain frame")
        edge, fall, sign = step_edge(table, vdd, sample)
        delay = edge - fall
        if delay < STEP_DELAY:
            raise ValueError(f"the step came {delay * 1e9:.2f} ns after phi1 fell, earlier than 2 ns")
        present = high["vin"] - low["vin"]
        late = edge + SETTLED_AFTER
        settled = codes.value_at(time, col, late) - codes.value_at(time, col, late - period)
        if abs(settled - sign * STEP) > 0.05 * STEP:
            raise ValueError(f"settled column step is {settled * 1e3:.2f} mV, not {sign * STEP * 1e3:.0f} mV "
                             f"within 5%")

        # column time constant from the fd edge to 1 - 1/e of the step present at the sample
        after = (time > edge) & (time <= sample)
        response = col[after] - np.interp(time[after] - period, time, col)
        rise = codes.crossings(time[after], sign * response, (1 - math.exp(-1)) * sign * present, rising=True)
        if len(rise) == 0:
            raise ValueError(f"sample at {sample * 1e6:.3f} us: the column never reached 63% of its step")

        # the first bench took the step from the column 0.5 ns before the fd edge, still raised by phi1 falling
        kick = codes.value_at(time, col, edge - 0.5e-9) - low["vin"]
        tail = codes.value_at(time, col, late) - high["vin"]
        plain_fall = fall - period
        moves = {}
        for name, key in (("col", "col"), ("xt", "xt"), ("bridge", "xdac.bridge")):
            wave = table[key]
            moves[name] = codes.value_at(time, wave, plain_fall + 2e-9) - codes.value_at(time, wave, plain_fall - 1e-9)
        pairs.append({"plain": low, "stepped": high, "delay": delay, "present": present, "settled": settled,
                      "tau": rise[0] - edge, "kick": kick, "tail": tail, "moves": moves})

    difference = np.mean([pair["stepped"]["code"] - pair["plain"]["code"] for pair in pairs])
    present = np.mean([pair["present"] for pair in pairs])
    settled = np.mean([pair["settled"] for pair in pairs])

    vx_min, vx_max = vx_range(table, vdd, points)

    # the row takes the share of the settled step, so a column short of its step at the sample counts as lost
    return {"pairs": pairs, "capture_pct": difference * codes.LSB / settled * 100,
            "step_present_mv": present * 1e3, "step_settled_mv": settled * 1e3,
            "tau_col_ns": max(pair["tau"] for pair in pairs) * 1e9, "vx_min_v": vx_min, "vx_max_v": vx_max,
            "kick_mv": np.mean([pair["kick"] for pair in pairs]) * 1e3,
            "tail_mv": np.mean([pair["tail"] for pair in pairs]) * 1e3,
            "moves_mv": {name: np.mean([pair["moves"][name] for pair in pairs]) * 1e3 for name in pairs[0]["moves"]}}


def step():
    figures = step_figures(column("step"), supply())
    for pair in figures["pairs"]:
        print(f"pedestal {pair['plain']['vin']:.6f} V: codes {pair['plain']['code']} and {pair['stepped']['code']}, "
              f"step {pair['present'] * 1e3:.3f} mV at the sample and {pair['settled'] * 1e3:.3f} mV settled, "
              f"{pair['delay'] * 1e9:.2f} ns after phi1")
    print(f"the column stands {figures['kick_mv']:.3f} mV above its pedestal 0.5 ns before the step, from phi1 "
          f"falling, and moves {figures['tail_mv']:.3f} mV from the sample to {SETTLED_AFTER * 1e9:.0f} ns "
          f"after the step")
    moves = figures["moves_mv"]
    print(f"from 1 ns before to 2 ns after phi1 falls in the plain frames, the column moves {moves['col']:.3f} mV, "
          f"XT {moves['xt']:.3f} mV and the bridge node {moves['bridge']:.3f} mV")
    for name in ("capture_pct", "step_present_mv", "step_settled_mv", "tau_col_ns"):
        print(f"{name} = {figures[name]:.2f}")
    print(f"vx_min_v = {figures['vx_min_v']:.3f}")
    print(f"vx_max_v = {figures['vx_max_v']:.3f}")


def wake_figures(table, vdd):
    time = table["time"]
    rises = codes.crossings(time, table["pd"], vdd / 2, rising=True)
    falls = codes.crossings(time, table["pd"], vdd / 2, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ValueError("the run has no single power-down pulse")
    start, release = rises[0], falls[0]

    # pd rises in c13, which runs from 8.5 to 9.5 clocks after the frame's sample
    samples = codes.crossings(time, table["phi2"], vdd / 2, rising=False)
    earlier = samples[samples < start]
    if earlier.size == 0:
        raise ValueError("power-down rose before any frame")
    clocks = (start - earlier[-1]) / codes.CLOCK
    if not 8.5 <= clocks <= 9.5:
        raise ValueError(f"power-down rose {clocks:.2f} clocks after the frame's sample, outside c13")

    edges = np.concatenate([codes.crossings(time, table["clk"], vdd / 2, rising=True),
                            codes.crossings(time, table["clk"], vdd / 2, rising=False)])
    if edges.size == 0 or np.min(np.abs(edges - release)) < RELEASE_MARGIN:
        raise ValueError("power-down was not released between clock edges")

    points = codes.conversions(table, vdd)
    after = [point for point in points if point["sample_s"] > release]
    if len(after) < STEADY + 1:
        raise ValueError(f"only {len(after)} conversions after power-down release")
    readies = codes.crossings(time, table["drdy"], vdd / 2, rising=True)
    overlapped = int(np.count_nonzero((readies > start) & (readies < after[0]["ready_s"])))

    last = [point["code"] for point in after[-STEADY:]]
    if max(last) - min(last) > 0.5:
        raise ValueError(f"the last {STEADY} conversions do not agree within 0.5 LSB: {last}")
    steady = float(np.mean(last))
    first = len(after)
    while first > 0 and abs(after[first - 1]["code"] - steady) <= 1:
        first -= 1

    nodes = {name: [codes.value_at(time, table[key], point["sample_s"]) for point in after]
             for name, key in (("COL", "col"), ("VBN", "vbn"), ("VBNC", "vbnc"), ("VBC", "vbc"), ("VCM", "vcm"),
                               ("PO", "xcomp.po"))}
    return {"release_s": release, "after": after, "nodes": nodes, "steady": steady,
            "wakeup_us": (after[first]["sample_s"] - release) * 1e6, "overlapped_drdy": overlapped}


def wake():
    figures = wake_figures(column("wake"), supply())
    for index, point in enumerate(figures["after"]):
        values = ", ".join(f"{name} {figures['nodes'][name][index]:.4f}" for name in figures["nodes"])
        print(f"sample {(point['sample_s'] - figures['release_s']) * 1e6:.3f} us after release: "
              f"code {point['code']}, {values} V")
    print(f"steady code {figures['steady']:.0f}")
    print(f"wakeup_us = {figures['wakeup_us']:.3f}")
    print(f"overlapped_drdy = {figures['overlapped_drdy']}")
    if figures["overlapped_drdy"]:
        raise ValueError("DRDY was asserted for a frame that power-down overlapped")


def checked(bench):
    def run():
        operating_point()
        bench()
    return run


def c2():
    pairs.report(folder() / "cells.spice")


BENCHES = {"levels": checked(levels), "step": checked(step), "wake": checked(wake), "c2": checked(c2),
           "op": operating_point}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(__doc__, file=sys.stderr)
        return 2
    BENCHES[argv[0]]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
