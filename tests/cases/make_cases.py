"""Writes the waveform tables that tests/test_codes.py and tests/test_post.py read: python3 tests/cases/make_cases.py"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.8
FRAMES = [(0.7003, 128), (1.2, 682), (0.6001, 1)]
NAMES = ["time", "v(col)", "v(xcol.phi2)", "v(drdy)"] + [f"v(dout{bit})" for bit in range(10)]


def frames_table():
    """Three frames of 1 us; phi2 falls at 0.3 us into each, drdy rises at 0.9 us.

    The column sits 50 mV off its sampled level while phi2 rises, so a sample taken on the wrong edge shows.
    """
    time = np.arange(0, 3.0e-6, 10e-9)
    rows = np.zeros((time.size, len(NAMES)))
    rows[:, 0] = time
    previous = 0
    for index, (level, code) in enumerate(FRAMES):
        start = index * 1e-6
        inside = (time >= start) & (time < start + 1e-6)
        local = time[inside] - start
        rows[inside, 1] = np.where(local < 0.6e-6, level, level + 0.05)
        rows[inside, 2] = np.where((local < 0.3e-6) | (local >= 0.6e-6), VDD, 0.0)
        rows[inside, 3] = np.where((local >= 0.9e-6) & (local < 0.95e-6), VDD, 0.0)
        for bit in range(10):
            rows[inside, 4 + bit] = np.where(local >= 0.9e-6, VDD * ((code >> bit) & 1), VDD * ((previous >> bit) & 1))
        previous = code
    return rows


def write(name, rows, names=NAMES):
    with open(HERE / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


CLOCK = 62.5e-9
LSB = 0.8 / 1024
US = 1e-6
NS = 1e-9


class Waves:
    """Piecewise-linear signals on one time grid, each built from its own knots."""

    def __init__(self, start):
        self.knots = {name: [(0.0, value)] for name, value in start.items()}

    def edge(self, name, time, value, width=0.1 * NS):
        last = self.knots[name][-1][1]
        self.knots[name] += [(time, last), (time + width, value)]

    def point(self, name, time, value):
        self.knots[name].append((time, value))

    def code(self, time, code):
        for bit in range(10):
            self.edge(f"dout{bit}", time, VDD * ((code >> bit) & 1))

    def rows(self, names, stop, extra=()):
        grid = np.concatenate([[stop], extra] + [[t for t, _ in knots] for knots in self.knots.values()])
        grid = np.unique(np.round(grid[grid <= stop], 15))
        rows = np.zeros((grid.size, len(names) + 1))
        rows[:, 0] = grid
        for index, name in enumerate(names):
            times, values = zip(*self.knots[name])
            rows[:, index + 1] = np.interp(grid, times, values)
        return rows


def frame(waves, start, code, ready=True):
    """One conversion from its c0 at start: phi1 falls in c4, phi2 half a clock later, drdy and the code in c15."""
    waves.edge("phi1", start + 4 * CLOCK + 0.4 * NS, 0.0)
    waves.edge("phi2", start + 4.5 * CLOCK + 0.4 * NS, 0.0)
    waves.edge("phi1", start + 15 * CLOCK + 0.4 * NS, VDD)
    waves.edge("phi2", start + 15.5 * CLOCK + 0.4 * NS, VDD)
    if ready:
        waves.edge("drdy", start + 15 * CLOCK + 0.3 * NS, VDD)
        waves.edge("drdy", start + 16 * CLOCK + 0.3 * NS, 0.0)
        waves.code(start + 15 * CLOCK + 0.3 * NS, code)


STEP_NAMES = ["col", "fd_s", "phi1", "phi2", "xcomp.vx", "drdy"] + [f"dout{bit}" for bit in range(10)] + \
    ["xt", "xdac.bridge"]
STEP_PEDESTAL = 0.952109375
STEP_CODES = [(450, 476), (450, 476), (451, 476), (451, 477)]
STEP_PEDESTAL_FALLING = 0.973203125
STEP_CODES_FALLING = [(478, 452), (478, 452), (477, 452), (477, 451)]
STEP_SIZE = 0.0199
STEP_DRIFT = 0.0004
STEP_TAUS = [3.5 * NS, 4.0 * NS, 4.5 * NS, 3.0 * NS]


STEP_KICK = 0.0008
TG_KICK = -0.004
KICK_TAU = 5 * NS


def step_table(taus, vx_low_frame, vx_high_frame, sign=1):
    """Settling frame 0, then plain and stepped frames of four pedestals.

    The column takes its step with time constant tau from the fd edge (2.6 ns after phi1 starts to fall),
    then drifts down by STEP_DRIFT over the 100 ns after the sample. In every frame phi1 falling kicks the column
    up by STEP_KICK and the tg opening down by TG_KICK, each decaying in 5 ns. VX dips to 0.3 V in one judged
    frame and peaks at 1.6 V in another, and goes further outside the judged sar cycles. With sign -1 the step
    and the drift go the other way, from higher pedestals.
    """
    pedestal, step_codes = (STEP_PEDESTAL, STEP_CODES) if sign > 0 else (STEP_PEDESTAL_FALLING, STEP_CODES_FALLING)
    waves = Waves({name: 0.0 for name in STEP_NAMES} | {"phi1": VDD, "phi2": VDD, "xcomp.vx": 0.99,
                                                        "fd_s": 1.9, "xt": 1.2, "xdac.bridge": 0.99})
    fine = []
    kicks = []
    steps = []
    for index in range(9):
        start = 0.75 * US + index * US
        pair = max(index - 1, 0) // 2
        stepped = index > 0 and index % 2 == 0
        codes = step_codes[pair]
        frame(waves, start, codes[1] if stepped else codes[0])
        sample = start + 4.5 * CLOCK + 0.45 * NS
        fall = start + 4 * CLOCK + 0.45 * NS
        opening = start + 5 * CLOCK
        kicks += [(fall, STEP_KICK), (opening, TG_KICK)]
        waves.edge("xt", fall, 1.199, width=0.3 * NS)
        waves.edge("xdac.bridge", fall, 0.995, width=0.3 * NS)
        waves.edge("xt", start + 15 * CLOCK, 1.2)
        waves.edge("xdac.bridge", start + 15 * CLOCK, 0.99)
        fine += [np.arange(0, 25, 0.5) * NS + fall, np.arange(0, 25, 0.5) * NS + opening]

        # vx over the sar cycles
        low, high = 0.6, 1.3
        if index == 0:
            low, high = 0.05, 1.9
        if index == vx_low_frame:
            low = 0.3
        if index == vx_high_frame:
            high = 1.6
        waves.point("xcomp.vx", sample + 1 * NS, 0.99)
        waves.point("xcomp.vx", sample + 100 * NS, low)
        waves.point("xcomp.vx", sample + 300 * NS, high)
        waves.point("xcomp.vx", sample + 600 * NS, 0.99)
        waves.point("xcomp.vx", start + 15.5 * CLOCK + 0.45 * NS, 0.99)
        waves.point("xcomp.vx", start + 15.8 * CLOCK, 0.1 if index else 0.99)
        waves.point("xcomp.vx", start + 16 * CLOCK, 1.95 if index else 0.99)
        waves.point("xcomp.vx", start + 16.2 * CLOCK, 0.99)

        if stepped:
            edge = fall + 2.45 * NS
            waves.edge("fd_s", edge, 1.9 + sign * 0.0235, width=0.2 * NS)
            waves.edge("fd_s", edge + 300 * NS, 1.9, width=1 * NS)
            steps.append((edge + 0.1 * NS, sample, taus[pair]))
            fine += [edge + 0.1 * NS + np.arange(0, 30, 0.2) * NS, sample + np.array([100, 300, 301, 321]) * NS]

    def column(time):
        pair = np.clip(np.searchsorted([step[0] + 301 * NS for step in steps], time, side="right"), 0, 3)
        level = pedestal + pair * LSB / 4
        for middle, sample, tau in steps:
            lasting = (time >= middle) & (time < middle + 301 * NS)
            drift = sign * STEP_DRIFT * np.clip((time - sample) / (100 * NS), 0, 1)
            rise = sign * STEP_SIZE * (1 - np.exp(-np.maximum(time - middle, 0) / tau))
            level = level + np.where(lasting, rise - drift, 0.0)
        for when, size in kicks:
            level = level + np.where(time >= when, size * np.exp(-np.maximum(time - when, 0) / KICK_TAU), 0.0)
        return level

    rows = waves.rows(STEP_NAMES[1:], 9.72 * US, extra=np.concatenate(fine))
    return np.insert(rows, 1, column(rows[:, 0]), axis=1)


WAKE_NAMES = ["col", "pd", "clk", "phi2", "drdy"] + [f"dout{bit}" for bit in range(10)] + \
    ["vbn", "vbnc", "vbc", "vcm", "xcomp.po"]
WAKE_RISE = 1.59 * US
WAKE_RELEASE = 2.515 * US
WAKE_STOP = 9.15 * US


def wake_table(codes):
    """Frame 0, cut by pd in its c13, then pd released 15 ns after a rising clock edge and six conversions.

    The controller needs two edges to release pda and eight to wait, so the first frame after release starts
    at 3.1875 us. VBN and VBNC settle in 0.5 us after release, VBC ramps over 2 us.
    """
    waves = Waves({name: 0.0 for name in WAKE_NAMES} | {"phi2": VDD, "col": 0.9629, "vcm": 0.99, "xcomp.po": 1.98})
    for edge in np.arange(0, WAKE_STOP, CLOCK):
        waves.edge("clk", edge, VDD, width=0.2 * NS)
        waves.edge("clk", edge + CLOCK / 2, 0.0, width=0.2 * NS)

    waves.knots["phi1"] = [(0.0, VDD)]
    frame(waves, 0.75 * US, 0, ready=False)
    waves.knots["phi2"] = [(t, v) for t, v in waves.knots["phi2"] if t < WAKE_RISE]
    waves.edge("pd", WAKE_RISE, VDD, width=0.2 * NS)
    waves.edge("phi2", 1.625 * US + CLOCK / 2 + 0.4 * NS, VDD)
    waves.edge("pd", WAKE_RELEASE, 0.0, width=0.2 * NS)

    for name, level, settle in (("vbn", 0.62, 0.5 * US), ("vbnc", 0.9, 0.5 * US), ("vbc", 0.8, 2 * US)):
        waves.point(name, WAKE_RELEASE, 0.0)
        waves.point(name, WAKE_RELEASE + settle, level)
    waves.point("xcomp.po", WAKE_RELEASE, 1.98)
    waves.point("xcomp.po", WAKE_RELEASE + 1 * US, 1.2)
    for index, code in enumerate(codes):
        frame(waves, 3.1875 * US + index * US, code)
    del waves.knots["phi1"]
    return waves.rows(WAKE_NAMES, WAKE_STOP)


def vector(name):
    """The name under which a deck saves a net: nets inside the column carry its instance name."""
    inside = {"phi1", "phi2", "vbn", "vbnc", "vbc", "vcm", "xt"}
    return f"v(xcol.{name})" if name in inside or "." in name else f"v({name})"


def write_short(name, rows, names):
    with open(HERE / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12g}" for value in row) + "\n")


def main():
    rows = frames_table()
    write("three_frames.txt", rows)
    write("missing_drdy.txt", np.delete(rows, 3, axis=1), NAMES[:3] + NAMES[4:])
    garbled = (HERE / "three_frames.txt").read_text().splitlines()
    garbled[100] = garbled[100].replace("e", "x", 1)
    (HERE / "garbled.txt").write_text("\n".join(garbled) + "\n")
    stuck = rows.copy()
    stuck[:, 4 + 5] = VDD / 2
    write("half_level_bit.txt", stuck)

    names = ["time"] + [vector(name) for name in STEP_NAMES]
    write_short("step_pairs.txt", step_table(STEP_TAUS, 3, 6), names)
    write_short("step_pairs_reversed.txt", step_table(STEP_TAUS[::-1], 6, 3), names)
    write_short("step_pairs_falling.txt", step_table(STEP_TAUS, 3, 6, sign=-1), names)
    names = ["time"] + [vector(name) for name in WAKE_NAMES]
    write_short("wake_release.txt", wake_table([464, 467, 465, 464, 464, 464]), names)
    write_short("wake_below.txt", wake_table([461, 463, 465, 464, 464, 464]), names)


if __name__ == "__main__":
    main()
