from pathlib import Path

import numpy as np
import pytest

from weir import codes

CASES = Path(__file__).resolve().parent / "cases"


def table(name):
    return codes.read_table(CASES / name)


def test_codes_and_levels_of_three_frames():
    points = codes.conversions(table("three_frames.txt"), 1.8)
    assert [p["code"] for p in points] == [128, 682, 1]
    assert [round(p["vin"], 4) for p in points] == [0.7003, 1.2, 0.6001]
    assert [round(p["sample_s"] * 1e6, 2) for p in points] == [0.3, 1.3, 2.3]


def test_missing_column_fails():
    with pytest.raises(KeyError):
        codes.conversions(table("missing_drdy.txt"), 1.8)


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        table("garbled.txt")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        table("no_such_run.txt")


def test_bit_between_levels_fails():
    with pytest.raises(ValueError):
        codes.conversions(table("half_level_bit.txt"), 1.8)


def test_ideal_code_at_bin_centre_and_ends():
    lsb = 0.8 / 1024
    assert codes.ideal_code(0.6 + 0.5 * lsb) == pytest.approx(0.0)
    assert codes.ideal_code(0.6 + 100.5 * lsb) == pytest.approx(100.0)
    assert codes.ideal_code(1.4 - 0.5 * lsb) == pytest.approx(1023.0)


def test_code_error_picks_the_worst_in_either_order():
    lsb = 0.8 / 1024
    good = {"vin": 0.6 + 200.5 * lsb, "code": 200}
    high = {"vin": 0.6 + 400.5 * lsb, "code": 403}
    low = {"vin": 0.6 + 600.5 * lsb, "code": 598}
    assert codes.code_error_max([good, high, low]) == pytest.approx(3.0)
    assert codes.code_error_max([low, high, good]) == pytest.approx(3.0)
    assert codes.code_error_max([good, low]) == pytest.approx(2.0)


def test_inl_of_one_bump_on_a_line():
    # a bump of 1 at the fourth of eight points leaves 1 - 1/8 - 0.25/42 from the fitted line
    vin = np.linspace(0.62, 1.38, 8)
    points = [{"vin": v, "code": 2 * k + (1 if k == 3 else 0)} for k, v in enumerate(vin)]
    assert codes.inl_max(points) == pytest.approx(1 - 1 / 8 - 0.25 / 42, abs=1e-9)
    assert codes.inl_max(list(reversed(points))) == pytest.approx(1 - 1 / 8 - 0.25 / 42, abs=1e-9)


def test_inl_ignores_gain_and_offset():
    vin = np.linspace(0.62, 1.38, 8)
    points = [{"vin": v, "code": 3 * k + 7} for k, v in enumerate(vin)]
    assert codes.inl_max(points) == pytest.approx(0.0, abs=1e-9)


def test_inl_needs_three_points_and_a_rising_transfer():
    with pytest.raises(ValueError):
        codes.inl_max([{"vin": 0.7, "code": 1}, {"vin": 0.8, "code": 2}])
    with pytest.raises(ValueError):
        codes.inl_max([{"vin": 0.7 + 0.1 * k, "code": 100 - k} for k in range(4)])
