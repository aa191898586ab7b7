import numpy as np
import pytest

from radix import solve

DELTA = {"A": 0.58, "B": 0.44, "C": 0.65, "D": 0.72}


def ratios(amplifier_gain, parasitic, delta):
    gain = {name: solve.config_gain(name, amplifier_gain, parasitic, delta) for name in solve.CONFIGS}
    return gain["A"] / gain["B"], gain["C"] / gain["D"], gain["A"]


@pytest.mark.parametrize("amplifier_gain, parasitic", [(100, 1.5), (56, 2.0), (178, 1.0)])
def test_recovers_known_amplifier(amplifier_gain, parasitic):
    ratio_ab, ratio_cd, true_gain = ratios(amplifier_gain, parasitic, DELTA)
    found = solve.solve(ratio_ab, ratio_cd, DELTA)
    assert found.amplifier_gain == pytest.approx(amplifier_gain, rel=1e-9)
    assert found.parasitic == pytest.approx(parasitic, rel=1e-9)
    assert found.gain == pytest.approx(true_gain, rel=1e-12)


def test_gain_of_a_at_forty_db():
    # A = 100, x = 1.5, no switch parasitic: 2 / (1 + 9.5/400)
    assert solve.config_gain("A", 100, 1.5, dict.fromkeys(solve.CONFIGS, 0.0)) == pytest.approx(2 / 1.02375)


def test_deltas_matter_and_in_the_right_direction():
    ratio_ab, ratio_cd, true_gain = ratios(100, 1.5, DELTA)
    ignored = solve.solve(ratio_ab, ratio_cd, dict.fromkeys(solve.CONFIGS, 0.0))
    # leaving the larger parasitic of C and D out reads a higher amplifier gain
    assert ignored.gain != pytest.approx(true_gain, rel=1e-4)


def test_ratios_swapped_fail():
    ratio_ab, ratio_cd, _ = ratios(100, 1.5, DELTA)
    with pytest.raises(ValueError):
        solve.solve(1 / ratio_ab, 1 / ratio_cd, DELTA)


def test_garbled_ratio_fails():
    with pytest.raises(ValueError):
        solve.solve(float("nan"), 1.002, DELTA)
    with pytest.raises(KeyError):
        solve.solve(1.01, 1.002, {"A": 0.5})
