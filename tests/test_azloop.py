import math
import re
import subprocess
from pathlib import Path

import pytest

from weir import azloop

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (Path(__file__).resolve().parents[1] / "cells" / "comparator_core.spice").read_text()
FLAT = (CASES / "comparator_core_flat.spice").read_text()


def two_pole(frequency, gain=30.0, first=1e6, second=2e8, feedthrough=0.0):
    """Admittances of a loop broken at a node: y11 and y22 on either side, y12 forward, y21 back."""
    s = 2j * math.pi * frequency
    conductance = 1e-4
    y11 = conductance * (1 + 0.8 * s / (2 * math.pi * first))
    y22 = conductance * 0.2 * s / (2 * math.pi * first)
    y12 = gain * conductance / (1 + s / (2 * math.pi * second)) - s * feedthrough
    y21 = -s * feedthrough
    return y11, y12, y21, y22


def probe_tables(frequencies, **options):
    """What the probe reads, solved from the admittances, with i(vinj) flowing from the gate into the node."""
    voltage = {"frequency": list(frequencies), "v(xt)": [], "v(xg)": [], "i(vinj)": []}
    current = {"frequency": list(frequencies), "v(xt)": [], "v(xg)": [], "i(vinj)": []}
    for frequency in frequencies:
        y11, y12, y21, y22 = two_pole(frequency, **options)
        total = y11 + y12 + y21 + y22
        node = -(y12 + y22) / total
        gate = node + 1
        voltage["v(xt)"].append(node)
        voltage["v(xg)"].append(gate)
        voltage["i(vinj)"].append(y11 * node + y12 * gate)
        both = 1 / total
        current["v(xt)"].append(both)
        current["v(xg)"].append(both)
        current["i(vinj)"].append((y11 + y12) * both)
    return voltage, current


def sweep(points=400):
    return [10 ** (5 + 6 * index / (points - 1)) for index in range(points)]


def exact_margin(gain=30.0, first=1e6, second=2e8):
    """Unity and margin of gain / ((1 + s/p1)(1 + s/p2)), by bisection on the magnitude."""
    def value(frequency):
        return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))

    low, high = 1e5, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(value(middle)) > 1 else (low, middle)
    phase = -math.atan(low / first) - math.atan(low / second)
    return low, 180 + math.degrees(phase)


def test_unilateral_loop_gain_is_y12_over_the_node_admittance():
    voltage, current = probe_tables(sweep(50))
    for frequency, gain in zip(voltage["frequency"], azloop.loop_gain(voltage, current)):
        y11, y12, _, y22 = two_pole(frequency)
        assert gain == pytest.approx(y12 / (y11 + y22), rel=1e-9)


def test_bilateral_loop_gain_is_tians():
    voltage, current = probe_tables(sweep(50), feedthrough=2e-14)
    for frequency, gain in zip(voltage["frequency"], azloop.loop_gain(voltage, current)):
        y11, y12, y21, y22 = two_pole(frequency, feedthrough=2e-14)
        assert gain == pytest.approx((y12 - y21) / (y11 + 2 * y21 + y22), rel=1e-9)


def test_two_pole_margin():
    # dc gain 30, poles at 1 and 200 MHz
    voltage, current = probe_tables(sweep())
    unity, margin, low = azloop.phase_margin(voltage["frequency"], azloop.loop_gain(voltage, current))
    exact_unity, exact = exact_margin(gain=30.0)
    assert low == pytest.approx(abs(30 / ((1 + 0.1j) * (1 + 0.0005j))), rel=1e-9)
    assert unity == pytest.approx(exact_unity, rel=5e-3)
    assert margin == pytest.approx(exact, abs=0.05)
    assert 80 < margin < 86


def test_closer_second_pole_lowers_the_margin():
    voltage, current = probe_tables(sweep(), second=3e7)
    _, margin, _ = azloop.phase_margin(voltage["frequency"], azloop.loop_gain(voltage, current))
    assert margin == pytest.approx(exact_margin(gain=30.0, second=3e7)[1], abs=0.05)
    assert margin < 56


def test_swapped_probe_terminals_fail():
    voltage, current = probe_tables(sweep(50))
    voltage["v(xt)"], voltage["v(xg)"] = voltage["v(xg)"], voltage["v(xt)"]
    with pytest.raises(ValueError, match="1 V"):
        azloop.loop_gain(voltage, current)


def test_current_taken_the_wrong_way_moves_the_margin():
    voltage, current = probe_tables(sweep())
    flipped = dict(current, **{"i(vinj)": [-value for value in current["i(vinj)"]]})
    try:
        _, margin, _ = azloop.phase_margin(voltage["frequency"], azloop.loop_gain(voltage, flipped))
    except ValueError:
        return
    assert abs(margin - exact_margin(gain=30.0)[1]) > 5


def test_missing_vector_fails():
    voltage, current = probe_tables(sweep(10))
    del current["i(vinj)"]
    with pytest.raises(ValueError, match="lack"):
        azloop.loop_gain(voltage, current)


def test_positive_feedback_fails():
    frequency = sweep(50)
    with pytest.raises(ValueError, match="not negative"):
        azloop.phase_margin(frequency, [-10 / (1 + 1j * f / 1e6) for f in frequency])


def test_loop_that_never_reaches_unity_fails():
    frequency = sweep(50)
    with pytest.raises(ValueError, match="never falls"):
        azloop.phase_margin(frequency, [1e6 / (1 + 1j * f / 1e9) for f in frequency])
    with pytest.raises(ValueError, match="not above 1"):
        azloop.phase_margin(frequency, [0.5 / (1 + 1j * f / 1e6) for f in frequency])


def test_phase_followed_past_180():
    # three poles: the phase passes -180 deg before unity, which a wrapped phase would read as a margin
    frequency = sweep()
    gains = [100 / (1 + 1j * f / 1e6) ** 3 for f in frequency]
    _, margin, _ = azloop.phase_margin(frequency, gains)
    unity = math.sqrt(100 ** (2 / 3) - 1) * 1e6
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(unity / 1e6)), abs=0.05)
    assert margin < 0


def write_table(path, table):
    names = [name for name in table if name != "frequency"]
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for index, frequency in enumerate(table["frequency"]):
        values = [frequency] + [part for name in names for part in (table[name][index].real, table[name][index].imag)]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_table_round_trip(tmp_path):
    voltage, _ = probe_tables(sweep(20))
    write_table(tmp_path / "v.txt", voltage)
    table = azloop.read_table(tmp_path / "v.txt")
    assert table["frequency"] == pytest.approx(voltage["frequency"], rel=1e-8)
    assert [abs(a - b) < 1e-8 * abs(b) for a, b in zip(table["i(vinj)"], voltage["i(vinj)"])] == [True] * 20


@pytest.mark.parametrize("damage", ["empty", "garbled", "short_row", "unpaired", "missing"])
def test_bad_tables_fail(tmp_path, damage):
    voltage, _ = probe_tables(sweep(20))
    path = tmp_path / "v.txt"
    write_table(path, voltage)
    lines = path.read_text().splitlines()
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines))
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines))
    elif damage == "unpaired":
        lines[0] = lines[0].replace("v(xg) v(xg)", "v(xg) v(xq)")
        path.write_text("\n".join(lines))
    else:
        path.unlink()
    with pytest.raises((ValueError, OSError)):
        azloop.read_table(path)


def test_toy_loop_in_ngspice(tmp_path):
    # two transconductance stages: gm1 r1 gm2 / (g + s(c + cg)) with the gate's cg behind the probe
    deck = """toy loop with the bench's probe
g1 0 p xg 0 1m
r1 p 0 10k
c1 p 0 0.1p
g2 xt 0 p 0 0.1m
r2 xt 0 40k
c2 xt 0 3p
cg xg 0 1p
vinj xg xt dc 0 ac 1
iinj 0 xg dc 0 ac 0
.control
set wr_vecnames
set wr_singlescale
ac dec 40 1k 10g
wrdata az_voltage.txt v(xt) v(xg) i(vinj)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 10g
wrdata az_current.txt v(xt) v(xg) i(vinj)
.endc
.end
"""
    (tmp_path / "toy.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "toy.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    voltage = azloop.read_table(tmp_path / "az_voltage.txt")
    current = azloop.read_table(tmp_path / "az_current.txt")
    unity, margin, low = azloop.phase_margin(voltage["frequency"], azloop.loop_gain(voltage, current))
    # dc gain 1m x 10k x 0.1m x 40k = 40, poles of 40k with 4p and of 10k with 0.1p
    first, second = 1 / (2 * math.pi * 40e3 * 4e-12), 1 / (2 * math.pi * 10e3 * 0.1e-12)
    exact_unity, exact = exact_margin(gain=40.0, first=first, second=second)
    assert low == pytest.approx(40.0, rel=1e-3)
    assert unity == pytest.approx(exact_unity, rel=5e-3)
    assert margin == pytest.approx(exact, abs=0.1)


def device_lines(text, name):
    body = text.split(f".subckt {name}")[1]
    return [line.split() for line in body.splitlines()[1:] if line and not line.startswith(".ends")]


def test_schematic_input_device_moves_to_the_gate_port():
    broken, gates = azloop.break_gate(SCHEMATIC, SCHEMATIC)
    assert [element.name for element in gates] == ["xxpreamp_xm1"]
    header = broken.splitlines()[0].split()
    assert header[1] == "comparator_core_broken"
    assert header[2:] == ["xt", "cmp", "vcm", "vbc", "phi1", "phi2", "lclk", "vdda", "vss", "xg"]
    lines = {words[0]: words for words in device_lines(broken, "comparator_core_broken")}
    assert lines["xxpreamp_xm1"][1:5] == ["xpreamp_n1", "xg", "vss", "vss"]
    # the switch and the gate capacitor that takes back its charge stay on xt, the cascode on the preamp's own node
    assert lines["xxautozero_xs2"][1:4] == ["xt", "phi1", "xautozero_azm"]
    assert lines["xxautozero_xs4"][1:4] == ["xautozero_phi1b", "xt", "xautozero_phi1b"]
    assert lines["xxpreamp_xm2"][1:4] == ["po", "vbc", "xpreamp_n1"]
    # both copies of comparator_sample, each on its own nets
    assert lines["xxsample_xc2"][1:3] == ["vx", "po"]
    assert lines["xxreference_xc2"][1:3] == ["vr", "podummy"]
    assert sum(words[2] == "xg" for words in lines.values() if words[0].startswith("x")) == 1


def test_flat_core_moves_every_finger():
    broken, gates = azloop.break_gate(FLAT, SCHEMATIC)
    assert len(gates) == 8
    assert sum(element.size("w") for element in gates) == pytest.approx(8.0)
    lines = device_lines(broken, "comparator_core_broken")
    assert sum(words[2] == "xg" for words in lines) == 8
    # only the gate capacitor, its channel on phi1b, keeps a gate on xt
    left = [words for words in lines if words[0][0] == "x" and words[2] == "xt"]
    assert [words[1] == words[3] == "xautozero_phi1b" for words in left] == [True]
    # the wire capacitors on xt stay on the switch side
    assert ["cw0", "xt", "0", "1.3e-15"] in lines


def test_extra_gate_on_xt_fails():
    extra = FLAT.replace(".ends comparator_core", "X99 CMP XT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends comparator_core")
    with pytest.raises(ValueError, match="kinds|width"):
        azloop.break_gate(extra, SCHEMATIC)


def test_extra_finger_on_xt_fails():
    extra = FLAT.replace(".ends comparator_core", "X99 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15\n.ends comparator_core")
    with pytest.raises(ValueError, match="width"):
        azloop.break_gate(extra, SCHEMATIC)


def test_no_gate_on_xt_fails():
    none = "\n".join(line.replace(" XT VSS VSS", " xt_open VSS VSS") for line in FLAT.splitlines())
    with pytest.raises(ValueError, match="no gate"):
        azloop.break_gate(none, SCHEMATIC)


def test_gates_on_resistive_pieces_fail():
    pieces = FLAT.replace("X3 xpreamp_n1 XT ", "X3 xpreamp_n1 XT__2 ")
    with pytest.raises(ValueError, match="pieces"):
        azloop.break_gate(pieces, SCHEMATIC)


@pytest.mark.parametrize("damage", ["no_cell", "no_ends", "leading_continuation", "instance_parameters", "short_instance", "inner_card"])
def test_bad_netlists_fail(damage):
    text = {
        "no_cell": SCHEMATIC.replace(".subckt comparator_core ", ".subckt comparator_other "),
        "no_ends": SCHEMATIC.replace(".ends comparator_core", ""),
        "leading_continuation": "+ w=1\n" + SCHEMATIC,
        "instance_parameters": SCHEMATIC.replace("VSS comparator_preamp", "VSS comparator_preamp gain=2"),
        "short_instance": SCHEMATIC.replace("xpreamp XT PO VBC VDDA VSS comparator_preamp", "xpreamp XT PO VBC VDDA comparator_preamp"),
        "inner_card": SCHEMATIC.replace(".ends comparator_preamp", ".param gain=2\n.ends comparator_preamp"),
    }[damage]
    with pytest.raises(ValueError):
        azloop.break_gate(text, SCHEMATIC)


@pytest.mark.parametrize("word, value", [("0.8", 0.8), ("8u", 8e-6), ("1meg", 1e6), ("1.3e-15", 1.3e-15), ("2M", 2e-3), ("10k", 1e4)])
def test_numbers(word, value):
    assert azloop.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "w", "1..2", "x8"])
def test_bad_numbers_fail(word):
    with pytest.raises(ValueError):
        azloop.number(word)


def test_failures_skip_a_gmin_stepping_that_another_method_followed():
    pattern = re.compile(rf"(?im)^.*({azloop.FAILURES}|{azloop.FAILED}).*$")
    assert not pattern.search("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n")
    assert pattern.search("Warning: source stepping failed\nNote: Transient op started\n")
    assert pattern.search("meas tran crossing when split=0.8 rise=1 failed!\n")
