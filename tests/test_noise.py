import math
from pathlib import Path

import pytest

from weir import noise

CASES = Path(__file__).resolve().parent / "cases"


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
    blocks = noise.blocks(noise.read_raw(CASES / "noise_blocks.raw"))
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
    assert noise.block_of("m.xcomp.xpreamp.xm2.msky130_fd_pr__nfet_01v8") == "preamp"
    assert noise.block_of("m.xcomp.xsample.xs5.msky130_fd_pr__nfet_01v8_lvt") == "switches"
    assert noise.block_of("r.xcomp.xrr.x0.rbody") == "reference"
    assert noise.block_of("m.xcomp.xq3.msky130_fd_pr__nfet_01v8") == "latch_reset"
    assert noise.block_of("m.xdac.xswitch9.xtgn.msky130_fd_pr__nfet_01v8_lvt") == "cdac"
    assert noise.block_of("rrefp") == "bench"
    with pytest.raises(ValueError):
        noise.block_of("m.xother.xm1.msky130_fd_pr__nfet_01v8")


def test_terms_of_known_figures():
    figures = noise.read_figures(CASES / "noise_figures.txt")
    sampled = {"preamp": 1e-3, "pixel": 2e-3}
    decision = {"preamp": 8e-4, "bias": 4e-4}
    counted, apart, tau = noise.terms(figures, sampled, decision, 105)
    assert counted["sampled_preamp"] == pytest.approx(100e-6)
    assert counted["decision_preamp"] == pytest.approx(100e-6)
    assert counted["decision_bias"] == pytest.approx(50e-6)
    assert apart == {"sampled_pixel": pytest.approx(200e-6)}
    assert counted["ktc2"] == pytest.approx(noise.ktc(40e-15, 105) / 10)
    assert counted["ktc2"] == pytest.approx(36.13e-6, abs=0.05e-6)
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
        noise.blocks(noise.read_raw(CASES / "noise_no_total.raw"))


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        noise.read_raw(CASES / "noise_absent.raw")


def test_blocks_that_miss_the_total_fail():
    vectors = noise.read_raw(CASES / "noise_blocks.raw")
    vectors["onoise_total"] = 2 * vectors["onoise_total"]
    with pytest.raises(ValueError):
        noise.blocks(vectors)


def test_run_without_temperature_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(RuntimeError):
        noise.main()
