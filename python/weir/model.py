"""The real-number model of the column, with its parameters from block benches at the run's corner.

python3 -m weir.model match   parameters, the 8 levels on the model and on the transistors, their largest difference
python3 -m weir.model sndr    parameters under the run's mismatch draw, a sine near Nyquist on the model
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from weir import azloop, codes, noise, post, spectrum

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench"
MODEL = ROOT / "build" / "model" / "model_tb" / "Vmodel_tb"
LSB = codes.LSB
INCLUDE = re.compile(r"(?i)^\s*\.include\s+(\S+)\s*$")

# frame times of the core bench in s: the sample, the first trial edge, the clock, and the quiet points
SAMPLE_TIME = 531.25e-9
FIRST_EDGE = 562.5e-9
CLOCK = 62.5e-9
TRIALS = 10
DRIFT_FROM, DRIFT_TO = 556e-9, 1240e-9
TRIAL_STEP = 1250e-9
SAMPLED_STEP = 1450e-9
SETTLED = 140e-9
COARSE = (-9.0, 2.0)
FINE_STRIDE = 0.25

# sine near nyquist, coherent: 509 cycles in 1024 conversions of 1 us
RECORD = 1024
CYCLES = 509
AMPLITUDE = 0.38


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set: run under signoff")
    return (Path(os.environ[name]) for name in names)


def expand(path, depth=0):
    """A deck's lines with the project's own includes inlined and every other include made absolute."""
    if depth > 10:
        raise ValueError(f"{path}: includes nested deeper than 10")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(os.path.expandvars(match[1].strip("'\"")))
        if "$" in str(target):
            raise ValueError(f"{path}: unset variable in {line.strip()!r}")
        if not target.is_absolute():
            target = (Path(path).parent / target).resolve()
        if target.is_relative_to(ROOT):
            lines.extend(expand(target, depth + 1))
        else:
            lines.append(f'.include "{target}"')
    return lines


def write_deck(template, folder, header, netlist, name, replace=None):
    title, *body = expand(template)
    for word, text in (replace or {}).items():
        if not any(word in line for line in body):
            raise ValueError(f"{template} has no {word}")
        body = [line.replace(word, text) for line in body]
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', *body]
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


def simulate(template, folder, header, netlist, name, outputs=(), replace=None):
    write_deck(template, folder, header, netlist, name, replace)
    azloop.run_ngspice(folder, name, outputs, azloop.FAILURES + "|" + azloop.FAILED)
    return (folder / f"{name}.log").read_text()


def echoed(log, names):
    """Figures a deck echoed as name = number; each must be there once and finite."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"the run printed {name} {len(values)} times, not once")
        try:
            found[name] = noise.finite(name, float(values[0]))
        except ValueError:
            raise ValueError(f"{name} is not a number: {values[0]!r}") from None
    return found


# block benches

def cdac_weights(folder, header, netlist):
    names = [f"weight{bit}" for bit in range(codes.BITS)]
    log = simulate(BENCH / "model_cdac.spice", folder, header, netlist, "model_cdac")
    weights = echoed(log, names)
    for bit in range(codes.BITS):
        ideal = 2 ** bit / 2 ** codes.BITS
        if not 0.5 * ideal < weights[f"weight{bit}"] < 1.5 * ideal:
            raise ValueError(f"weight{bit} is {weights[f'weight{bit}']:.6g}, not near {ideal:.6g}")
    return weights


def column_tau(folder, header, netlist):
    log = simulate(BENCH / "model_column.spice", folder, header, netlist, "model_column")
    return noise.positive("tau_col_s", echoed(log, ["tau_col_s"])["tau_col_s"])


def decisions(table, vdd):
    """cmp read 25 ns after each lclk rising edge of the trials, as 1 or 0."""
    time = table["time"]
    result = []
    for trial in range(TRIALS):
        read = FIRST_EDGE + trial * CLOCK + CLOCK / 2 + 25e-9
        level = codes.value_at(time, table["cmp"], read)
        if abs(level - vdd / 2) < 0.25 * vdd:
            raise ValueError(f"cmp is at {level:.2f} V at {read * 1e9:.1f} ns, neither low nor high")
        result.append(int(level > vdd / 2))
    return result


def flip(bits):
    """Index of the first trial that decided 0, after a run of 1s that it ends for good.

    A staircase that never crosses the trip, or decisions that flip back, fail: the trip is then unknown.
    """
    if 0 not in bits or bits[0] == 0:
        raise ValueError(f"the trip lies outside the staircase (decisions {bits})")
    index = bits.index(0)
    if any(bits[index:]):
        raise ValueError(f"the decisions flip back (decisions {bits})")
    return index


def decision_time(trial):
    return FIRST_EDGE + trial * CLOCK + CLOCK / 2


def fine_staircase(first, stride, coarse_bits, drift):
    """A staircase in LSB of FINE_STRIDE steps about the coarse bracket, riding on the drift the coarse run showed.

    Each step sits FINE_STRIDE above the last relative to the trip, whose drift from one decision to the next is
    added to the stride, so that the fine decisions stay monotonic however fast the trip moves.
    """
    index = flip(coarse_bits)
    middle = first + stride * (index - 0.5)
    middle += drift * (decision_time(0) - decision_time(index - 0.5)) / LSB
    return middle - FINE_STRIDE * (TRIALS - 1) / 2, FINE_STRIDE + drift * CLOCK / LSB


def fine_trip(first, stride, bits, drift):
    """The trip point in V at the sample, from the fine staircase's decisions and the drift after the sample."""
    index = flip(bits)
    trip = (first + stride * index - FINE_STRIDE / 2) * LSB
    return trip - drift * (decision_time(index) - SAMPLE_TIME)


def response(table, start):
    """Divider, gain and the preamp's time constant from a column step at start."""
    time = table["time"]

    def at(name, when):
        return codes.value_at(time, table[name], when)

    before, after = start - 1e-9, start + SETTLED
    step = at("col", after) - at("col", before)
    moved = at("xt", after) - at("xt", before)
    swing = at("xcomp.po", after) - at("xcomp.po", before)
    window = (time > start) & (time < after)
    rise = codes.crossings(time[window], -(table["xcomp.po"][window] - at("xcomp.po", before)),
                           -(1 - math.exp(-1)) * swing, rising=True)
    if len(rise) == 0:
        raise ValueError(f"po never reached 63% of its step at {start * 1e9:.0f} ns")
    return (noise.positive("divider", moved / step), noise.positive("gain", -swing / moved),
            noise.positive("tau", rise[0] - start))


def drift_rate(table, divider):
    """XT's own drift after the sample, with the staircase's share taken out, referred to the input.

    XT falling reads as a rising input, so the trip point moves up at the returned rate in V/s.
    """
    time = table["time"]

    def at(name, when):
        return codes.value_at(time, table[name], when)

    moved = at("xt", DRIFT_TO) - at("xt", DRIFT_FROM) - divider * (at("col", DRIFT_TO) - at("col", DRIFT_FROM))
    return -moved / (DRIFT_TO - DRIFT_FROM) / divider


def core_run(folder, header, netlist, first, stride, name):
    replace = {".csparam first=-9": f".csparam first={first:.9g}", ".csparam stride=2": f".csparam stride={stride:.9g}"}
    simulate(BENCH / "model_core.spice", folder, header, netlist, name, [f"{name}.txt"], replace)
    (folder / "model_core.txt").replace(folder / f"{name}.txt")
    return codes.read_table(folder / f"{name}.txt")


def core(folder, header, netlist, vdd):
    """Trip point and its drift after the sample, gain, divider and the preamp's time constants.

    A coarse staircase of 2 LSB steps at the ten decision times of a frame brackets the trip, and a fine one of
    0.25 LSB steps about that bracket finds it at the decision where it flips.
    """
    coarse = core_run(folder, header, netlist, *COARSE, "model_core_coarse")
    coarse_bits = decisions(coarse, vdd)
    drift = drift_rate(coarse, response(coarse, TRIAL_STEP)[0])
    first, stride = fine_staircase(*COARSE, coarse_bits, drift)

    fine = core_run(folder, header, netlist, first, stride, "model_core_fine")
    fine_bits = decisions(fine, vdd)
    divider, gain, tau_trial = response(fine, TRIAL_STEP)
    _, gain_sampled, tau_sampled = response(fine, SAMPLED_STEP)
    drift = drift_rate(fine, divider)
    print(f"trip decisions, coarse {coarse_bits}, fine {fine_bits}")
    return {"trip_v": fine_trip(first, stride, fine_bits, drift), "drift_v_per_s": drift, "gain": gain,
            "gain_sampled": gain_sampled, "divider": divider, "tau_sampled_s": tau_sampled,
            "tau_trial_s": tau_trial}


def core_noise(folder, header, netlist, temp_c):
    """The noise bench's terms, split into those frozen at the sample and those of each decision."""
    devices = noise.core_devices(azloop.read_netlist(netlist))
    blocks = noise.core_blocks(devices)
    inputs = noise.latch_inputs(devices)
    noise.write_deck(BENCH / "noise.spice", folder, header, netlist, inputs)
    noise.simulate(folder)
    figures = noise.read_figures(folder / "noise_op.txt")
    sampled = noise.blocks(noise.read_raw(folder / "noise_sampled.raw"), blocks)
    decision = noise.blocks(noise.read_raw(folder / "noise_decision.raw"), blocks)
    counted, _, tau = noise.terms(figures, sampled, decision, temp_c)
    c_vx, c_vr = noise.node_capacitances(figures)
    frozen = [volts for name, volts in counted.items() if name.startswith("sampled_")]
    each = [volts for name, volts in counted.items() if name.startswith("decision_") or name == "latch"]
    # the noise bench's time constant is the preamp's while it drives c2, which serves the trials too here
    return {"noise_sampled_v": noise.rss(frozen), "noise_decision_v": noise.rss(each),
            "c_latch_f": 1 / (1 / c_vx + 1 / c_vr), "gain_decision": figures["gain_decision"],
            "c1_f": figures["c1_f"], "tau_sampled_s": tau, "tau_trial_s": tau, "temp_c": temp_c,
            "vn_uv": noise.rss(counted.values()) * 1e6}


# the model

def write_parameters(path, parameters):
    lines = [f"{name} = {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, arguments):
    if not MODEL.exists():
        raise RuntimeError(f"{MODEL} is not built: make model")
    done = subprocess.run([str(MODEL), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"the model stopped with exit {done.returncode}: see model.log")
    return read_conversions(done.stdout)


def read_conversions(text):
    """Conversions the model printed, the settling frame first: (column voltage at the sample, code)."""
    found = []
    for line in text.splitlines():
        if not line.startswith("conversion"):
            continue
        words = line.split()
        if len(words) != 4 or int(words[1]) != len(found):
            raise ValueError(f"garbled conversion line {line!r}")
        code = int(words[3])
        if not 0 <= code < 2 ** codes.BITS:
            raise ValueError(f"code {code} out of range")
        found.append((float(words[2]), code))
    if not found:
        raise ValueError("the model printed no conversion")
    return found


def transistor_levels(folder, header, netlist, vdd):
    simulate(BENCH / "levels.spice", folder, header, netlist, "levels", ["levels.txt"])
    return post.judged(codes.conversions(codes.read_table(folder / "levels.txt"), vdd), 8)


def match_difference(model_codes, transistor_codes):
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    return max(abs(first - second) for first, second in zip(model_codes, transistor_codes))


def match(folder, header, netlist, vdd):
    parameters = cdac_weights(folder, header, netlist)
    parameters["tau_col_s"] = column_tau(folder, header, netlist)
    found = core(folder, header, netlist, vdd)
    parameters.update({name: found[name] for name in ("tau_sampled_s", "tau_trial_s", "trip_v", "drift_v_per_s")})
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name in ("gain", "gain_sampled", "divider"):
        print(f"{name} = {found[name]:.4g}")
    write_parameters(folder / "model_parameters.txt", parameters)

    points = transistor_levels(folder, header, netlist, vdd)
    (folder / "model_levels.txt").write_text("".join(f"{point['vin']:.9f}\n" for point in points))
    # the transistors' transient is noiseless, so the model runs without its noise here
    converted = run_model(folder, ["+model=model_parameters.txt", "+levels=model_levels.txt"])[1:]
    model_codes = [code for _, code in converted]
    transistor_codes = [point["code"] for point in points]
    for point, code in zip(points, model_codes):
        print(f"level {point['vin']:.5f} V: transistors {point['code']}, model {code}")
    print(f"match_max_lsb = {match_difference(model_codes, transistor_codes)}")


def sndr(folder, header, netlist, temp_c):
    parameters = cdac_weights(folder, header, netlist)
    parameters["tau_col_s"] = column_tau(folder, header, netlist)
    found = core_noise(folder, header, netlist, temp_c)
    parameters.update({name: value for name, value in found.items() if name != "vn_uv"})
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"noise_uv = {found['vn_uv']:.2f}")
    write_parameters(folder / "model_parameters.txt", parameters)

    frequency = CYCLES / RECORD * 1e6
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    converted = run_model(folder, ["+model=model_parameters.txt", "+wave=sine", f"+count={RECORD}",
                                   f"+amplitude={AMPLITUDE}", f"+frequency={frequency:.9g}", f"+seed={seed}"])[1:]
    record = [code for _, code in converted]
    (folder / "model_sine.txt").write_text("".join(f"{code}\n" for code in record))
    figures = spectrum.analyse(record, CYCLES)
    print(f"input_hz = {frequency:.6g}")
    print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    print(f"enob_bits = {figures['enob_bits']:.3f}")
    print(f"sndr_db = {figures['sndr_db']:.2f}")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("match", "sndr"):
        print("usage: python3 -m weir.model match|sndr", file=sys.stderr)
        return 1
    try:
        folder, header, netlist = environment()
        if arguments[0] == "match":
            match(folder, header, netlist, post.supply())
        else:
            sndr(folder, header, netlist, noise.temperature())
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
