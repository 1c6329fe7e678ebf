"""Codes of a column run, read from the waveform table that a bench writes with wrdata."""

import math
import sys

import numpy as np

LSB = 0.8 / 1024
BITS = 10
CLOCK = 62.5e-9
SEGMENT = 32


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, nets of the column top by their own names."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path}: no header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    table = {}
    for index, name in enumerate(names):
        key = name.lower()
        for wrapper in ("v(", "i("):
            if key.startswith(wrapper) and key.endswith(")"):
                key = key[2:-1]
        if key.startswith("xcol."):
            key = key[len("xcol."):]
        table[key] = data[:, index]
    if "time" not in table or np.any(np.diff(table["time"]) <= 0):
        raise ValueError(f"{path}: time is missing or not increasing")
    return table


def crossings(time, wave, level, rising):
    """Times at which a wave crosses a level, interpolated, in one direction."""
    above = wave > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in hits:
        span = wave[index + 1] - wave[index]
        share = (level - wave[index]) / span
        times.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(times)


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def conversions(table, vdd, sample="phi2", ready="drdy", column="col", prefix="dout"):
    """One entry per DRDY pulse: time of its sample (PHI2 falling), the column voltage then, and the code."""
    time = table["time"]
    for name in [sample, ready, column] + [f"{prefix}{bit}" for bit in range(BITS)]:
        if name not in table:
            raise KeyError(f"the run wrote no {name}")
    samples = crossings(time, table[sample], vdd / 2, rising=False)
    readies = crossings(time, table[ready], vdd / 2, rising=True)
    results = []
    for ready_time in readies:
        earlier = samples[samples < ready_time]
        if earlier.size == 0:
            raise ValueError(f"DRDY at {ready_time:.3e} s has no sample before it")
        sample_time = earlier[-1]
        read_time = ready_time + 20e-9
        code = 0
        for bit in range(BITS):
            level = value_at(time, table[f"{prefix}{bit}"], read_time)
            if abs(level - vdd / 2) < 0.25 * vdd:
                raise ValueError(f"dout{bit} is at {level:.2f} V, neither low nor high, at {read_time:.3e} s")
            code |= (level > vdd / 2) << bit
        results.append({"sample_s": sample_time, "ready_s": ready_time,
                        "vin": value_at(time, table[column], sample_time), "code": code})
    return results


def inside_segment(first, second):
    """True when two codes share one 32-code segment and neither sits on its first or last code."""
    segment = first // SEGMENT
    if second // SEGMENT != segment:
        return False
    return all(1 <= code % SEGMENT <= SEGMENT - 2 for code in (first, second))


def extremes(time, wave, windows):
    """Lowest and highest value of a wave over a list of (start, end) windows."""
    if not windows:
        raise ValueError("no window")
    low, high = math.inf, -math.inf
    for start, end in windows:
        inside = (time >= start) & (time <= end)
        if not np.any(inside):
            raise ValueError(f"no point of the run between {start:.3e} and {end:.3e} s")
        low = min(low, float(wave[inside].min()))
        high = max(high, float(wave[inside].max()))
    return low, high


def ideal_code(vin, vrefn=0.6, vrefp=1.4):
    """Ideal transfer as a continuous code: the centre of the bin that holds vin."""
    return (vin - vrefn) / ((vrefp - vrefn) / 2 ** BITS) - 0.5


def code_error_max(points, vrefn=0.6, vrefp=1.4):
    if not points:
        raise ValueError("no conversions")
    return max(abs(p["code"] - ideal_code(p["vin"], vrefn, vrefp)) for p in points)


def inl_max(points):
    """Largest distance of a code from the least-squares line of code against input."""
    if len(points) < 3:
        raise ValueError("a line fit needs three conversions or more")
    vin = np.array([p["vin"] for p in points])
    code = np.array([p["code"] for p in points], dtype=float)
    slope, offset = np.polyfit(vin, code, 1)
    if not math.isfinite(slope) or slope <= 0:
        raise ValueError("codes do not rise with the input")
    return float(np.max(np.abs(code - (slope * vin + offset))))


def main(argv):
    if len(argv) != 2:
        print("python3 -m weir.codes TABLE VDD", file=sys.stderr)
        return 2
    points = conversions(read_table(argv[0]), float(argv[1]))
    for point in points:
        print(f"{point['sample_s'] * 1e6:8.3f} us  {point['vin']:.5f} V  code {point['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
