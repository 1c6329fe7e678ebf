"""Input-referred noise of the column, summed from the noise bench's .noise runs in $SIGNOFF_DIR.

An estimate: ngspice has no periodic noise analysis, so each state is a .noise run at its operating
point and the latch is taken from its integration phase.

env PYTHONPATH=python python3 -m weir.noise
"""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
PHI2_DELAY = 31.25e-9
GAMMA = 1.0

COUNTED = ("load", "bias", "cdac", "preamp", "switches", "reference", "latch_reset")
APART = ("pixel", "bench")
BLOCKS = {"xload": "load", "xbias": "bias", "xdac": "cdac", "xpix": "pixel"}
COMPARATOR = {
    "xpreamp": "preamp",
    "xautozero": "switches",
    "xsample": "switches",
    "xreference": "reference",
    "xrr": "reference",
    "xcr": "reference",
    "xdr1": "reference",
    "xdr2": "reference",
}
FIGURES = ("c1_f", "c2_f", "c2_dummy_f", "gain_sampled", "f_preamp_hz", "gain_decision",
           "gm_latch_s", "id_latch_a", "t_integrate_s", "swing_v")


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


def block_of(device):
    parts = device.split(".")
    if len(parts) == 1:
        return "bench"
    top = parts[1]
    if top == "xcomp":
        if len(parts) < 3:
            raise ValueError(f"{device}: no instance inside xcomp")
        return COMPARATOR.get(parts[2], "latch_reset")
    if top not in BLOCKS:
        raise ValueError(f"{device}: instance {top} belongs to no block")
    return BLOCKS[top]


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def blocks(vectors):
    """Output noise of each block in V rms; the blocks must add up to the run's own total."""
    devices, total = device_totals(vectors)
    grouped = {}
    for device, value in devices.items():
        grouped.setdefault(block_of(device), []).append(value)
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
    counted["ktc2"] = input_referred(ktc(figures["c2_f"], temp_c), gain_sampled)
    counted["ktc2_dummy"] = input_referred(ktc(figures["c2_dummy_f"], temp_c), gain_sampled)
    counted["ktc1_residue"] = ktc_residue(figures["c1_f"], temp_c, PHI2_DELAY, tau)
    return counted, apart, tau


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise RuntimeError("SIGNOFF_TEMP is not set")
    return finite("SIGNOFF_TEMP", float(value))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    temp_c = temperature()
    figures = read_figures(folder / "noise_op.txt")
    sampled = blocks(read_raw(folder / "noise_sampled.raw"))
    decision = blocks(read_raw(folder / "noise_decision.raw"))
    counted, apart, tau = terms(figures, sampled, decision, temp_c)

    gm_over_id = figures["gm_latch_s"] / positive("id_latch_a", figures["id_latch_a"])
    load = figures["id_latch_a"] * figures["t_integrate_s"] / positive("swing_v", figures["swing_v"])
    print(f"estimate from .noise at {temp_c:g} C, band 227 kHz to 20 GHz")
    print(f"gain_sampled = {figures['gain_sampled']:.3f}")
    print(f"gain_decision = {figures['gain_decision']:.3f}")
    print(f"tau_preamp_ns = {tau * 1e9:.3f}")
    print(f"c1_ff = {figures['c1_f'] * 1e15:.2f}")
    print(f"c2_ff = {figures['c2_f'] * 1e15:.2f}")
    print(f"latch_gm_id = {gm_over_id:.2f}")
    print(f"latch_t_integrate_ps = {figures['t_integrate_s'] * 1e12:.1f}")
    print(f"latch_load_ff = {load * 1e15:.1f}")
    for name, volts in sorted(counted.items()):
        print(f"{name}_uv = {volts * 1e6:.2f}")
    for name, volts in sorted(apart.items()):
        print(f"{name}_uv = {volts * 1e6:.2f} (not counted)")
    print(f"vn_uv = {rss(counted.values()) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
