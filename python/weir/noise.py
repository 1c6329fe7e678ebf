"""Input-referred noise of the column on the schematic or an extracted comparator core.

An estimate: ngspice has no periodic noise analysis, so each state is a .noise run at its operating
point and the latch is taken from its integration phase. The core's devices are found by their
connections, because an extraction renumbers them and drops the hierarchy.

env PYTHONPATH=python python3 -m weir.noise bench/noise.spice
"""

import math
import os
import re
import sys
from pathlib import Path

from weir import azloop

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
PHI2_DELAY = 31.25e-9
GAMMA = 1.0

COUNTED = ("load", "bias", "cdac", "preamp", "switches", "reference", "latch_reset")
BLOCKS = {"xload": "load", "xbias": "bias", "xdac": "cdac", "xpix": "pixel"}
CORE = "comparator_core"
INSTANCE = "xcomp"
CORE_BLOCKS = ("preamp", "switches", "reference", "latch_reset")
NETS = ("xt", "po", "vx", "vr", "podummy", "vbc", "phi1", "phi2", "vdda", "vss")
SUPPLIES = {"vdda", "vss", *azloop.GROUNDS}
FIGURES = ("c1_f", "gain_sampled", "f_preamp_hz", "gain_decision", "gm_latch_s", "id_latch_a",
           "t_integrate_s", "swing_v", "probe_hz", "z_vx_real_ohm", "z_vx_imag_ohm", "z_vr_real_ohm",
           "z_vr_imag_ohm")
OUTPUTS = ("noise_sampled.raw", "noise_decision.raw", "noise_op.txt")


def finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def positive(name, value):
    if not finite(name, value) > 0:
        raise ValueError(f"{name} is {value}, not positive")
    return value


def read_raw(path):
    """Vectors of a one-point ascii raw file, by name without the v( ) wrapper."""
    text = Path(path).read_text()
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2:
            raise ValueError(f"{path}: garbled variable line {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != count + 1:
        raise ValueError(f"{path}: {len(numbers) - 1} values for {count} vectors")
    try:
        data = [float(number) for number in numbers[1:]]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    return {name: finite(f"{path}: {name}", value) for name, value in zip(names, data)}


def device_totals(vectors):
    """Each device's integrated output noise in V rms, its noise sources left out."""
    totals = {name: value for name, value in vectors.items() if name.startswith("onoise_total")}
    if "onoise_total" not in totals:
        raise ValueError("no onoise_total vector")
    devices = {}
    for name, value in totals.items():
        if name == "onoise_total":
            continue
        cuts = [m.start() for m in re.finditer(r"[._]", name) if m.start() > len("onoise_total")]
        if any(name[:cut] in totals for cut in cuts):
            continue
        devices[name[len("onoise_total") + 1:]] = value
    if not devices:
        raise ValueError("no device noise in the table")
    return devices, totals["onoise_total"]


def core_devices(netlist, cell=CORE):
    """Each device of the cell by its instance path (xpreamp.xm1, or x40 when flat).

    Inner nets are named as an extraction names them (xpreamp_n1).
    """
    circuits = azloop.subcircuits(netlist)
    top = circuits.get(cell)
    if top is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if top.defaults:
        raise ValueError(f"{cell} has parameters")
    found = {}

    def expand(circuit, path, nets, depth):
        if depth > 20:
            raise ValueError(f"{cell}: the hierarchy is deeper than 20 levels")
        if circuit.cards:
            raise ValueError(f"{circuit.cards[0]} inside subcircuit {circuit.name} is not handled")
        prefix = "".join(name + "_" for name in path)
        for words in circuit.elements:
            element = azloop.device(words)
            mapped = [nets.get(node) or (node if node in azloop.GROUNDS else prefix + node) for node in element.nodes]
            child = circuits.get(element.model) if element.name[0] == "x" else None
            if child is None:
                name = ".".join([*path, element.name])
                if name in found:
                    raise ValueError(f"{cell} has two devices {name}")
                found[name] = azloop.Device(element.name, mapped, element.model, element.values)
                continue
            if element.values or child.defaults:
                raise ValueError(f"{element.name}: parameters on an instance of {child.name} are not handled")
            if len(mapped) != len(child.ports):
                raise ValueError(f"{element.name} has {len(mapped)} nodes for the {len(child.ports)} ports of {child.name}")
            expand(child, [*path, element.name], dict(zip(child.ports, mapped)), depth + 1)

    expand(top, [], {port: port for port in top.ports}, 0)
    if not found:
        raise ValueError(f"{cell} has no devices")
    return found


def phase_nets(devices):
    """PHI1, PHI2 and every net that an inverter chain drives from them."""
    phases = {"phi1", "phi2"}
    while True:
        rails = {}
        for element in devices.values():
            if not azloop.is_mos(element) or element.nodes[1] not in phases:
                continue
            channel = {element.nodes[0], element.nodes[2]}
            if len(channel & SUPPLIES) == 1:
                for node in channel - SUPPLIES:
                    rails.setdefault(node, set()).update(channel & SUPPLIES)
        # an inverter pulls its output to both rails; a single device that only holds a node is no driver
        driven = {node for node, found in rails.items() if "vdda" in found and len(found) > 1}
        if driven <= phases:
            return phases
        phases |= driven


def core_blocks(devices):
    """The block of each device, from its connections.

    reference: a channel or terminal on the dummy's nets PODUMMY and VR
    switches: a gate or a whole channel on a phase or its inverters, or a terminal on VX
    preamp: a gate on XT or VBC, or a terminal on PO or XT (the clamp on PO among them)
    latch_reset: the rest
    """
    nets = {node for element in devices.values() for node in element.nodes}
    missing = [net for net in NETS if net not in nets]
    if missing:
        raise ValueError(f"the core has no net {', '.join(missing)}")
    phases = phase_nets(devices)
    grouped = {}
    for path, element in devices.items():
        if azloop.is_mos(element):
            channel, gate = {element.nodes[0], element.nodes[2]}, element.nodes[1]
            if channel & {"podummy", "vr"}:
                block = "reference"
            elif gate in phases or channel <= phases:
                block = "switches"
            elif gate in ("xt", "vbc") or "po" in channel:
                block = "preamp"
            else:
                block = "latch_reset"
        else:
            terminals = set(element.nodes)
            if terminals & {"podummy", "vr"}:
                block = "reference"
            elif "vx" in terminals:
                block = "switches"
            elif terminals & {"po", "xt"}:
                block = "preamp"
            else:
                block = "latch_reset"
        grouped[path] = block
    empty = [block for block in CORE_BLOCKS if block not in grouped.values()]
    if empty:
        raise ValueError(f"no device of the core falls in {', '.join(empty)}")
    return grouped


def latch_inputs(devices):
    """The devices with their gate on VX: the latch's input on the signal side, in any number of fingers."""
    found = {path: element for path, element in devices.items() if azloop.is_mos(element) and element.nodes[1] == "vx"}
    if not found:
        raise ValueError("no gate on vx")
    kinds = {element.model.lower() for element in found.values()}
    if len(kinds) != 1:
        raise ValueError(f"the gates on vx are of {len(kinds)} models: {sorted(kinds)}")
    if any("vx" in (element.nodes[0], element.nodes[2]) for element in found.values()):
        raise ValueError("a device with its gate on vx has its channel on vx too")
    return found


def probe(path, element, quantity, instance=INSTANCE):
    """The ngspice name of a MOS quantity; a kit device is a subcircuit around m<model>."""
    if element.name[0] == "m":
        return f"@m.{instance}.{path}[{quantity}]"
    return f"@m.{instance}.{path}.m{element.model}[{quantity}]"


def block_of(device, core):
    """The block of a noise table's device, core being the block of each path inside the comparator."""
    parts = device.split(".")
    if len(parts) == 1:
        return "bench"
    top = parts[1]
    if top == INSTANCE:
        inner = parts[2:]
        for end in range(len(inner), 0, -1):
            path = ".".join(inner[:end])
            if path in core:
                return core[path]
        raise ValueError(f"{device}: no device of the core has that path")
    if top not in BLOCKS:
        raise ValueError(f"{device}: instance {top} belongs to no block")
    return BLOCKS[top]


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def blocks(vectors, core):
    """Output noise of each block in V rms; the blocks must add up to the run's own total."""
    devices, total = device_totals(vectors)
    grouped = {}
    for device, value in devices.items():
        grouped.setdefault(block_of(device, core), []).append(value)
    result = {block: rss(values) for block, values in grouped.items()}
    summed = rss(result.values())
    if abs(summed - total) > 0.01 * total:
        raise ValueError(f"blocks add up to {summed:.4g} V, the run's total is {total:.4g} V")
    return result


def ktc(capacitance, temp_c):
    return math.sqrt(BOLTZMANN * (temp_c + CELSIUS) / positive("capacitance", capacitance))


def ktc_residue(c1, temp_c, delay, tau):
    """kT/C1 left by a preamp that settles for delay with time constant tau.

    The expression kT/C1 exp(-2 dt/tau) is from "A 13b 0.005mm2 40MS/s SAR ADC with kT/C Noise
    Cancellation" (ISSCC 2020, 16.5), on the preamp's incomplete settling.
    """
    return ktc(c1, temp_c) * math.exp(-positive("delay", delay) / positive("tau", tau))


def latch_noise(gm, time, temp_c, gamma=GAMMA):
    """Input-referred rms noise of a StrongARM input pair integrating for time.

    Each device's drain noise 4kT gamma gm is integrated on its load over the integration time
    against the signal charge gm vin time, which gives 4kT gamma / (gm time) for the pair.
    gamma is taken as 1 for the short-channel pair.
    """
    kelvin = temp_c + CELSIUS
    return math.sqrt(4 * BOLTZMANN * kelvin * gamma / (positive("gm", gm) * positive("time", time)))


def capacitance(real, imag, frequency):
    """The capacitance of a node whose impedance at frequency is real + j imag, from the probe's 1 A.

    The node must look like a capacitor there, its conductance under a tenth of its susceptance,
    or the figure is no capacitance.
    """
    admittance = 1 / complex(finite("impedance", real), finite("impedance", imag))
    if abs(admittance.real) > 0.1 * abs(admittance.imag):
        raise ValueError(f"the node's admittance is {admittance:.3g} S, not a capacitor's")
    return positive("capacitance", admittance.imag / (2 * math.pi * positive("frequency", frequency)))


def node_capacitances(figures):
    frequency = figures["probe_hz"]
    return (capacitance(figures["z_vx_real_ohm"], figures["z_vx_imag_ohm"], frequency),
            capacitance(figures["z_vr_real_ohm"], figures["z_vr_imag_ohm"], frequency))


def input_referred(volts, gain):
    return finite("noise", volts) / positive("gain", gain)


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ValueError(f"{path}: garbled line {line!r}")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name.strip()} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return {name: finite(name, value) for name, value in figures.items()}


def terms(figures, sampled, decision, temp_c):
    """Input-referred terms in V rms: the counted ones and those printed apart."""
    gain_sampled = positive("gain_sampled", figures["gain_sampled"])
    gain_decision = positive("gain_decision", figures["gain_decision"])
    tau = 1 / (2 * math.pi * positive("f_preamp_hz", figures["f_preamp_hz"]))
    counted, apart = {}, {}
    for state, table, gain in (("sampled", sampled, gain_sampled), ("decision", decision, gain_decision)):
        for block, volts in table.items():
            target = counted if block in COUNTED else apart
            target[f"{state}_{block}"] = input_referred(volts, gain)
    counted["latch"] = input_referred(latch_noise(figures["gm_latch_s"], figures["t_integrate_s"], temp_c),
                                      gain_decision)
    c_vx, c_vr = node_capacitances(figures)
    # the charge frozen on vx and vr is read at the latch, where the input's gain is the decision state's
    counted["ktc2"] = input_referred(ktc(c_vx, temp_c), gain_decision)
    counted["ktc2_dummy"] = input_referred(ktc(c_vr, temp_c), gain_decision)
    counted["ktc1_residue"] = ktc_residue(figures["c1_f"], temp_c, PHI2_DELAY, tau)
    return counted, apart, tau


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise RuntimeError("SIGNOFF_TEMP is not set")
    return finite("SIGNOFF_TEMP", float(value))


def write_deck(template, folder, header, netlist, inputs):
    """The bench with the kit, the cells and the latch input's probes filled in."""
    title, *body = Path(template).read_text().splitlines()
    gm = [probe(path, element, "gm") for path, element in inputs.items()]
    current = [probe(path, element, "id") for path, element in inputs.items()]
    words = {"LATCH_PROBES": " ".join(gm + current), "LATCH_GM": " + ".join(gm), "LATCH_ID": " + ".join(current)}
    unused = [word for word in words if not any(word in line for line in body)]
    if unused:
        raise ValueError(f"{template} does not use {', '.join(unused)}")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    for line in body:
        include = re.fullmatch(r"(?i)\.include\s+(\S+)", line.strip())
        if include and not Path(include[1]).is_absolute():
            line = f'.include "{Path(template).resolve().parent / include[1]}"'
        for word, text in words.items():
            line = line.replace(word, text)
        lines.append(line)
    (folder / "noise.spice").write_text("\n".join(lines) + "\n")


def simulate(folder):
    # a failed measure voids the estimate, so it counts as a failure here
    azloop.run_ngspice(folder, "noise", OUTPUTS, azloop.FAILURES + "|" + azloop.FAILED)


def report(figures, sampled, decision, temp_c):
    counted, apart, tau = terms(figures, sampled, decision, temp_c)
    gm_over_id = figures["gm_latch_s"] / positive("id_latch_a", figures["id_latch_a"])
    load = figures["id_latch_a"] * figures["t_integrate_s"] / positive("swing_v", figures["swing_v"])
    print(f"estimate from .noise at {temp_c:g} C, band 227 kHz to 20 GHz")
    print(f"gain_sampled = {figures['gain_sampled']:.3f}")
    print(f"gain_decision = {figures['gain_decision']:.3f}")
    print(f"tau_preamp_ns = {tau * 1e9:.3f}")
    print(f"c1_ff = {figures['c1_f'] * 1e15:.2f}")
    c_vx, c_vr = node_capacitances(figures)
    print(f"c_vx_ff = {c_vx * 1e15:.2f}")
    print(f"c_vr_ff = {c_vr * 1e15:.2f}")
    print(f"latch_gm_id = {gm_over_id:.2f}")
    print(f"latch_t_integrate_ps = {figures['t_integrate_s'] * 1e12:.1f}")
    print(f"latch_load_ff = {load * 1e15:.1f}")
    for name, volts in sorted(counted.items()):
        print(f"{name}_uv = {volts * 1e6:.2f}")
    for name, volts in sorted(apart.items()):
        print(f"{name}_uv = {volts * 1e6:.2f} (not counted)")
    print(f"vn_uv = {rss(counted.values()) * 1e6:.2f}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m weir.noise DECK", file=sys.stderr)
        return 1
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"noise: {', '.join(missing)} not set: run under signoff", file=sys.stderr)
        return 1
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    try:
        temp_c = temperature()
        devices = core_devices(azloop.read_netlist(netlist))
        core = core_blocks(devices)
        inputs = latch_inputs(devices)
        write_deck(arguments[0], folder, header, netlist, inputs)
        simulate(folder)
        figures = read_figures(folder / "noise_op.txt")
        sampled = blocks(read_raw(folder / "noise_sampled.raw"), core)
        decision = blocks(read_raw(folder / "noise_decision.raw"), core)
        counts = {block: sum(1 for value in core.values() if value == block) for block in CORE_BLOCKS}
        print("core devices by block: " + ", ".join(f"{block} {count}" for block, count in counts.items()))
        print(f"latch input on vx: {', '.join(inputs)}")
        report(figures, sampled, decision, temp_c)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
