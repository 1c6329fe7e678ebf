"""The datasheet's plots, drawn from the tables of a signoff run and the model's code-density records."""

import argparse
import contextlib
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from weir import codes, density, post

ROOT = density.ROOT
SIZE = (6.4, 4.0)
DPI = 100
LARGEST = 60_000
VREFN, VREFP = 0.6, 1.4
WAKE_LIMIT_US = 2.0
NOISE_CORNER = "fast_temp_105"
SUPPLY = re.compile(r"(?mi)^\.param\s+vdd\s*=\s*(\S+)\s*$")
TERM = re.compile(r"^(\w+)_uv = (\S+)( \(not counted\))?$")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def supply(folder):
    """The supply the run used, from the deck or header it wrote beside its table."""
    values = set()
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.exists():
            values.update(float(value) for value in SUPPLY.findall(path.read_text()))
    if len(values) != 1:
        raise ValueError(f"{folder}: {len(values)} supply values in header.spice and run.sp, not one")
    return values.pop()


def figure(rows=1, heights=None):
    return plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def save(canvas, path):
    canvas.tight_layout()
    buffer = io.BytesIO()
    canvas.savefig(buffer, dpi=DPI, format="png")
    plt.close(canvas)

    # dense antialiased traces pass 60 kB in full colour, so the image is cut to 64 colours
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = path.stat().st_size
    if size > LARGEST:
        path.unlink()
        raise ValueError(f"{path} came to {size / 1000:.0f} kB, more than {LARGEST / 1000:.0f} kB")


# transfer

def levels(folder):
    table = codes.read_table(folder / "levels.txt")

    # judged() reports the settling frame it drops, which only clutters a plot's output
    with contextlib.redirect_stdout(io.StringIO()):
        points = post.judged(codes.conversions(table, supply(folder)), 8)
    return np.array([point["vin"] for point in points]), np.array([point["code"] for point in points], dtype=float)


def transfer(run, bench, corners, path):
    found = {corner: levels(run / "spec" / bench / corner) for corner in corners}
    canvas, axes = figure(2, [3, 2])
    top, bottom = axes[:, 0]
    line = np.array([VREFN, VREFP])
    top.plot(line, codes.ideal_code(line), color="0.6", linewidth=1, label="ideal")
    for corner, (vin, code) in found.items():
        slope, offset = np.polyfit(vin, code, 1)
        top.plot(vin, code, "o", markersize=4, color=COLOURS.get(corner), label=corner)
        bottom.plot(vin, code - (slope * vin + offset), "o-", markersize=4, linewidth=1, color=COLOURS.get(corner))
    top.set_ylabel("code")
    top.set_ylim(-20, 2 ** codes.BITS + 20)
    top.legend(loc="upper left", frameon=False)
    bottom.axhline(0, color="0.6", linewidth=0.8)
    bottom.set_ylabel("error from best fit (LSB)")
    bottom.set_xlabel("column voltage (V)")
    bottom.set_xlim(VREFN - 0.02, VREFP + 0.02)
    save(canvas, path)


# code-density linearity

def linearity(folder, corners, path):
    tables = {corner: density.read_hits(folder / corner / "hits.txt") for corner in corners}
    canvas, axes = figure(2)
    top, bottom = axes[:, 0]
    for corner, table in tables.items():
        top.plot(table["code"], table["inl_lsb"], linewidth=0.8, color=COLOURS.get(corner), label=corner)
        bottom.plot(table["code"], table["dnl_lsb"], ".", markersize=1.5, color=COLOURS.get(corner))
    top.set_ylabel("INL (LSB)")
    top.legend(loc="upper right", frameon=False, ncol=len(tables))
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 2 ** codes.BITS - 1)
    for axis in (top, bottom):
        axis.axhline(0, color="0.6", linewidth=0.8, zorder=0)
    save(canvas, path)


# noise

def noise_terms(path):
    """The counted terms and the total of a noise bench's log, in uV rms; the terms must add to the total."""
    counted, total = {}, None
    for line in path.read_text().splitlines():
        match = TERM.match(line.strip())
        if not match:
            continue
        name, value = match[1], float(match[2])
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{path}: {name}_uv is {match[2]}")
        if name == "vn":
            if total is not None:
                raise ValueError(f"{path}: vn_uv printed twice")
            total = value
        elif not match[3]:
            if name in counted:
                raise ValueError(f"{path}: {name}_uv printed twice")
            counted[name] = value
    if total is None or not counted:
        raise ValueError(f"{path}: no vn_uv or no counted term")
    summed = math.sqrt(sum(value ** 2 for value in counted.values()))
    if abs(summed - total) > 1e-3 * total + 0.05:
        raise ValueError(f"{path}: the counted terms add to {summed:.2f} uV, not the total {total:.2f} uV")
    return counted, total


def noise(run, path):
    counted, total = noise_terms(run / "spec" / "noise" / NOISE_CORNER / "command.log")
    names = sorted(counted, key=counted.get)
    values = [counted[name] for name in names] + [total]
    labels = [name.replace("_", " ") for name in names] + ["total (rss)"]
    canvas, axes = figure()
    axis = axes[0, 0]
    places = np.arange(len(values))
    axis.barh(places, values, height=0.7, color=["tab:blue"] * len(names) + ["tab:red"])
    for place, value in zip(places, values):
        axis.text(value + total * 0.01, place, f"{value:.2f}" if value < 1 else f"{value:.1f}", va="center",
                  fontsize=7)
    axis.set_yticks(places, labels, fontsize=7)
    axis.set_xlabel("input-referred noise (uV rms)")
    axis.set_xlim(0, total * 1.12)
    axis.set_ylim(-0.6, len(values) - 0.4)
    save(canvas, path)


# wake-up

def wakeup(run, path):
    folder = run / "spec" / "wake" / "tt"
    table = codes.read_table(folder / "wake.txt")
    vdd = supply(folder)
    found = post.wake_figures(table, vdd)
    release = found["release_s"]
    asserted = (codes.crossings(table["time"], table["pd"], vdd / 2, rising=True)[0] - release) * 1e6
    time = (table["time"] - release) * 1e6
    samples = np.array([point["sample_s"] for point in found["after"]])
    sampled = (samples - release) * 1e6
    converted = [point["code"] for point in found["after"]]

    canvas, axes = figure(2)
    top, bottom = axes[:, 0]
    steady = found["steady"]
    top.axhspan(steady - 1, steady + 1, color="0.9", label="steady code \u00b11 LSB")
    top.plot(sampled, converted, "o", markersize=4, color="tab:blue", label="code at its sample")
    top.set_ylabel("code")
    top.legend(loc="upper right", frameon=False, fontsize=8)
    bottom.plot(time, table["col"], linewidth=0.8, color="tab:blue")
    bottom.plot(sampled, found["nodes"]["COL"], "o", markersize=3, color="tab:blue")
    bottom.set_ylabel("column voltage (V)")
    bottom.set_xlabel("time from PD release (us)")
    for axis in (top, bottom):
        axis.axvspan(asserted, 0, color="0.93", zorder=0)
        axis.axvline(0, color="0.3", linewidth=1)
        axis.axvline(WAKE_LIMIT_US, color="tab:red", linewidth=1, linestyle="--")
        axis.axvline(found["wakeup_us"], color="tab:green", linewidth=1, linestyle=":")
    top.text(asserted, 1.02, " PD high", transform=top.get_xaxis_transform(), fontsize=8)
    top.text(0, 1.02, " release", transform=top.get_xaxis_transform(), fontsize=8)
    top.text(WAKE_LIMIT_US, 1.02, f" {WAKE_LIMIT_US:g} us limit", transform=top.get_xaxis_transform(), fontsize=8,
             color="tab:red")
    top.text(found["wakeup_us"], 0.04, f" wake-up {found['wakeup_us']:.2f} us", transform=top.get_xaxis_transform(),
             fontsize=8, color="tab:green")
    save(canvas, path)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m weir.plots")
    parser.add_argument("run", nargs="?", type=Path, default=density.RUN)
    parser.add_argument("--density", type=Path, default=density.OUT)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--levels-bench", default="levels")
    parser.add_argument("--corners", nargs="+", default=list(density.CORNERS))
    options = parser.parse_args(arguments)
    options.out.mkdir(parents=True, exist_ok=True)

    plots = {"transfer": lambda path: transfer(options.run, options.levels_bench, options.corners, path),
             "inl": lambda path: linearity(options.density, options.corners, path),
             "noise": lambda path: noise(options.run, path),
             "wakeup": lambda path: wakeup(options.run, path)}
    failed = []
    for name, draw in plots.items():
        path = options.out / f"{name}.png"
        try:
            draw(path)
        except (OSError, ValueError, KeyError) as error:
            plt.close("all")
            kept = f" ({density.shown(path)} from before is left as it was)" if path.exists() else ""
            print(f"{name}: not drawn: {error}{kept}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{density.shown(path)}: {path.stat().st_size / 1000:.0f} kB")
    if failed:
        print(f"plots: {', '.join(failed)} not drawn", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
