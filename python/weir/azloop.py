"""Phase margin of the autozero loop by Tian's method, on the schematic or an extracted comparator core.

The core's netlist is flattened as the extractor does (x1/n becomes x1_n), and the gate of every
transistor on XT is moved to a new port, so that the probe in the bench sits between XT and the gate
and the gate's load stays on the gate side. A MOS capacitor on XT (drain and source on one net) is part
of XT's load and stays there.

env PYTHONPATH=python python3 -m weir.azloop bench/az_loop.spice
"""

import cmath
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "comparator_core.spice"
CELL = "comparator_core"
NODE = "xt"
GATE = "xg"
GROUNDS = {"0", "gnd"}
MOS = re.compile(r"(?i)sky130_fd_pr__[np]fet\w*")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: list
    elements: list = dataclasses.field(default_factory=list)
    cards: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    values: list

    def text(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.values])

    def size(self, key):
        found = [value.split("=", 1)[1] for value in self.values if value.lower().startswith(key + "=")]
        if len(found) != 1:
            raise ValueError(f"{self.name} has no single {key}")
        return number(found[0])


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw.strip())[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current:
                raise ValueError(f"subcircuit {words[1]} is defined inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            defaults = words[2 + len(ports):]
            current = Subcircuit(words[1], ports, defaults)
        elif words[0] == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            found.setdefault(current.name, current)
            current = None
        elif current and words[0].startswith("."):
            current.cards.append(words[0])
        elif current:
            current.elements.append(words)
    if current:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return found


def device(words):
    kind = words[0][0]
    if kind == "x":
        plain = []
        for word in words[1:]:
            if "=" in word or word == "params:":
                break
            plain.append(word)
        if len(plain) < 2:
            raise ValueError(f"{words[0]} names no subcircuit")
        return Device(words[0], plain[:-1], plain[-1], words[1 + len(plain):])
    if kind == "m":
        if len(words) < 6:
            raise ValueError(f"{words[0]} has too few nodes")
        return Device(words[0], words[1:5], words[5], words[6:])
    if kind in "rclvid":
        if len(words) < 3:
            raise ValueError(f"{words[0]} has too few nodes")
        return Device(words[0], words[1:3], "", words[3:])
    raise ValueError(f"{words[0]}: element kind {kind!r} is not handled")


def flatten(circuits, name):
    """Every device of the subcircuit with its inner nets named as the extractor names them."""
    top = circuits.get(name)
    if top is None:
        raise ValueError(f"no subcircuit {name}")
    if top.defaults:
        raise ValueError(f"{name} has parameters")
    devices = []

    def expand(circuit, prefix, nets, depth):
        if depth > 20:
            raise ValueError(f"{name}: the hierarchy is deeper than 20 levels")
        if circuit.cards:
            raise ValueError(f"{circuit.cards[0]} inside subcircuit {circuit.name} is not handled")
        for words in circuit.elements:
            element = device(words)
            mapped = [nets.get(node) or (node if node in GROUNDS else prefix + node) for node in element.nodes]
            child = circuits.get(element.model) if element.name[0] == "x" else None
            if child is None:
                devices.append(dataclasses.replace(element, name=element.name[0] + prefix + element.name if prefix else element.name, nodes=mapped))
                continue
            if element.values or child.defaults:
                raise ValueError(f"{element.name}: parameters on an instance of {child.name} are not handled")
            if len(mapped) != len(child.ports):
                raise ValueError(f"{element.name} has {len(mapped)} nodes for the {len(child.ports)} ports of {child.name}")
            expand(child, prefix + element.name + "_", dict(zip(child.ports, mapped)), depth + 1)

    expand(top, "", {port: port for port in top.ports}, 0)
    return top, devices


def is_mos(element):
    return element.name[0] == "m" or element.name[0] == "x" and bool(MOS.fullmatch(element.model))


def gates_on(devices, node):
    pieces = [element.name for element in devices if is_mos(element) and re.fullmatch(rf"{re.escape(node)}__\w+", element.nodes[1])]
    if pieces:
        raise ValueError(f"gates on pieces of {node} ({', '.join(pieces[:3])}): a resistive extraction needs a probe at each piece")
    return [element for element in devices
            if is_mos(element) and element.nodes[1] == node and element.nodes[0] != element.nodes[2]]


def input_device(gates):
    """Model, length and total width of the gates on the node, which must be one device in any number of fingers."""
    if not gates:
        raise ValueError("no gate on the node")
    kinds = {(element.model.lower(), round(element.size("l"), 9)) for element in gates}
    if len(kinds) != 1:
        raise ValueError(f"the gates on the node are of {len(kinds)} kinds: {sorted(kinds)}")
    (model, length), = kinds
    width = sum(element.size("w") * multiplier(element) for element in gates)
    return model, length, width


def multiplier(element):
    factor = 1.0
    for key in ("m", "mult"):
        if any(value.lower().startswith(key + "=") for value in element.values):
            factor *= element.size(key)
    return factor


def break_gate(netlist, reference, cell=CELL, node=NODE, gate=GATE):
    """The subcircuit CELL_broken: CELL flattened, with the gates on NODE moved to the extra port GATE.

    The gates found must be the reference schematic's input device: same model and length, and the
    same total width within 1%, as LVS compares them.
    """
    top, devices = flatten(subcircuits(netlist), cell)
    if node not in top.ports:
        raise ValueError(f"{node} is not a port of {cell}")
    if any(gate in element.nodes for element in devices) or gate in top.ports:
        raise ValueError(f"{cell} already has a net {gate}")
    gates = gates_on(devices, node)
    if not gates:
        raise ValueError(f"no gate on {node} in {cell}")
    model, length, width = input_device(gates)
    wanted = input_device(gates_on(flatten(subcircuits(reference), cell)[1], node))
    if (model, length) != wanted[:2] or abs(width - wanted[2]) > 0.01 * wanted[2]:
        raise ValueError(f"the gates on {node} are {model} l={length:g} of total width {width:g}, not the schematic's "
                         f"{wanted[0]} l={wanted[1]:g} of {wanted[2]:g}")
    lines = [f".subckt {cell}_broken {' '.join(top.ports)} {gate}"]
    for element in devices:
        if any(element is moved for moved in gates):
            element = dataclasses.replace(element, nodes=[element.nodes[0], gate, *element.nodes[2:]])
        lines.append(element.text())
    lines.append(f".ends {cell}_broken")
    return "\n".join(lines) + "\n", gates


def read_table(path):
    """Frequency and complex vectors of an ngspice wrdata file, written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    if len(names) < 3 or names[0] != "frequency" or len(names) % 2 != 1:
        raise ValueError(f"{path}: the header is not frequency and complex pairs")
    pairs = names[1:]
    if any(pairs[index] != pairs[index + 1] for index in range(0, len(pairs), 2)):
        raise ValueError(f"{path}: a vector is not a real and imaginary pair")
    table = {"frequency": []} | {name: [] for name in pairs[::2]}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}: a row has {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: a value is not finite")
        table["frequency"].append(values[0])
        for index, name in enumerate(pairs[::2]):
            table[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(table["frequency"]) < 2:
        raise ValueError(f"{path} has fewer than two frequencies")
    return table


def loop_gain(voltage, current, node=NODE, gate=GATE, probe="vinj"):
    """The return ratio at each frequency, from the two runs of the probe (Middlebrook's double injection).

    The probe's source runs from the gate (plus) to the node (minus), so i(probe) flows from the gate
    into the node. The voltage run has 1 V in it; the current run has 1 A into the gate and 0 V.
    """
    node, gate, probe = f"v({node})", f"v({gate})", f"i({probe})"
    for table in (voltage, current):
        missing = [name for name in (node, gate, probe) if name not in table]
        if missing:
            raise ValueError(f"the tables lack {', '.join(missing)}")
    if voltage["frequency"] != current["frequency"]:
        raise ValueError("the two runs are at other frequencies")
    gains = []
    for index in range(len(voltage["frequency"])):
        node_v, gate_v = voltage[node][index], voltage[gate][index]
        if abs(gate_v - node_v - 1) > 1e-6:
            raise ValueError("the voltage run does not hold 1 V from the node to the gate")
        if abs(current[gate][index] - current[node][index]) > 1e-6 * max(1.0, abs(current[gate][index])):
            raise ValueError("the current run has a voltage across the probe")
        into_gate = 1 - current[probe][index]
        forward = -node_v / gate_v
        backward = current[probe][index] / into_gate
        gains.append((forward * backward - 1) / (forward + backward + 2))
    return gains


def phase_margin(frequency, gains):
    """Unity-gain frequency and phase margin, the phase followed up from the lowest frequency."""
    if len(frequency) != len(gains) or len(gains) < 2:
        raise ValueError("frequency and loop gain differ in length or have fewer than two points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise ValueError("the frequencies do not rise")
    magnitude = [abs(gain) for gain in gains]
    if magnitude[0] <= 1:
        raise ValueError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    phase = [cmath.phase(gains[0])]
    if abs(phase[0]) > math.pi / 2:
        raise ValueError(f"the loop gain has a phase of {math.degrees(phase[0]):.1f} deg at the lowest frequency, so the feedback is not negative")
    for gain in gains[1:]:
        step = cmath.phase(gain) - phase[-1]
        phase.append(phase[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))
    for index in range(1, len(gains)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            share = math.log(magnitude[index - 1]) / math.log(magnitude[index - 1] / magnitude[index])
            unity = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return unity, 180 + math.degrees(angle), magnitude[0]
    raise ValueError("the loop gain never falls to 1 in the swept band")


def read_netlist(path, depth=0):
    """The netlist's text with its .include lines expanded, as signoff includes a cell given by a netlist key."""
    if depth > 10:
        raise ValueError(f"{path}: includes nested deeper than 10")
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise ValueError(f"{path}: garbled include {line!r}")
            target = Path(words[1].strip("'\""))
            lines.append(read_netlist(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


FAILURES = r"error|timestep too small|simulation\(s\) aborted|could not find a valid modelname|source stepping failed|transient op started"
# any failed step of a deck, but a gmin stepping that failed before another method converged is not one
FAILED = r"(?<!gmin stepping )failed"


def run_ngspice(folder, name, outputs, failures=FAILURES):
    """Runs NAME.spice in folder after removing its old outputs, and fails on any error in NAME.log."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.search(rf"(?im)^.*({failures}).*$", log)
    if done.returncode or failed:
        raise RuntimeError(f"ngspice failed (exit {done.returncode}): {failed[0].strip() if failed else f'see {name}.log'}")


def simulate(template, folder, header, netlist):
    reference = SCHEMATIC.read_text()
    broken, gates = break_gate(read_netlist(netlist), reference)
    (folder / "comparator_core_broken.spice").write_text(broken)
    title, *body = Path(template).read_text().splitlines()
    deck = [title, f'.include "{header}"', f'.include "{netlist}"', ".include comparator_core_broken.spice", *body]
    (folder / "az_loop.spice").write_text("\n".join(deck) + "\n")
    run_ngspice(folder, "az_loop", ("az_voltage.txt", "az_current.txt"))
    return gates, read_table(folder / "az_voltage.txt"), read_table(folder / "az_current.txt")


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m weir.azloop DECK")
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{', '.join(missing)} not set: run under signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    try:
        gates, voltage, current = simulate(Path(arguments[0]).resolve(), folder, header, netlist)
        unity, margin, low = phase_margin(voltage["frequency"], loop_gain(voltage, current))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"az_loop: {error}", file=sys.stderr)
        return 1
    print(f"gate moved off xt: {', '.join(element.name for element in gates)}")
    print(f"t_dc_db = {20 * math.log10(low):.6g}")
    print(f"f_unity_hz = {unity:.6g}")
    print(f"pm_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
