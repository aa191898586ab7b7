import math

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


def test_stage_gain_reads_the_slope_of_one_digit():
    vin = np.array([0.25, 0.35, -0.35])
    quiet = 1.9 * vin - 0.4 * np.sign(vin)
    assert figures.stage_gain(vin, quiet, 0, 1) == pytest.approx(1.9)
    with pytest.raises(ValueError):
        figures.stage_gain(np.array([0.35, -0.35]), np.array([0.265, -0.265]), 0, 1)


def test_ripple_peak_finds_the_peak_between_the_phases_read():
    # three phases 108 degrees apart miss the crest at 90 degrees by 54 degrees or more
    phases = np.radians([144.0, 36.0, 288.0])
    shifts = 0.11e-3 * np.cos(phases - np.radians(90.0)) + 0.01e-3
    assert np.max(np.abs(shifts)) < 0.1e-3
    assert figures.ripple_peak(shifts, phases) == pytest.approx(0.12e-3)
    assert figures.ripple_peak(-shifts, phases) == pytest.approx(0.12e-3)
    many = np.radians(np.arange(0.0, 360.0, 36.0))
    assert figures.ripple_peak(0.05e-3 * np.sin(many + 1.0), many) == pytest.approx(0.05e-3)


def test_ripple_peak_never_reads_below_a_shift_read():
    phases = np.radians([0.0, 90.0, 180.0, 270.0])
    shifts = np.array([0.1e-3, 0.0, -0.1e-3, 0.3e-3])
    assert figures.ripple_peak(shifts, phases) >= 0.3e-3


@pytest.mark.parametrize("shifts, phases", [
    ([0.1e-3, -0.1e-3], [0.0, 1.0]),
    ([0.1e-3, -0.1e-3, 0.0], [0.0, 1.0]),
    ([0.1e-3, -0.1e-3, 0.0], [0.0, 0.0, 0.0]),
    ([0.1e-3, -0.1e-3, 0.0], [0.0, math.pi, 2 * math.pi]),
    ([0.1e-3, float("nan"), 0.0], [0.0, 1.0, 2.0]),
    ([], []),
])
def test_ripple_peak_fails_on_short_garbled_or_degenerate_reads(shifts, phases):
    with pytest.raises(ValueError):
        figures.ripple_peak(shifts, phases)


def test_worst_magnitude_in_both_orders():
    assert figures.worst_magnitude([0.1, -0.5, 0.3]) == 0.5
    assert figures.worst_magnitude([0.3, 0.5, -0.1]) == 0.5
    with pytest.raises(ValueError):
        figures.worst_magnitude([])
    with pytest.raises(ValueError):
        figures.worst_magnitude([float("nan")])
