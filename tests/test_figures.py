import numpy as np
import pytest

from radix import figures

SEQUENCE = [("A", 0.35), ("A", 0.35), ("A", -0.35), ("B", 0.35), ("B", -0.35)]


def exponential(final, start, tau, times):
    return np.array([final - (final - start) * np.exp(-time / tau) for time in times])


def test_settled_value_of_an_exponential_tail():
    reads = exponential(0.3, 0.0, 2.5e-9, [15e-9, 19e-9, 23e-9])
    assert figures.settled_value(*reads) == pytest.approx(0.3, abs=1e-12)
    falling = exponential(-0.3, 0.0, 2.5e-9, [15e-9, 19e-9, 23e-9])
    assert figures.settled_value(*falling) == pytest.approx(-0.3, abs=1e-12)


def test_settled_value_bounds_a_ringing_tail():
    assert figures.settled_value(0.3010, 0.2990, 0.3002) == pytest.approx(0.3014)
    assert figures.settled_value(-0.3, -0.3, -0.3) == -0.3


def tails_for(finals, errors_pct):
    """Three reads 4 ns apart of tails with tau 2.5 ns that end errors_pct short of their finals."""
    rows = []
    for final, error in zip(finals, errors_pct):
        last = final * (1 - error / 100)
        gap = (final - last) * np.exp(np.array([8e-9, 4e-9, 0.0]) / 2.5e-9)
        rows.append(final - gap)
    return np.array(rows).T


def test_settling_picks_the_worst_configuration_in_either_order():
    finals = [0.3, 0.3, -0.3, 0.3, -0.3]
    _, errors, worst = figures.settling_errors(tails_for(finals, [0, 0.01, 0, 0.2, 0]), SEQUENCE, 1)
    assert errors[3] == pytest.approx(0.2)
    assert worst == pytest.approx({"A": 0.01, "B": 0.2}, abs=1e-9)
    _, _, swapped = figures.settling_errors(tails_for(finals, [0, 0.2, 0, 0.01, 0]), SEQUENCE, 1)
    assert swapped == pytest.approx({"A": 0.2, "B": 0.01}, abs=1e-9)


def test_settling_rejects_bad_records():
    with pytest.raises(ValueError):
        figures.settling_errors(np.zeros((2, 5)), SEQUENCE, 1)
    with pytest.raises(ValueError):
        figures.settling_errors(np.zeros((3, 5)), SEQUENCE, 1)


def test_ripple_shift_is_input_referred():
    vin = np.array([0.25, 0.35, -0.35, 0.35, -0.35])
    quiet = 1.9 * vin - 0.4 * np.sign(vin)
    gain = figures.stage_gain(vin, quiet, 0, 1)
    assert gain == pytest.approx(1.9)
    rippled = quiet + np.array([0, 0.002, -0.001, 0.0005, 0])
    assert figures.ripple_shift(gain, quiet, rippled, 1) == pytest.approx(0.002 / 1.9)
    assert figures.ripple_shift(gain, quiet, quiet - (rippled - quiet), 1) == pytest.approx(0.002 / 1.9)
    # the shift before the first judged sample is not counted
    assert figures.ripple_shift(gain, quiet, quiet + np.array([0.01, 0, 0, 0, 0]), 1) == 0


def test_ripple_shift_rejects_bad_records():
    with pytest.raises(ValueError):
        figures.ripple_shift(1.9, [0.3, -0.3], [0.3], 0)
    with pytest.raises(ValueError):
        figures.stage_gain(np.array([0.35, -0.35]), np.array([0.265, -0.265]), 0, 1)


def test_worst_magnitude_in_both_orders():
    assert figures.worst_magnitude([0.1, -0.5, 0.3]) == 0.5
    assert figures.worst_magnitude([0.3, 0.5, -0.1]) == 0.5
    with pytest.raises(ValueError):
        figures.worst_magnitude([])
    with pytest.raises(ValueError):
        figures.worst_magnitude([float("nan")])
