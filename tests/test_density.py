import math

import numpy as np
import pytest

from weir import density, model

HITS = 32
CODES = 1024


def ramp(hits=HITS):
    return np.repeat(np.arange(CODES), hits)


def with_hits(changes, hits=HITS):
    counts = np.full(CODES, hits)
    for code, count in changes.items():
        counts[code] = count
    return np.repeat(np.arange(CODES), counts)


def found(record):
    return density.figures(density.histogram(record))


def test_ideal_ramp_gives_no_dnl_nor_inl():
    figures = found(ramp())
    assert figures["dnl"].shape == (CODES - 2,)
    assert np.allclose(figures["dnl"], 0)
    assert np.allclose(figures["inl"], 0)
    assert figures["missing_codes"] == 0
    assert figures["hits_per_code"] == HITS


def test_ramp_of_uneven_step_stays_within_one_hit():
    # 31.3 conversions a code, as a ramp whose step is no whole share of an lsb gives
    count = 32051
    record = np.floor((np.arange(count) + 0.5) * CODES / count).astype(int)
    figures = found(record)
    assert figures["dnl_max_lsb"] < 1.5 / 31
    assert figures["dnl_min_lsb"] > -1.5 / 31
    assert figures["inl_max_lsb"] < 1.5 / 31


def test_code_of_twice_the_hits():
    figures = found(with_hits({500: 2 * HITS}))
    inner = CODES - 2
    dnl, inl = figures["dnl"], figures["inl"]

    # the mean takes the extra hits too, so the code sits a little under +1 and every other a little under 0
    assert dnl[500 - 1] == pytest.approx(2 * inner / (inner + 1) - 1)
    assert dnl[499 - 1] == pytest.approx(-1 / (inner + 1))
    assert figures["dnl_max_lsb"] == pytest.approx(1, abs=0.01)
    assert inl[500 - 1] - inl[499 - 1] == pytest.approx(1, abs=0.01)
    assert inl[-1] == pytest.approx(0, abs=1e-9)
    assert figures["inl_worst_code"] == 500
    assert figures["inl_max_lsb"] == pytest.approx(1 - 501 / (inner + 1), abs=1e-9)


def test_missing_code():
    figures = found(with_hits({300: 0}))
    assert figures["dnl"][300 - 1] == -1
    assert figures["dnl_min_lsb"] == -1
    assert figures["missing_codes"] == 1
    assert figures["missing"] == [300]
    assert figures["inl"][300 - 1] - figures["inl"][299 - 1] == pytest.approx(-1, abs=0.01)


def test_missing_end_code_fails():
    with pytest.raises(ValueError):
        density.histogram(ramp()[HITS:])
    with pytest.raises(ValueError):
        density.histogram(ramp()[:-HITS])


@pytest.mark.parametrize("first, second", [(200, 700), (700, 200)])
def test_worst_is_found_in_either_order(first, second):
    # code 1000 takes the hits that the other two leave, so that the mean stays at 32 and the line does not tilt
    figures = found(with_hits({first: HITS * 3 // 2, second: HITS // 4, 1000: HITS * 5 // 4}))
    assert figures["dnl_max_lsb"] == 0.5
    assert figures["dnl_min_lsb"] == -0.75
    assert figures["inl_max_lsb"] == pytest.approx(0.5 if first < second else 0.75)
    assert figures["inl_worst_code"] == min(first, second)


def test_short_record_fails():
    with pytest.raises(ValueError, match="too short"):
        found(ramp(hits=density.MINIMUM_HITS - 1))


@pytest.mark.parametrize("record", [[], [0, 5, 1024, 1023], [0, -1, 1023], [0, 3.5, 1023], [0, math.nan, 1023],
                                    [[0, 1023]]])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        density.histogram(record)


def test_hits_of_another_length_fail():
    with pytest.raises(ValueError):
        density.linearity(np.full(CODES - 1, HITS))


def test_hit_table_reads_back(tmp_path):
    figures = found(with_hits({40: 0, 41: 2 * HITS}))
    path = tmp_path / "hits.txt"
    density.write_hits(path, figures)
    table = density.read_hits(path)
    assert table["hits"][40 - 1] == 0
    assert np.allclose(table["dnl_lsb"], figures["dnl"], atol=1e-5)
    assert np.allclose(table["inl_lsb"], figures["inl"], atol=1e-5)


def parameters(path, text):
    path.write_text(text)
    return path


WEIGHTS = "".join(f"weight{bit} = {2 ** bit / 1024:.9g}\n" for bit in range(10))


def test_parameters_read(tmp_path):
    found = density.read_parameters(parameters(tmp_path / "p.txt", WEIGHTS + "trip_v = 1.5e-4\n"))
    assert found["weight9"] == 0.5
    assert found["trip_v"] == 1.5e-4


@pytest.mark.parametrize("text", [WEIGHTS + "trip_v 1e-4\n", WEIGHTS + "trip_v = fast\n", WEIGHTS + "trip_v = nan\n",
                                  WEIGHTS + "weight3 = 0.0078\n", WEIGHTS.replace("weight7", "weight_7"), ""])
def test_garbled_parameters_fail(tmp_path, text):
    with pytest.raises(ValueError):
        density.read_parameters(parameters(tmp_path / "p.txt", text))


def fake_model(folder, arguments):
    count = int(next(word for word in arguments if word.startswith("+count="))[len("+count="):])
    record = np.floor((np.arange(count + 1) + 0.5) * CODES / (count + 1)).astype(int)
    return [(0.6 + code * 0.8 / CODES, int(code)) for code in record]


def test_a_failed_corner_fails_the_command_after_the_others(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "run_model", fake_model)
    run = tmp_path / "run"
    for corner, text in (("tt", WEIGHTS), ("slow", "weight0 = \n")):
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_parameters.txt").write_text(text)
    out = tmp_path / "density"
    (out / "fast").mkdir(parents=True)
    (out / "fast" / "hits.txt").write_text("left from an earlier run\n")

    assert density.main([str(run), "--out", str(out), "--count", "20000", "--jobs", "1"]) == 1

    assert (out / "tt" / "hits.txt").exists()
    assert not (out / "slow" / "hits.txt").exists()
    assert not (out / "fast" / "hits.txt").exists()
    record = (out / "record.txt").read_text()
    assert "slow failed" in record and "fast failed" in record
    rows = {line.split()[0]: line.split() for line in record.splitlines() if line.split()}
    assert rows["tt"][1] != "failed" and rows["tt"][5] == "0"
    printed = capsys.readouterr()
    assert "missing_codes = 0" in printed.out
    assert "slow failed" in printed.err and "fast failed" in printed.err


def test_too_few_conversions_from_the_model_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "run_model", lambda folder, arguments: fake_model(folder, arguments)[:-5])
    path = parameters(tmp_path / "p.txt", WEIGHTS)
    with pytest.raises(ValueError, match="judged conversions"):
        density.measure(path, tmp_path / "tt", 20000)
