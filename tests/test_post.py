import math
from pathlib import Path

import numpy as np
import pytest

from weir import codes, post

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.8 / 1024
NS = 1e-9

# step cases: the sample is 28.7 ns after the fd edge, the column drifts 0.4 mV down in the 100 ns after it
STEP_TAUS = [3.5, 4.0, 4.5, 3.0]
STEP_DELAY = 28.7


def table(name):
    return codes.read_table(CASES / name)


def present(tau):
    return 19.9 * (1 - math.exp(-STEP_DELAY / tau))


def set_code(data, after, code):
    for bit in range(10):
        data[f"dout{bit}"] = np.where(data["time"] > after, 1.8 * ((code >> bit) & 1), data[f"dout{bit}"])


def test_segment_holds_a_pair_away_from_its_carries():
    assert codes.inside_segment(450, 477)
    assert codes.inside_segment(477, 450)
    assert not codes.inside_segment(470, 481)
    assert not codes.inside_segment(448, 470)
    assert not codes.inside_segment(450, 479)


def test_extremes_over_windows_only():
    time = np.arange(10.0)
    wave = np.array([9, 1, 5, 6, 4, 7, 8, 0, 3, 2], dtype=float)
    assert codes.extremes(time, wave, [(2, 4), (5, 6)]) == (4.0, 8.0)
    assert codes.extremes(time, wave[::-1], [(3, 4), (5, 7)]) == (4.0, 8.0)
    with pytest.raises(ValueError):
        codes.extremes(time, wave, [])
    with pytest.raises(ValueError):
        codes.extremes(time, wave, [(2.2, 2.8)])


def test_levels_discard_the_settling_frame():
    points = codes.conversions(table("three_frames.txt"), 1.8)
    assert [p["code"] for p in post.judged(points, 2)] == [682, 1]
    with pytest.raises(ValueError):
        post.judged(points, 3)


def test_levels_take_vx_over_judged_frames_only():
    data = table("three_frames.txt")
    time = data["time"]
    local = time % 1e-6
    data["xcomp.vx"] = np.where(time < 1e-6, 2.1, np.where(local < 0.45e-6, 0.4, 1.5))
    data["xcomp.vx"][(time > 1.5e-6) & (time < 1.55e-6)] = -0.1
    points = post.judged(codes.conversions(data, 1.8), 2)
    assert post.vx_range(data, 1.8, points) == pytest.approx((-0.1, 1.5))


@pytest.mark.parametrize("name", ["step_pairs.txt", "step_pairs_reversed.txt"])
def test_step_capture_divides_by_the_settled_step(name):
    figures = post.step_figures(table(name), 1.8)
    steps = [present(tau) for tau in STEP_TAUS]
    settled = 19.9 - 0.4 * (120 - STEP_DELAY) / 100
    # mean code difference 25.75 over the settled step, not the one present at the sample
    assert figures["capture_pct"] == pytest.approx(25.75 * LSB * 1e3 / settled * 100, abs=0.01)
    assert figures["capture_pct"] == pytest.approx(102.981, abs=0.01)
    assert figures["step_present_mv"] == pytest.approx(np.mean(steps), abs=1e-3)
    assert figures["step_settled_mv"] == pytest.approx(settled, abs=1e-3)
    assert [pair["delay"] / NS for pair in figures["pairs"]] == pytest.approx([2.55] * 4, abs=1e-6)


def test_step_down_gives_the_same_capture():
    # codes 478, 478, 477 and 477 fall by 26, 26, 25 and 26 on a column that steps down
    figures = post.step_figures(table("step_pairs_falling.txt"), 1.8)
    settled = 19.9 - 0.4 * (120 - STEP_DELAY) / 100
    assert figures["capture_pct"] == pytest.approx(102.981, abs=0.01)
    assert figures["step_settled_mv"] == pytest.approx(-settled, abs=1e-3)
    assert figures["step_present_mv"] == pytest.approx(-np.mean([present(tau) for tau in STEP_TAUS]), abs=1e-3)


@pytest.mark.parametrize("name", ["step_pairs.txt", "step_pairs_reversed.txt", "step_pairs_falling.txt"])
def test_step_picks_the_slowest_column_and_vx_of_judged_cycles(name):
    figures = post.step_figures(table(name), 1.8)
    slowest = -4.5 * math.log(1 - (1 - math.exp(-1)) * (1 - math.exp(-STEP_DELAY / 4.5)))
    assert figures["tau_col_ns"] == pytest.approx(slowest, abs=1e-3)
    assert figures["vx_min_v"] == pytest.approx(0.3)
    assert figures["vx_max_v"] == pytest.approx(1.6)


def test_step_reports_the_kick_of_phi1_falling():
    # the cases kick the column 0.8 mV up as phi1 falls, decaying in 5 ns, and move XT -1 mV and the bridge 5 mV
    figures = post.step_figures(table("step_pairs.txt"), 1.8)
    assert figures["kick_mv"] == pytest.approx(0.8 * math.exp(-2.05 / 5), abs=0.005)
    assert figures["moves_mv"]["col"] == pytest.approx(0.8 * math.exp(-2 / 5), abs=0.005)
    assert figures["moves_mv"]["xt"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["moves_mv"]["bridge"] == pytest.approx(5.0, abs=1e-6)


def test_step_pedestals_off_a_quarter_lsb_fail():
    data = table("step_pairs.txt")
    third_plain = (data["time"] > 5.8e-6) & (data["time"] < 6.2e-6)
    data["col"] = np.where(third_plain, data["col"] + 0.05e-3, data["col"])
    with pytest.raises(ValueError, match="quarter|apart"):
        post.step_figures(data, 1.8)


def test_step_pair_across_a_carry_fails():
    data = table("step_pairs.txt")
    set_code(data, 5.0e-6, 480)
    with pytest.raises(ValueError, match="segment"):
        post.step_figures(data, 1.8)


def test_step_before_phi1_falls_fails():
    data = table("step_pairs.txt")
    data["phi1"] = np.interp(data["time"] - 4 * NS, data["time"], data["phi1"])
    with pytest.raises(ValueError, match="phi1"):
        post.step_figures(data, 1.8)


def test_step_of_the_wrong_sign_fails():
    data = table("step_pairs.txt")
    data["fd_s"] = -data["fd_s"]
    with pytest.raises(ValueError):
        post.step_figures(data, 1.8)


def test_step_without_vx_fails():
    data = table("step_pairs.txt")
    del data["xcomp.vx"]
    with pytest.raises(KeyError):
        post.step_figures(data, 1.8)


@pytest.mark.parametrize("name, wakeup", [("wake_release.txt", 5.46915 - 2.5151), ("wake_below.txt", 4.46915 - 2.5151)])
def test_wakeup_from_release_to_the_first_lasting_code(name, wakeup):
    # codes 464 467 465 464 464 464 and 461 463 465 464 464 464: the first within 1 LSB does not count
    # in the first case, because the second conversion is 3 LSB off
    figures = post.wake_figures(table(name), 1.8)
    assert figures["steady"] == 464
    assert figures["wakeup_us"] == pytest.approx(wakeup, abs=1e-4)
    assert figures["overlapped_drdy"] == 0


def test_wake_reads_the_nodes_at_each_sample():
    figures = post.wake_figures(table("wake_release.txt"), 1.8)
    first = 3.46915e-6 - 2.515e-6
    assert figures["nodes"]["VBC"][0] == pytest.approx(0.8 * first / 2e-6, abs=1e-4)
    assert figures["nodes"]["VBN"] == pytest.approx([0.62] * 6)
    assert figures["nodes"]["PO"][0] == pytest.approx(1.98 - 0.78 * first / 1e-6, abs=1e-4)
    assert len(figures["nodes"]["VCM"]) == 6


def test_wake_counts_a_drdy_of_the_overlapped_frame():
    data = table("wake_release.txt")
    window = (data["time"] > 1.6877e-6) & (data["time"] < 1.72e-6)
    data["drdy"] = np.where(window, 1.8, data["drdy"])
    assert post.wake_figures(data, 1.8)["overlapped_drdy"] == 1


def test_wake_without_agreeing_last_codes_fails():
    data = table("wake_release.txt")
    set_code(data, 8.2e-6, 465)
    with pytest.raises(ValueError, match="agree"):
        post.wake_figures(data, 1.8)


def test_wake_with_power_down_outside_c13_fails():
    data = table("wake_release.txt")
    knots = [0, 1.465e-6, 1.4652e-6, 2.515e-6, 2.5152e-6, 9.15e-6]
    data["pd"] = np.interp(data["time"], knots, [0, 0, 1.8, 1.8, 0, 0])
    with pytest.raises(ValueError, match="c13"):
        post.wake_figures(data, 1.8)


def test_wake_released_on_a_clock_edge_fails():
    data = table("wake_release.txt")
    knots = [0, 1.59e-6, 1.5902e-6, 2.5e-6, 2.5002e-6, 9.15e-6]
    data["pd"] = np.interp(data["time"], knots, [0, 0, 1.8, 1.8, 0, 0])
    with pytest.raises(ValueError, match="clock"):
        post.wake_figures(data, 1.8)


def test_wake_without_a_node_fails():
    data = table("wake_release.txt")
    del data["vbc"]
    with pytest.raises(KeyError):
        post.wake_figures(data, 1.8)


def test_wake_with_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(FileNotFoundError):
        post.wake()


def test_wake_prints_the_figures_and_fails_on_an_overlapped_drdy(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "wake.txt").write_text((CASES / "wake_below.txt").read_text())
    post.wake()
    assert "wakeup_us = 1.954" in capsys.readouterr().out
    lines = (CASES / "wake_below.txt").read_text().splitlines()
    names = lines[0].split()
    drdy = names.index("v(drdy)")
    rows = []
    for line in lines[1:]:
        values = line.split()
        if 1.6877e-6 < float(values[0]) < 1.72e-6:
            values[drdy] = "1.8"
        rows.append(" ".join(values))
    (tmp_path / "wake.txt").write_text("\n".join([lines[0]] + rows) + "\n")
    with pytest.raises(ValueError, match="overlapped"):
        post.wake()
    assert "overlapped_drdy = 1" in capsys.readouterr().out


def test_operating_point_refuses_the_transient_fallback(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n"
                   "Note: Transient op finished successfully\n")
    with pytest.raises(SystemExit):
        post.operating_point(log)


def test_operating_point_takes_a_stepped_solution(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                   "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    post.operating_point(log)
