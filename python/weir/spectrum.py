"""Spectrum of a coherent record of codes: SNDR, SFDR and ENOB."""

import math

import numpy as np

from weir import codes


def analyse(record, cycles, bits=codes.BITS):
    """Figures of a record that holds exactly `cycles` periods of one sine, with no window.

    The signal is the one bin at `cycles`; noise and distortion are every other bin but DC. A record with a
    missing, repeated or out-of-range code, or whose largest bin is not the signal's, fails.
    """
    values = np.asarray(record, dtype=float)
    count = values.size
    if count < 64 or count & (count - 1):
        raise ValueError(f"a record of {count} codes: a power of two of 64 or more is needed")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError("the record holds a value that is no code")
    if values.min() < 0 or values.max() >= 2 ** bits:
        raise ValueError(f"a code lies outside 0 to {2 ** bits - 1}")
    if not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles in {count} codes is not coherent")

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or np.argmax(power) != cycles:
        raise ValueError(f"the largest bin is {int(np.argmax(power))}, not the signal's {cycles}")
    if rest <= 0:
        raise ValueError("the record holds no noise at all, which no quantiser gives")
    spurs = np.delete(power, [0, cycles])
    sndr = 10 * math.log10(signal / rest)
    return {"sndr_db": sndr, "sfdr_db": 10 * math.log10(signal / spurs.max()),
            "enob_bits": (sndr - 1.76) / 6.02}
