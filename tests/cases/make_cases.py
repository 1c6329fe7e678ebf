"""Writes the waveform tables that tests/test_codes.py reads: python3 tests/cases/make_cases.py"""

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


if __name__ == "__main__":
    main()
