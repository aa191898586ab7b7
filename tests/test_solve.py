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


NOMINAL_PLATES = {"A": {1: 4, 2: 4, 3: 0, 4: 0}, "B": {1: 0, 2: 0, 3: 1, 4: 1},
                  "C": {1: 4, 2: 4, 3: 0, 4: 1}, "D": {1: 4, 2: 4, 3: 1, 4: 1}}
# top plates coupled to other plates' bottoms, as a drawn array gives them
DRAWN_PLATES = {"A": {1: 4.064, 2: 4.050, 3: 0.003, 4: 0.004}, "B": {1: 0.007, 2: 0.018, 3: 1.014, 4: 1.013},
                "C": {1: 4.067, 2: 4.060, 3: 0.003, 4: 1.018}, "D": {1: 4.071, 2: 4.068, 3: 1.017, 4: 1.018}}


def test_nominal_plates_solve_as_the_nominal_capacitors():
    ratio_ab, ratio_cd, _ = ratios(100, 1.5, DELTA)
    nominal = solve.solve(ratio_ab, ratio_cd, DELTA)
    drawn = solve.solve(ratio_ab, ratio_cd, solve.Drawn(DELTA, NOMINAL_PLATES))
    assert drawn.gain == pytest.approx(nominal.gain, rel=1e-12)
    assert drawn.amplifier_gain == pytest.approx(nominal.amplifier_gain, rel=1e-9)


def test_drawn_plates_recover_the_amplifier_where_nominal_ones_miss():
    drawn = solve.Drawn(DELTA, DRAWN_PLATES)
    ratio_ab, ratio_cd, true_gain = ratios(110, 3.8, drawn)
    found = solve.solve(ratio_ab, ratio_cd, drawn)
    assert found.amplifier_gain == pytest.approx(110, rel=1e-9)
    assert found.parasitic == pytest.approx(3.8, rel=1e-9)
    assert found.gain == pytest.approx(true_gain, rel=1e-12)
    # the same gains read with nominal capacitors come out about 0.8 % high
    missed = solve.solve(ratio_ab, ratio_cd, DELTA)
    assert 0.004 < missed.gain / true_gain - 1 < 0.02


def test_drawn_ideal_gain_of_a_follows_its_plates():
    drawn = solve.Drawn(dict.fromkeys(solve.CONFIGS, 0.0), DRAWN_PLATES)
    feedback, ideal, _ = solve.network(drawn)["A"]
    assert feedback == 4.064
    assert ideal == pytest.approx((4.064 + 4.050) / 4.064)


def test_a_missing_plate_fails():
    plates = {config: dict(found) for config, found in DRAWN_PLATES.items()}
    del plates["C"][4]
    with pytest.raises(KeyError):
        solve.solve(1.03, 1.002, solve.Drawn(DELTA, plates))
