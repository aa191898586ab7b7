import numpy as np
import pytest

from radix import solve, stagebench


def test_pwl_holds_and_steps():
    text = stagebench.pwl([(0.0, 0.1), (1e-6, 0.1), (2e-6, 0.3)], edge=1e-9)
    assert text == "pwl(0 0.1 2e-06 0.1 2.001e-06 0.3)"


def synthetic(stage, samples, vin, vout, vddd=1.2, period=stagebench.PERIOD):
    """Phases and waveforms as a stage bench writes them, with known values per sample."""
    time = np.arange(0, stagebench.START + (samples + 2) * period, 0.1e-9)
    local = (time - stagebench.START) % period
    running = time >= stagebench.START
    phi1e = np.where(running & (local < period / 2 - 1.5e-9), vddd, 0.0)
    phi2e = np.where(running & (local >= period / 2) & (local < period - 1.5e-9), vddd, 0.0)
    index = np.clip(np.floor((time - stagebench.START - (0 if stage % 2 else period / 2)) / period), 0, samples - 1)
    index = index.astype(int)
    # the residue of sample n is held in the half period after its sampling edge
    late = np.clip(np.floor((time - stagebench.START - (period / 2 if stage % 2 else period)) / period), 0,
                   samples - 1).astype(int)
    table = {
        "time": time,
        "v(phi1e)": phi1e,
        "v(phi2e)": phi2e,
        "v(inp)": 0.6 + np.asarray(vin)[index] / 2,
        "v(inn)": 0.6 - np.asarray(vin)[index] / 2,
        "v(outp)": 0.6 + np.asarray(vout)[late] / 2,
        "v(outn)": 0.6 - np.asarray(vout)[late] / 2,
        "v(dh)": np.full_like(time, vddd),
        "v(dl)": np.full_like(time, vddd),
    }
    return table


@pytest.mark.parametrize("stage", [1, 2])
def test_residues_pair_each_sample_with_its_residue(stage):
    vin = [0.1, 0.2, 0.3, 0.4]
    vout = [-0.2, 0.0, 0.2, 0.4]
    got_in, got_out, high, low = stagebench.residues(synthetic(stage, 4, vin, vout), stage, 4, 1.2)
    assert got_in == pytest.approx(vin)
    assert got_out == pytest.approx(vout)
    assert high.all() and low.all()


def test_residues_fail_on_a_short_record():
    with pytest.raises(ValueError):
        stagebench.residues(synthetic(1, 3, [0.1] * 3, [0.0] * 3), 1, 6, 1.2)


def test_gains_and_ratios():
    sequence = [("A", 0.16)] * 2 + stagebench.STATIC
    gain = {"A": 1.95, "B": 1.90, "C": 1.22, "D": 1.21}
    vin = np.array([level for _, level in sequence])
    vout = np.array([gain[config] * level - 0.3 for config, level in sequence])
    ones = np.ones(len(sequence), dtype=bool)
    found = stagebench.gains(vin, vout, ones, ones, sequence, 2)
    assert {name: value[0] for name, value in found.items()} == pytest.approx(gain)
    ones[5] = False
    with pytest.raises(ValueError):
        stagebench.gains(vin, vout, ones, ones, sequence, 2)


def test_gains_need_pairs():
    sequence = [("A", 0.16), ("B", 0.36)]
    with pytest.raises(ValueError):
        stagebench.gains(np.array([0.16, 0.36]), np.zeros(2), np.ones(2, bool), np.ones(2, bool), sequence, 0)


def test_toggled_pairs():
    vin = np.array([0.16, 0.16, 0.36, 0.36])
    vout = np.array([1.9 * 0.16, 1.8 * 0.16, 1.9 * 0.36, 1.8 * 0.36])
    ones = np.ones(4, dtype=bool)
    assert stagebench.toggled_pairs(vin, vout, ones, ones, 0) == pytest.approx((1.9, 1.8))


def test_delta_deck_sets_every_configuration():
    deck = stagebench.delta_deck("* nothing", 1.2)
    for config in solve.CONFIGS:
        assert f"print units{config.lower()}" in deck
    assert deck.count("alter vt12 dc = 1.2") == 3
    assert stagebench.parse_prints("unitsa = 8.5\n", ["unitsa"]) == {"unitsa": 8.5}
    with pytest.raises(ValueError):
        stagebench.parse_prints("unitsa = 8.5\nunitsa = 8.6\n", ["unitsa"])
    with pytest.raises(ValueError):
        stagebench.parse_prints("", ["unitsa"])
