import numpy as np
import pytest

from radix import figures

SEQUENCE = [("A", 0.35), ("A", 0.35), ("A", -0.35), ("B", 0.35), ("B", -0.35)]


def test_settling_picks_the_worst_configuration_in_either_order():
    final = np.array([0.3, 0.3, -0.3, 0.3, -0.3])
    normal = final * np.array([1, 1.0001, 1, 1.002, 1])
    errors, worst = figures.settling_errors(normal, final, SEQUENCE, 1)
    assert errors[3] == pytest.approx(0.2)
    assert worst == pytest.approx({"A": 0.01, "B": 0.2})
    swapped = final * np.array([1, 1.002, 1, 1.0001, 1])
    assert figures.settling_errors(swapped, final, SEQUENCE, 1)[1] == pytest.approx({"A": 0.2, "B": 0.01})
    # an undershoot counts as much as an overshoot
    assert figures.settling_errors(final * 0.999, final, SEQUENCE, 1)[1]["B"] == pytest.approx(0.1)


def test_settling_rejects_bad_records():
    with pytest.raises(ValueError):
        figures.settling_errors([0.1, 0.2], [0.1], SEQUENCE, 1)
    with pytest.raises(ValueError):
        figures.settling_errors(np.zeros(5), np.zeros(5), SEQUENCE, 1)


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
