"""Code-density linearity of the model: a slow ramp at each corner's parameters, its DNL, INL and missing codes."""

import argparse
import datetime
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from weir import codes, model

ROOT = model.ROOT
RUN = ROOT / "build" / "signoff" / "weir"
OUT = ROOT / "build" / "density"
CORNERS = ("tt", "slow", "fast")
TOP = 2 ** codes.BITS - 1
WEIGHTS = [f"weight{bit}" for bit in range(codes.BITS)]
LINE = re.compile(r"^(\w+)\s+=\s+(\S+)$")
COLUMNS = ("code", "hits", "dnl_lsb", "inl_lsb")

# the ramp overshoots both references by about 13 LSB, so that codes 1 and 1022 lie whole inside it
LOW, HIGH = 0.59, 1.41

# 24576 conversions give 23 hits a code, a DNL grain of 0.04 LSB, and keep a corner of the model under two minutes
COUNT = 24576
MINIMUM_HITS = 16


def histogram(record):
    """Hits of each code in a ramp record, which must start in code 0 and end in the top code."""
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the record holds no code")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError("the record holds a value that is no code")
    if values.min() < 0 or values.max() > TOP:
        raise ValueError(f"a code lies outside 0 to {TOP}")
    if values[0] != 0 or values[-1] != TOP:
        raise ValueError(f"the ramp runs from code {values[0]:.0f} to {values[-1]:.0f}, not from 0 to {TOP}")
    return np.bincount(values.astype(int), minlength=TOP + 1)


def linearity(hits):
    """DNL and INL in LSB of codes 1 to 1022, the end codes left out.

    DNL is each code's hits against the mean of the inner codes. INL is the running sum of DNL up to and including
    the code, which is the error of the code's upper edge against the line through the lower edge of code 1 and the
    upper edge of code 1022 (an endpoint line).
    """
    hits = np.asarray(hits, dtype=float)
    if hits.shape != (TOP + 1,):
        raise ValueError(f"{hits.size} hit counts, not {TOP + 1}")
    inner = hits[1:-1]
    mean = inner.mean()
    if mean < MINIMUM_HITS:
        raise ValueError(f"{mean:.1f} hits a code, fewer than {MINIMUM_HITS}: the record is too short")
    dnl = inner / mean - 1
    return dnl, np.cumsum(dnl)


def figures(hits):
    hits = np.asarray(hits)
    dnl, inl = linearity(hits)
    worst = int(np.argmax(np.abs(inl)))
    missing = [int(code) for code in np.nonzero(hits[1:-1] == 0)[0] + 1]
    return {"hits": hits, "dnl": dnl, "inl": inl,
            "dnl_max_lsb": float(dnl.max()), "dnl_min_lsb": float(dnl.min()),
            "inl_max_lsb": float(abs(inl[worst])), "inl_worst_code": worst + 1,
            "missing_codes": len(missing), "missing": missing, "hits_per_code": float(np.mean(hits[1:-1]))}


def read_parameters(path):
    """The model's parameters, name = number a line; ten weights are needed, or the model runs on ideal ones."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: garbled line {line!r}")
        name = match[1]
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: {name} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {name} is not finite")
        if name in found:
            raise ValueError(f"{path}:{number}: {name} given twice")
        found[name] = value
    missing = [name for name in WEIGHTS if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def write_hits(path, found):
    rows = [" ".join(COLUMNS)]
    for index, (dnl, inl) in enumerate(zip(found["dnl"], found["inl"])):
        code = index + 1
        rows.append(f"{code} {found['hits'][code]} {dnl:.5f} {inl:.5f}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_hits(path):
    """A corner's table as written here: code, hits, DNL and INL of codes 1 to 1022."""
    with open(path) as handle:
        names = tuple(handle.readline().split())
        if names != COLUMNS:
            raise ValueError(f"{path}: columns {' '.join(names)}, not {' '.join(COLUMNS)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: unreadable row: {error}") from None
    if data.shape != (TOP - 1, len(COLUMNS)) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not {TOP - 1} rows of {len(COLUMNS)} numbers")
    if np.any(data[:, 0] != np.arange(1, TOP)):
        raise ValueError(f"{path}: codes are not 1 to {TOP - 1} in order")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def measure(parameters, folder, count):
    """One corner: the model on the ramp, its figures, and the corner's hit table."""
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "hits.txt"
    table.unlink(missing_ok=True)
    read_parameters(parameters)
    arguments = [f"+model={parameters}", "+wave=ramp", f"+count={count}", f"+low={LOW}", f"+high={HIGH}"]
    converted = model.run_model(folder, arguments)[1:]
    if len(converted) != count:
        raise ValueError(f"the model printed {len(converted)} judged conversions, not {count}")
    found = figures(histogram([code for _, code in converted]))
    write_hits(table, found)
    return found


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def built():
    if not model.MODEL.exists():
        return "not built"
    stamp = datetime.datetime.fromtimestamp(model.MODEL.stat().st_mtime)
    return f"built {stamp.isoformat(sep=' ', timespec='seconds')}"


def record(path, run, count, when, results):
    lines = [f"model code-density linearity, {when}",
             f"model {shown(model.MODEL)}, {built()}",
             f"run {shown(run)}; ramp {LOW} to {HIGH} V, {count} judged conversions a corner; model noise off",
             "DNL from the hits of codes 1 to 1022 against their mean; INL the running sum of DNL, "
             "against the endpoint line",
             ""]
    heading = ("corner", "dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_worst_code", "missing_codes",
               "hits_per_code", "parameters")
    rows = [heading]
    notes = []
    for corner, parameters, found in results:
        if isinstance(found, Exception):
            rows.append((corner, "failed", "", "", "", "", "", shown(parameters)))
            notes.append(f"{corner} failed: {found}")
            continue
        rows.append((corner, f"{found['dnl_max_lsb']:+.3f}", f"{found['dnl_min_lsb']:+.3f}",
                     f"{found['inl_max_lsb']:.3f}", str(found["inl_worst_code"]), str(found["missing_codes"]),
                     f"{found['hits_per_code']:.1f}", shown(parameters)))
        if found["missing"]:
            notes.append(f"{corner} missing codes: {', '.join(map(str, found['missing']))}")
    widths = [max(len(row[column]) for row in rows) for column in range(len(heading))]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    if notes:
        lines.extend(["", *notes])
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m weir.density")
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    options = parser.parse_args(arguments)
    if options.count <= 0:
        parser.error("--count must be positive")

    when = datetime.datetime.now().isoformat(sep=" ", timespec="seconds")
    options.out.mkdir(parents=True, exist_ok=True)
    files = {corner: (options.run / "spec" / "model" / corner / "model_parameters.txt").resolve()
             for corner in CORNERS}

    def attempt(corner):
        try:
            return measure(files[corner], options.out / corner, options.count)
        except (OSError, ValueError, RuntimeError) as error:
            return error

    print(f"model on a ramp of {options.count} conversions at {', '.join(CORNERS)}, {options.jobs} at a time")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        outcomes = list(pool.map(attempt, CORNERS))
    results = list(zip(CORNERS, files.values(), outcomes))

    for corner, parameters, found in results:
        print(f"corner {corner}, parameters {shown(parameters)}, {options.count} conversions, {when}")
        if isinstance(found, Exception):
            print(f"{corner} failed: {found}", file=sys.stderr)
            continue
        for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb"):
            print(f"{name} = {found[name]:.3f}")
        print(f"missing_codes = {found['missing_codes']}")
        if found["missing"]:
            print(f"missing: {', '.join(map(str, found['missing']))}")

    path = options.out / "record.txt"
    record(path, options.run, options.count, when, results)
    print(f"record in {shown(path)}")
    failed = [corner for corner, _, found in results if isinstance(found, Exception)]
    if failed:
        print(f"density: {', '.join(failed)} failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
