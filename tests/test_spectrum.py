import numpy as np
import pytest

from radix import spectrum


def tone(count, cycles, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)


def test_known_noise():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 0.01, 4096)
    # sine power 0.5 against 1e-4: 36.99 dB
    expected = 10 * np.log10(0.5 / noise.var())
    assert spectrum.sndr(tone(4096, 401) + noise, 401) == pytest.approx(expected, abs=0.05)


def test_harmonic_counts_as_error():
    record = tone(1024, 37) + tone(1024, 111, 0.01)
    assert spectrum.sndr(record, 37) == pytest.approx(40.0, abs=0.01)
    # the wrong bin turns the picture round
    assert spectrum.sndr(record, 111) == pytest.approx(-40.0, abs=0.01)


def test_ideal_eight_bit_quantizer():
    record = np.floor(tone(4096, 1021, 127.99) + 128)
    assert spectrum.sndr(record, 1021) == pytest.approx(49.9, abs=0.3)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        spectrum.sndr(tone(64, 8), 8)
    with pytest.raises(ValueError):
        spectrum.sndr([1.0, 2.0], 1)
    with pytest.raises(ValueError):
        spectrum.sndr(np.append(tone(63, 7), np.nan), 7)
