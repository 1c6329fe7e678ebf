#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "controller.sdc"

# slow with maximum wiring, fast with minimum
RC_RULES = {"slow": "max", "fast": "min"}


class FlowError(Exception):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def make_variables(make, names):
    result = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"make could not read {CONFIG}: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"{name} is empty in {CONFIG}")
    return found


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is not a finite figure: {text}")
    return value


def router_violations(logs, reports):
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"missing {log}")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"no violation count in {log}")
    violations = int(counts[-1])
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"missing {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if listed != violations:
        raise FlowError(f"{log} counts {violations} violations but {report} lists {listed}")
    return violations


def derate_pct(applied):
    # factors as the timer holds them, for each of cell and net delays
    factors = {}
    for line in applied.read_text().splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if any(word.startswith("[") for word in words) or "-clock" in words or "-data" in words:
            raise FlowError(f"derate on some objects or paths only, not read here: {line}")
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in words]
        side = "early" if "-early" in words else "late"
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors[(side, kind)] = number(words[-1], f"derate in {applied}")
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise FlowError(f"no {side} derate on {kind.replace('_', ' ')}s in {applied}")
            factor = factors[(side, kind)]
            margins.append(1.0 - factor if side == "early" else factor - 1.0)
    return 100.0 * min(margins)


def worst_slack(report, side):
    found = re.findall(rf"^worst slack {side} (\S+)", report.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"no single 'worst slack {side}' line in {report}")
    return number(found[0], f"worst {side} slack in {report}")


def figures(path):
    found = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        found[name.strip()] = number(value, f"{name.strip()} in {path}")
    return found


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise FlowError("PDK_ROOT is unset")
    for tool in ("make", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    cores = min(4, len(os.sched_getaffinity(0)))
    make = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}"]

    places = make_variables(make, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "OBJECTS_DIR",
                                   "SLOW_LIB_FILES", "FAST_LIB_FILES", "OPENROAD_EXE", "YOSYS_EXE"])
    for tool in ("OPENROAD_EXE", "YOSYS_EXE"):
        if not os.access(places[tool], os.X_OK):
            raise FlowError(f"{tool} ({places[tool]}) is not executable")
    results, logs, reports = (Path(places[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))
    for folder in (results, logs, reports, Path(places["OBJECTS_DIR"])):
        shutil.rmtree(folder, ignore_errors=True)

    # stock flow
    run(make, work / "flow.log", cwd=work)
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"the flow wrote no {odb}")

    # sign-off timing, one corner loaded at a time
    timing = work / "timing"
    shutil.rmtree(timing, ignore_errors=True)
    timing.mkdir()
    slacks = {}
    derates = []
    size = {}
    for corner, rc in RC_RULES.items():
        liberty = places[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1 or not Path(liberty[0]).is_file():
            raise FlowError(f"{corner} corner needs one Liberty file, config gives {liberty}")
        rules = Path(pdk_root) / "sky130A/libs.tech/openlane" / f"rules.openrcx.sky130A.{rc}.calibre"
        if not rules.is_file():
            raise FlowError(f"missing {rules}")
        env = dict(os.environ, STA_CORNER=corner, STA_OUT=str(timing), STA_LIBERTY=liberty[0],
                   STA_ODB=str(odb), STA_RC_RULES=str(rules), STA_SDC=str(SDC))
        command = [places["OPENROAD_EXE"], "-no_init", "-no_splash", "-threads", str(cores),
                   "-exit", str(FLOW / "sta.tcl")]
        run(command, timing / f"sta_{corner}.log", cwd=timing, env=env)
        report = timing / f"timing_{corner}.rpt"
        applied = timing / f"applied_{corner}.sdc"
        for path in (report, applied, timing / f"size_{corner}.txt"):
            if not path.is_file():
                raise FlowError(f"timing at the {corner} corner wrote no {path}")
        slacks[f"setup_slack_{corner}_ns"] = worst_slack(report, "max")
        slacks[f"hold_slack_{corner}_ns"] = worst_slack(report, "min")
        derates.append(derate_pct(applied))
        size = figures(timing / f"size_{corner}.txt")

    print(f"router_violations = {router_violations(logs, reports)}")
    print(f"derate_pct = {min(derates):g}")
    for corner in RC_RULES:
        print(f"setup_slack_{corner}_ns = {slacks[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[f'hold_slack_{corner}_ns']:.4f}")
    print(f"cells = {size['cells']:g}")
    print(f"core_area_um2 = {size['core_area_um2']:.2f}")
    print(f"die_width_um = {size['die_width_um']:.2f}")
    print(f"die_height_um = {size['die_height_um']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
