"""gm/ID tables of the kit's devices, built from ngspice sweeps at each corner.

python3 -m weir.gmid build            writes build/gmid/DEVICE_CORNER.csv
python3 -m weir.gmid at DEVICE CORNER L GM_ID
"""

import csv
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from weir import kit

OUT = kit.ROOT / "build" / "gmid"

# name: (polarity, drain-source bias, gate sweep top, lengths in um)
DEVICES = {
    "nfet_01v8": (1, 0.9, 1.8, [0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
    "nfet_01v8_lvt": (1, 0.9, 1.8, [0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
    "pfet_01v8": (-1, 0.9, 1.8, [0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
    "pfet_01v8_lvt": (-1, 0.9, 1.8, [0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
    "nfet_g5v0d10v5": (1, 1.5, 3.3, [0.5, 0.75, 1.0, 1.5, 2.0, 4.0]),
}
WIDTH = 5.0
FIELDS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "gmb_gm"]


def deck(device, corner):
    polarity, vds, top, lengths = DEVICES[device]
    lines = [f"gm/id sweep of {device} at {corner['name']}", kit.header(corner)]
    lines.append(f"vd d 0 {polarity * vds}")
    lines.append("vg g 0 0")
    saves = []
    for index, length in enumerate(lengths):
        ad = WIDTH * 0.29
        lines.append(
            f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 "
            f"ad={ad:.3f} as={ad:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}"
        )
        for quantity in ("id", "gm", "gds", "cgg", "gmbs"):
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("save " + " ".join(saves))
    step = 0.01
    lines.append(f"dc vg 0 {polarity * top} {polarity * step}")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("wrdata sweep.txt " + " ".join(saves))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", lengths, polarity


def sweep(device, corner_name):
    corner = kit.corners()[corner_name]
    text, lengths, polarity = deck(device, corner)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        data_path = Path(folder, "sweep.txt")
        if run.returncode != 0 or not data_path.exists():
            raise RuntimeError(f"ngspice failed for {device} at {corner_name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        data = np.loadtxt(data_path, skiprows=1)
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        base = 1 + 5 * index
        drain = np.abs(data[:, base])
        gm, gds, cgg, gmb = (np.abs(data[:, base + k]) for k in (1, 2, 3, 4))
        for point in range(len(vgs)):
            if drain[point] < 1e-12 or gds[point] <= 0 or cgg[point] <= 0:
                continue
            rows.append([
                length, round(vgs[point], 4), drain[point] / WIDTH, gm[point] / drain[point],
                gm[point] / gds[point], gm[point] / (2 * math.pi * cgg[point]), gmb[point] / gm[point],
            ])
    if not rows:
        raise RuntimeError(f"no points for {device} at {corner_name}")
    return rows


def build():
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in kit.corners()]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: (job, sweep(*job)), jobs))
    for (device, corner), rows in results:
        with open(OUT / f"{device}_{corner}.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(FIELDS)
            writer.writerows(rows)
    print(f"gm/id tables: {len(results)} written to {OUT}")


def load(device, corner):
    path = OUT / f"{device}_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run make gmid")
    with open(path) as handle:
        reader = csv.DictReader(handle)
        return [{key: float(value) for key, value in row.items()} for row in reader]


def at(device, corner, length, gm_id):
    """Table values at one L and gm/ID, on the branch from peak gm/ID up into strong inversion."""
    rows = [row for row in load(device, corner) if abs(row["l_um"] - length) < 1e-9]
    if not rows:
        raise ValueError(f"{device} has no table at L = {length} um")
    peak = max(rows, key=lambda row: row["gm_id"])
    rows = [row for row in rows if row["vgs"] >= peak["vgs"]]
    rows.sort(key=lambda row: row["gm_id"])
    ratios = [row["gm_id"] for row in rows]
    if not ratios[0] <= gm_id <= ratios[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {ratios[0]:.1f} to {ratios[-1]:.1f} for {device} at L = {length}")
    result = {}
    for key in FIELDS:
        values = [row[key] for row in rows]
        result[key] = float(np.interp(gm_id, ratios, values))
    return result


def main(argv):
    if argv[:1] == ["build"]:
        build()
        return 0
    if argv[:1] == ["at"] and len(argv) == 5:
        device, corner, length, gm_id = argv[1], argv[2], float(argv[3]), float(argv[4])
        values = at(device, corner, length, gm_id)
        print(" ".join(f"{key}={values[key]:.4g}" for key in FIELDS))
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
