import math

import numpy as np
import pytest

from weir import model, spectrum

COUNT = 1024
CYCLES = 509


def tone(amplitude, cycles=CYCLES, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def test_ideal_quantiser_gives_its_textbook_sndr():
    record = np.floor(512 + tone(511.5)).clip(0, 1023)
    figures = spectrum.analyse(record, CYCLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.5)
    assert figures["enob_bits"] == pytest.approx(10, abs=0.1)


def test_second_tone_sets_sndr_and_sfdr():
    # a tone one tenth the signal's amplitude is 20 dB down, in power, not 10
    record = np.round(512 + tone(400) + tone(40, cycles=3, phase=1.0))
    figures = spectrum.analyse(record, CYCLES)
    assert figures["sndr_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(20.0, abs=0.1)


def test_white_noise_of_known_rms():
    rng = np.random.default_rng(7)
    sigma = 4.0
    record = np.round(512 + tone(400) + rng.normal(0, sigma, COUNT))
    expected = 10 * math.log10(400 ** 2 / 2 / (sigma ** 2 + 1 / 12))
    assert spectrum.analyse(record, CYCLES)["sndr_db"] == pytest.approx(expected, abs=0.6)


def test_signal_in_another_bin_fails():
    with pytest.raises(ValueError):
        spectrum.analyse(np.round(512 + tone(400, cycles=101)), CYCLES)


@pytest.mark.parametrize("record", [np.round(512 + tone(400))[:1000], np.full(COUNT, 0.5),
                                    np.round(512 + tone(600)), np.array([])])
def test_garbled_or_short_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.analyse(record, CYCLES)


def test_incoherent_cycles_fail():
    with pytest.raises(ValueError):
        spectrum.analyse(np.round(512 + tone(400, cycles=512)), 512)


def test_conversions_of_the_model():
    text = "noise\nconversion 0 0.620000000 25\nconversion 1 1.054290000 581\n- $finish\n"
    assert model.read_conversions(text) == [(0.62, 25), (1.05429, 581)]


@pytest.mark.parametrize("text", ["", "conversion 0 0.62\n", "conversion 1 0.62 25\n",
                                  "conversion 0 0.62 1024\n", "conversion 0 0.62 x\n"])
def test_missing_or_garbled_conversions_fail(text):
    with pytest.raises(ValueError):
        model.read_conversions(text)


def test_match_takes_the_largest_difference_either_way():
    assert model.match_difference([25, 164, 303], [25, 166, 303]) == 2
    assert model.match_difference([25, 166, 303], [25, 164, 302]) == 2
    assert model.match_difference([442], [442]) == 0


def test_match_needs_equal_lists():
    with pytest.raises(ValueError):
        model.match_difference([25, 164], [25])
    with pytest.raises(ValueError):
        model.match_difference([], [])


def test_echoed_figures():
    log = "weight0 = 0.000977\nweight1 = 0.00195\n"
    assert model.echoed(log, ["weight0", "weight1"]) == {"weight0": 0.000977, "weight1": 0.00195}
    with pytest.raises(ValueError):
        model.echoed(log, ["weight2"])
    with pytest.raises(ValueError):
        model.echoed(log + "weight0 = 0.001\n", ["weight0"])
    with pytest.raises(ValueError):
        model.echoed("tau_col_s = nan\n", ["tau_col_s"])


def test_flip_of_the_decisions():
    assert model.flip([1, 1, 1, 0, 0]) == 3
    assert model.flip([1, 0]) == 1


@pytest.mark.parametrize("bits", [[0, 0, 0], [1, 1, 1], [1, 0, 1, 0], []])
def test_trip_outside_or_flipping_back_fails(bits):
    with pytest.raises(ValueError):
        model.flip(bits)


def comparator(first, stride, trip, drift):
    """Decisions of an ideal comparator whose trip point, trip + drift (t - sample), is known."""
    bits = []
    for trial in range(model.TRIALS):
        moving = trip + drift * (model.decision_time(trial) - model.SAMPLE_TIME)
        bits.append(int((first + stride * trial) * model.LSB < moving))
    return bits


@pytest.mark.parametrize("trip_lsb", [-3.3, 0.4, 2.9])
@pytest.mark.parametrize("drift", [-600.0, 0.0, 465.0, 2344.0])
def test_search_finds_a_known_trip_and_drift(trip_lsb, drift):
    trip = trip_lsb * model.LSB
    coarse = comparator(*model.COARSE, trip, drift)
    first, stride = model.fine_staircase(*model.COARSE, coarse, drift)
    found = model.fine_trip(first, stride, comparator(first, stride, trip, drift), drift)
    assert found == pytest.approx(trip, abs=model.FINE_STRIDE / 2 * model.LSB + 1e-12)


def test_search_with_the_drift_of_the_wrong_sign_misses():
    trip, drift = 0.4 * model.LSB, 2344.0
    first, stride = model.fine_staircase(*model.COARSE, comparator(*model.COARSE, trip, drift), drift)
    bits = comparator(first, stride, trip, drift)
    assert abs(model.fine_trip(first, stride, bits, -drift) - trip) > model.LSB


def table(rate, divider=0.6):
    """A core run whose XT follows the column by divider and drifts on its own at rate, V/s."""
    time = np.linspace(0, 1.65e-6, 3301)
    col = 1.0 + np.where(time > 800e-9, 2e-3, 0.0)
    xt = 0.55 + divider * (col - 1.0) + rate * time
    return {"time": time, "col": col, "xt": xt}


@pytest.mark.parametrize("rate", [-0.32e3, 0.5e3])
def test_drift_of_xt_refers_to_the_input_with_its_sign(rate):
    # xt falling reads as a rising input, so the trip point rises
    assert model.drift_rate(table(rate), 0.6) == pytest.approx(-rate / 0.6, rel=1e-6)


def test_response_to_a_column_step():
    time = np.linspace(0, 1.65e-6, 16501)
    start, tau, divider, gain = model.TRIAL_STEP, 3.3e-9, 0.6, 18.0
    after = np.clip(time - start, 0, None)
    col = 1.0 + np.where(time > start, 4e-3, 0.0)
    xt = 0.55 + divider * (col - 1.0)
    po = 0.7 - gain * divider * 4e-3 * np.where(time > start, 1 - np.exp(-after / tau), 0.0)
    found = model.response({"time": time, "col": col, "xt": xt, "xcomp.po": po}, start)
    assert found == pytest.approx((divider, gain, tau), rel=0.02)
