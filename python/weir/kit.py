"""Corners of the locked limits and the model header that goes with each."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "weir.limits.toml"

RESCAP = {"high": "high", "low": "low", None: "typical"}
CAPS = {"high": "high", "low": "low", None: "nom"}
RESS = {"high": "high", "low": "low", None: "nom"}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is unset: point it at the folder that holds sky130A")
    kit = Path(root) / "sky130A"
    if not (kit / "libs.tech" / "ngspice" / "sky130.lib.spice").is_file():
        raise RuntimeError(f"PDK_ROOT={root} holds no sky130A")
    return kit


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    table = {}
    for corner in data["corner"]:
        table[corner["name"]] = corner
    return table


def header(corner):
    """Model includes for one corner, as signoff writes them for its runs."""
    base = pdk_root() / "libs.tech" / "combined"
    process = corner["process"]
    res = corner.get("res")
    cap = corner.get("cap")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{RESS[res]}.spice",
        f".include {base}/continuous/parameters_cap_{CAPS[cap]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {base}/continuous/models_{name}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/{rescap}.spice",
        f".include {base}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"
