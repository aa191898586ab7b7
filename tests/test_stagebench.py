from pathlib import Path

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


def test_gains_read_the_repeated_samples():
    sequence = [("A", 0.16)] * 2 + stagebench.STATIC
    gain = {"A": 1.95, "B": 1.90, "C": 1.22, "D": 1.21}
    vin = np.array([level for _, level in sequence])
    vout = np.array([gain[config] * level - 0.3 for config, level in sequence])
    # first samples of each level carry a previous residue, which must not be read
    vout[2::2] += 0.05
    ones = np.ones(len(sequence), dtype=bool)
    assert stagebench.gains(vin, vout, ones, ones, sequence, 2) == pytest.approx(gain)
    ones[5] = False
    with pytest.raises(ValueError):
        stagebench.gains(vin, vout, ones, ones, sequence, 2)


def test_gains_need_repeated_blocks():
    sequence = [("A", 0.16), ("A", 0.36), ("A", 0.16), ("A", 0.36)]
    with pytest.raises(ValueError):
        stagebench.gains(np.array([0.16, 0.36] * 2), np.zeros(4), np.ones(4, bool), np.ones(4, bool), sequence, 0)
    with pytest.raises(ValueError):
        stagebench.gains(np.zeros(3), np.zeros(3), np.ones(3, bool), np.ones(3, bool), sequence[:3], 0)


def memory_record(leak):
    """Residues of the memory blocks with a known share of the previous residue in each."""
    gain = {"A": 1.95, "B": 1.90, "C": 1.22, "D": 1.21}
    vin, vout = [], []
    previous = 0.0
    for config, level in stagebench.MEMORY:
        residue = gain[config] * level - 0.4 * (level > 0.1) + 0.4 * (level < -0.1) + leak[config] * previous
        vin.append(level)
        vout.append(residue)
        previous = residue
    return np.array(vin), np.array(vout), gain


def test_memory_finds_each_configuration_share():
    leak = {"A": 1e-3, "B": -3.5e-3, "C": 0.0, "D": 2e-4}
    vin, vout, gain = memory_record(leak)
    assert stagebench.memory(vin, vout, stagebench.MEMORY, 0, gain) == pytest.approx(leak, abs=1e-6)


def test_memory_takes_out_the_input_change():
    vin, vout, gain = memory_record({name: 0.0 for name in "ABCD"})
    vin[1] += 1e-3
    vout[1] += gain["A"] * 1e-3
    assert stagebench.memory(vin, vout, stagebench.MEMORY, 0, gain)["A"] == pytest.approx(0.0, abs=1e-9)


def test_memory_needs_full_scale_of_both_signs():
    vin, vout, gain = memory_record({name: 0.0 for name in "ABCD"})
    vout[0], vout[2] = vout[2], vout[0]
    with pytest.raises(ValueError):
        stagebench.memory(vin, vout, stagebench.MEMORY, 0, gain)
    with pytest.raises(ValueError):
        stagebench.memory(vin, vout, stagebench.STATIC[:8], 0, gain)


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


def test_parse_prints_reads_a_measure_line_as_ngspice_pads_it():
    # the converter deck's measure, as the CI run of d4e8729 logged it
    line = "supply_current      =  -8.772634e-04 from=  2.100000e-06 to=  3.100000e-06\n"
    assert stagebench.parse_prints("Note: x\n" + line, ["supply_current"]) == {"supply_current": -8.772634e-04}
    # a name that only starts the same does not count
    assert stagebench.parse_prints("supply_current_b = 1\n" + line, ["supply_current"])["supply_current"] < 0


@pytest.mark.parametrize("log", ["supply_current = \n", "supply_current = fast\n", "supply_current\n",
                                 "supply_current = 1\nsupply_current      =  2 from= 0 to= 1\n"])
def test_parse_prints_fails_on_an_empty_garbled_or_doubled_print(log):
    with pytest.raises(ValueError):
        stagebench.parse_prints(log, ["supply_current"])


@pytest.mark.parametrize("stage, cell", [(1, "stage_load"), (2, "stage_load"), (3, "stage_load_plain")])
def test_load_is_the_next_stage_input_network(stage, cell):
    deck = stagebench.sequence_deck("* nothing", stage, [("A", 0.16)], 1.2)
    load = [line.split() for line in deck.splitlines() if line.startswith("xload")]
    assert len(load) == 1 and load[0][-1] == cell
    ports = (Path(__file__).resolve().parent.parent / "cells" / f"{cell}.spice").read_text().split("\n")[0].split()[2:]
    assert len(load[0]) - 2 == len(ports)
    # the next stage samples in this stage's amplify phase
    assert load[0][1 + ports.index("ps")] == stagebench.phases(stage)[2]
