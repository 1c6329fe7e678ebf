import math
from pathlib import Path

import pytest

from weir import azloop, noise

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
SMALL = CASES / "noise_core_small.spice"

# the grouping by instance name that the bench used before the core could be extracted
BY_NAME = {"xpreamp": "preamp", "xautozero": "switches", "xsample": "switches", "xreference": "reference",
           "xrr": "reference", "xcr": "reference", "xdr1": "reference", "xdr2": "reference", "xdr3": "reference",
           "xi7": "switches", "xi8": "switches", "xi9": "switches", "xi10": "switches"}

# the clamp's gate diode and the level replica group by their connections, not by their subcircuit
BY_PATH = {"xpreamp.xk3": "latch_reset", "xlevel.xa6": "preamp"}


def schematic_core():
    devices = noise.core_devices((ROOT / "cells" / "comparator_core.spice").read_text())
    return devices, noise.core_blocks(devices)


def test_ktc_of_64ff_at_105c():
    assert noise.ktc(64e-15, 105) == pytest.approx(285.6e-6, abs=0.2e-6)


def test_ktc_follows_temperature_in_kelvin():
    assert noise.ktc(64e-15, 27) == pytest.approx(254.4e-6, abs=0.2e-6)


def test_root_sum_of_squares():
    assert noise.rss([3e-6, 4e-6]) == pytest.approx(5e-6)
    assert noise.rss([1e-4, 2e-4, 2e-4]) == pytest.approx(3e-4)


def test_residue_after_two_time_constants_squared():
    # dt = 2 tau leaves kT/C1 e^-4 in power, so e^-2 of the rms
    residue = noise.ktc_residue(64e-15, 105, 31.25e-9, 15.625e-9)
    assert residue == pytest.approx(285.6e-6 * math.exp(-2), rel=1e-3)
    assert residue == pytest.approx(38.65e-6, abs=0.05e-6)


def test_residue_vanishes_with_a_fast_preamp():
    assert noise.ktc_residue(46e-15, 105, 31.25e-9, 3e-9) < 0.1e-6


def test_input_referred_by_gain():
    assert noise.input_referred(1.1e-3, 11.0) == pytest.approx(100e-6)


@pytest.mark.parametrize("gain", [0.0, -11.0, math.nan, math.inf])
def test_bad_gain_fails(gain):
    with pytest.raises(ValueError):
        noise.input_referred(1e-3, gain)


def test_latch_pair_integrating_for_1ns():
    # 4 kT / (gm t) with gm 100 us and t 1 ns at 27 c
    assert noise.latch_noise(1e-4, 1e-9, 27) == pytest.approx(407.1e-6, abs=0.3e-6)
    assert noise.latch_noise(4e-4, 1e-9, 27) == pytest.approx(203.6e-6, abs=0.3e-6)


def test_grouping_of_a_small_table():
    blocks = noise.blocks(noise.read_raw(CASES / "noise_blocks.raw"), schematic_core()[1])
    assert set(blocks) == {"preamp", "bias", "load", "latch_reset", "switches", "pixel", "bench"}
    assert blocks["preamp"] == pytest.approx(5e-4)
    assert blocks["bias"] == pytest.approx(1.3e-4)
    assert blocks["load"] == pytest.approx(2e-4)
    assert blocks["latch_reset"] == pytest.approx(1e-5)
    assert blocks["switches"] == pytest.approx(3e-5)
    assert blocks["pixel"] == pytest.approx(6e-4)
    assert blocks["bench"] == pytest.approx(2e-5)


def test_noise_sources_are_not_counted_twice():
    devices, total = noise.device_totals(noise.read_raw(CASES / "noise_blocks.raw"))
    assert len(devices) == 9
    assert total == pytest.approx(8.175e-4)
    assert not any(name.endswith((".id", ".1overf", "_thermal", "_1overf")) for name in devices)


def test_block_names():
    core = schematic_core()[1]
    assert noise.block_of("m.xcomp.xpreamp.xm2.msky130_fd_pr__nfet_01v8", core) == "preamp"
    assert noise.block_of("m.xcomp.xsample.xs5.msky130_fd_pr__nfet_01v8_lvt", core) == "switches"
    assert noise.block_of("r.xcomp.xrr.x0.rbody", core) == "reference"
    assert noise.block_of("m.xcomp.xq3.msky130_fd_pr__nfet_01v8", core) == "latch_reset"
    assert noise.block_of("m.xdac.xswitch9.xtgn.msky130_fd_pr__nfet_01v8_lvt", core) == "cdac"
    assert noise.block_of("rrefp", core) == "bench"
    with pytest.raises(ValueError):
        noise.block_of("m.xother.xm1.msky130_fd_pr__nfet_01v8", core)
    with pytest.raises(ValueError):
        noise.block_of("m.xcomp.xl9.msky130_fd_pr__nfet_01v8", core)


def test_block_names_of_a_flat_core():
    devices = noise.core_devices((CASES / "comparator_core_flat.spice").read_text())
    core = noise.core_blocks(devices)
    assert noise.block_of("m.xcomp.x0.msky130_fd_pr__nfet_01v8_lvt", core) == "preamp"
    assert noise.block_of("r.xcomp.x12.x0.rbody", core) == "preamp"
    assert noise.block_of("m.xcomp.x14.msky130_fd_pr__pfet_01v8_lvt", core) == "preamp"
    assert noise.block_of("r.xcomp.x48.x0.rbody", core) == "reference"
    assert noise.block_of("m.xcomp.x28.msky130_fd_pr__nfet_01v8_lvt", core) == "switches"
    assert noise.block_of("m.xcomp.x40.msky130_fd_pr__pfet_01v8_lvt", core) == "switches"
    assert noise.block_of("m.xcomp.x67.msky130_fd_pr__nfet_01v8", core) == "latch_reset"
    with pytest.raises(ValueError):
        noise.block_of("m.xcomp.xl2.msky130_fd_pr__nfet_01v8", core)


def test_paths_and_nets_of_a_hierarchy():
    devices = noise.core_devices(SMALL.read_text())
    assert list(devices)[:4] == ["xa.xin", "xa.xcas", "xa.xload", "xinvp"]
    assert devices["xa.xin"].nodes == ["xa_n1", "xt", "vss", "vss"]
    assert devices["xa.xcas"].nodes == ["po", "vbc", "xa_n1", "vss"]
    assert devices["m3"].nodes == ["p2", "vr", "tail", "vss"]
    assert len(devices) == 18


def test_phases_follow_inverters_only():
    devices = noise.core_devices(SMALL.read_text())
    assert noise.phase_nets(devices) == {"phi1", "phi2", "phb"}


def test_a_hold_device_on_a_phase_drives_no_phase():
    head, tail = SMALL.read_text().rsplit(".ends", 1)
    text = (head + "xhold q PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "xnext qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends" + tail)
    devices = noise.core_devices(text)
    assert devices["xhold"].nodes[:3] == ["q", "phi2", "vss"]
    assert noise.phase_nets(devices) == {"phi1", "phi2", "phb"}


def test_grouping_by_connections():
    blocks = noise.core_blocks(noise.core_devices(SMALL.read_text()))
    assert blocks == {
        "xa.xin": "preamp", "xa.xcas": "preamp", "xa.xload": "preamp",
        "xinvp": "switches", "xinvn": "switches", "xsw": "switches", "xpass": "switches",
        "xuse": "latch_reset", "xs5": "switches", "xc2": "switches",
        "xs6": "reference", "xc3": "reference", "xrr": "reference",
        "xtail": "latch_reset", "xleft": "latch_reset", "xleft2": "latch_reset", "m3": "latch_reset",
        "xo": "latch_reset",
    }


def test_gate_or_drain_on_the_dummy_side():
    # the same device is reference with its drain on vr and latch_reset with its gate there
    text = SMALL.read_text()
    drain = noise.core_blocks(noise.core_devices(text.replace("m3 p2 VR tail", "m3 VR p2 tail")))
    assert drain["m3"] == "reference"
    gate = noise.core_blocks(noise.core_devices(text))
    assert gate["m3"] == "latch_reset"


def test_schematic_grouped_as_by_name():
    devices, blocks = schematic_core()
    assert len(blocks) == 69
    for path, block in blocks.items():
        assert block == BY_PATH.get(path, BY_NAME.get(path.split(".")[0], "latch_reset")), path


def test_flat_core_grouped_as_its_schematic():
    # tests/cases/make_flat_core.py numbers the schematic's devices in order, each finger apart
    devices, blocks = schematic_core()
    origin = []
    for path, element in devices.items():
        fingers = [value for value in element.values if value.startswith("nf=")]
        origin += [blocks[path]] * (int(fingers[0].split("=")[1]) if fingers else 1)
    flat = noise.core_blocks(noise.core_devices((CASES / "comparator_core_flat.spice").read_text()))
    placed = {path: block for path, block in flat.items() if not path.startswith("cw")}
    assert len(placed) == len(origin) == 89
    for index, block in enumerate(origin):
        assert placed[f"x{index}"] == block, f"x{index}"


def test_latch_input_of_schematic_and_flat_core():
    schematic = noise.latch_inputs(schematic_core()[0])
    assert list(schematic) == ["xl2"]
    assert noise.probe("xl2", schematic["xl2"], "gm") == "@m.xcomp.xl2.msky130_fd_pr__nfet_01v8_lvt[gm]"
    flat = noise.latch_inputs(noise.core_devices((CASES / "comparator_core_flat.spice").read_text()))
    assert list(flat) == ["x59", "x60"]
    assert noise.probe("x60", flat["x60"], "id") == "@m.xcomp.x60.msky130_fd_pr__nfet_01v8_lvt[id]"


def test_probe_of_a_plain_mos_card():
    devices = noise.core_devices(SMALL.read_text())
    assert noise.probe("m3", devices["m3"], "gm") == "@m.xcomp.m3[gm]"


def test_latch_input_of_two_models_fails():
    text = SMALL.read_text().replace("xleft2 p1 VX tail VSS sky130_fd_pr__nfet_01v8 ",
                                     "xleft2 p1 VX tail VSS sky130_fd_pr__nfet_01v8_lvt ")
    with pytest.raises(ValueError):
        noise.latch_inputs(noise.core_devices(text))


def test_core_without_latch_input_fails():
    text = SMALL.read_text().replace("p1 VX tail", "p1 VCM tail")
    with pytest.raises(ValueError):
        noise.latch_inputs(noise.core_devices(text))


@pytest.mark.parametrize("old, new", [("PODUMMY", "PQDUMMY"), ("PHI2 VCM", "LCLK VCM")])
def test_core_without_a_net_or_a_block_fails(old, new):
    with pytest.raises(ValueError):
        noise.core_blocks(noise.core_devices(SMALL.read_text().replace(old, new)))


def test_netlist_without_the_core_fails():
    with pytest.raises(ValueError):
        noise.core_devices(SMALL.read_text().replace("comparator_core", "other_core"))


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        noise.core_devices(SMALL.read_text().replace(".ends comparator_core", ""))


def test_includes_are_followed(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text(SMALL.read_text())
    (tmp_path / "top.spice").write_text('* cells\n.include "cells/core.spice"\n')
    devices = noise.core_devices(azloop.read_netlist(tmp_path / "top.spice"))
    assert len(devices) == 18


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.spice").write_text(".include absent.spice\n")
    with pytest.raises(FileNotFoundError):
        azloop.read_netlist(tmp_path / "top.spice")


def impedance(farads, ohms, hertz):
    return 1 / complex(1 / ohms, 2 * math.pi * hertz * farads)


def test_capacitance_of_a_node():
    z = impedance(40e-15, 1e9, 227e3)
    assert noise.capacitance(z.real, z.imag, 227e3) == pytest.approx(40e-15, rel=1e-9)
    z = impedance(80e-15, 1e9, 227e3)
    assert noise.capacitance(z.real, z.imag, 227e3) == pytest.approx(80e-15, rel=1e-9)


def test_capacitance_with_the_probe_reversed_fails():
    z = impedance(40e-15, 1e9, 227e3)
    with pytest.raises(ValueError):
        noise.capacitance(-z.real, -z.imag, 227e3)


def test_capacitance_of_a_resistive_node_fails():
    # a node still held by its switch: 5 kohm against 40 ff
    z = impedance(40e-15, 5e3, 227e3)
    with pytest.raises(ValueError):
        noise.capacitance(z.real, z.imag, 227e3)


def test_write_deck_fills_the_latch_probes(tmp_path):
    template = tmp_path / "bench" / "noise.spice"
    template.parent.mkdir()
    template.write_text("title\n.include pixel.spice\n.control\nsave v(lclk) LATCH_PROBES\n"
                        "let gm_input = LATCH_GM\nlet id_input = LATCH_ID\n.endc\n.end\n")
    inputs = noise.latch_inputs(noise.core_devices((CASES / "comparator_core_flat.spice").read_text()))
    noise.write_deck(template, tmp_path, Path("/kit/header.spice"), Path("/cells.spice"), inputs)
    lines = (tmp_path / "noise.spice").read_text().splitlines()
    assert lines[:4] == ["title", '.include "/kit/header.spice"', '.include "/cells.spice"',
                         f'.include "{template.parent / "pixel.spice"}"']
    gm = ["@m.xcomp.x59.msky130_fd_pr__nfet_01v8_lvt[gm]", "@m.xcomp.x60.msky130_fd_pr__nfet_01v8_lvt[gm]"]
    current = [name.replace("[gm]", "[id]") for name in gm]
    assert lines[5] == "save v(lclk) " + " ".join(gm + current)
    assert lines[6] == "let gm_input = " + " + ".join(gm)
    assert lines[7] == "let id_input = " + " + ".join(current)


def test_write_deck_without_a_probe_word_fails(tmp_path):
    template = tmp_path / "noise.spice"
    template.write_text("title\n.control\nsave LATCH_PROBES\nlet gm_input = LATCH_GM\n.endc\n")
    inputs = noise.latch_inputs(noise.core_devices(SMALL.read_text()))
    with pytest.raises(ValueError):
        noise.write_deck(template, tmp_path, Path("/h.spice"), Path("/n.spice"), inputs)


def test_terms_of_known_figures():
    figures = noise.read_figures(CASES / "noise_figures.txt")
    sampled = {"preamp": 1e-3, "pixel": 2e-3}
    decision = {"preamp": 8e-4, "bias": 4e-4}
    counted, apart, tau = noise.terms(figures, sampled, decision, 105)
    assert counted["sampled_preamp"] == pytest.approx(100e-6)
    assert counted["decision_preamp"] == pytest.approx(100e-6)
    assert counted["decision_bias"] == pytest.approx(50e-6)
    assert apart == {"sampled_pixel": pytest.approx(200e-6)}
    assert counted["ktc2"] == pytest.approx(noise.ktc(40e-15, 105) / 8, rel=1e-6)
    assert counted["ktc2"] == pytest.approx(45.16e-6, abs=0.05e-6)
    assert counted["ktc2_dummy"] == pytest.approx(57.13e-6, abs=0.05e-6)
    assert counted["latch"] == pytest.approx(noise.latch_noise(1e-4, 1e-9, 105) / 8)
    assert tau == pytest.approx(15.92e-9, rel=1e-3)
    assert counted["ktc1_residue"] == pytest.approx(285.6e-6 * math.exp(-31.25 / 15.915), rel=2e-3)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        noise.read_figures(CASES / "noise_figures_missing.txt")


def test_figure_not_finite_fails():
    with pytest.raises(ValueError):
        noise.read_figures(CASES / "noise_figures_nan.txt")


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_short.raw"])
def test_garbled_table_fails(name):
    with pytest.raises(ValueError):
        noise.read_raw(CASES / name)


def test_table_without_total_fails():
    with pytest.raises(ValueError):
        noise.blocks(noise.read_raw(CASES / "noise_no_total.raw"), schematic_core()[1])


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        noise.read_raw(CASES / "noise_absent.raw")


def test_blocks_that_miss_the_total_fail():
    vectors = noise.read_raw(CASES / "noise_blocks.raw")
    vectors["onoise_total"] = 2 * vectors["onoise_total"]
    with pytest.raises(ValueError):
        noise.blocks(vectors, schematic_core()[1])


def test_run_without_temperature_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(SMALL))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main([str(ROOT / "bench" / "noise.spice")]) == 1
    assert not (tmp_path / "noise.spice").exists()


def test_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main([str(ROOT / "bench" / "noise.spice")]) == 1
    assert noise.main([]) == 1


def test_run_on_a_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert noise.main([str(ROOT / "bench" / "noise.spice")]) == 1


def test_report_prints_both_node_capacitances(capsys):
    figures = noise.read_figures(CASES / "noise_figures.txt")
    noise.report(figures, {"preamp": 1e-3}, {"preamp": 8e-4}, 105)
    lines = capsys.readouterr().out.splitlines()
    assert "c_vx_ff = 40.00" in lines
    assert "c_vr_ff = 25.00" in lines
    assert "ktc2_uv = 45.16" in lines
    assert "ktc2_dummy_uv = 57.12" in lines
