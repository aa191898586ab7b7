from pathlib import Path

import numpy as np
import pytest

from radix import solve, stagebench, stagedeck


def synthetic(stage, samples, vin, vout, vddd=1.2, period=stagedeck.PERIOD):
    """Phases and waveforms as a stage bench writes them, with known values per sample."""
    time = np.arange(0, stagedeck.START + (samples + 2) * period, 0.1e-9)
    local = (time - stagedeck.START) % period
    running = time >= stagedeck.START
    phi1e = np.where(running & (local < period / 2 - 1.5e-9), vddd, 0.0)
    phi2e = np.where(running & (local >= period / 2) & (local < period - 1.5e-9), vddd, 0.0)
    index = np.clip(np.floor((time - stagedeck.START - (0 if stage % 2 else period / 2)) / period), 0, samples - 1)
    index = index.astype(int)
    # the residue of sample n is held in the half period after its sampling edge
    late = np.clip(np.floor((time - stagedeck.START - (period / 2 if stage % 2 else period)) / period), 0,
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
        "v(refp)": np.full_like(time, 0.8),
        "v(refn)": np.full_like(time, 0.4),
        "v(vcm)": np.full_like(time, 0.6),
        "v(t55)": np.full_like(time, 0.55),
        "v(t65)": np.full_like(time, 0.65),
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


TOGGLED_GAIN = {"A": 1.95, "B": 1.90, "C": 1.23, "D": 1.22}


def toggled_record(partner_offset=0.0):
    """Memory block's last sample, then both toggled runs; a residue moves by partner_offset whenever its
    previous sample is not the other configuration of its pair."""
    partner = {"A": "B", "B": "A", "C": "D", "D": "C"}
    sequence = [("D", stagebench.LEVELS[0])] + stagebench.TOGGLED
    vin = np.array([level for _, level in sequence])
    vout = np.array([TOGGLED_GAIN[config] * level - 0.3 for config, level in sequence])
    for index in range(1, len(sequence)):
        if sequence[index - 1][0] != partner[sequence[index][0]]:
            vout[index] += partner_offset
    ones = np.ones(len(sequence), dtype=bool)
    return sequence, vin, vout, ones


def test_toggled_runs_alternate_both_pairs():
    assert [config for config, _ in stagebench.TOGGLED] == list("ABABAB" + "CDCDCD" + "C")
    for base, pair in ((0, "AB"), (stagebench.TOGGLED_RUN, "CD")):
        # every read follows the other configuration of its pair
        for index in range(base + 2, base + stagebench.TOGGLED_RUN):
            assert {stagebench.TOGGLED[index][0], stagebench.TOGGLED[index - 1][0]} == set(pair)


def test_toggled_pair_reads_after_the_other_configuration():
    sequence, vin, vout, ones = toggled_record(partner_offset=0.02)
    found = stagebench.toggled_pair(vin, vout, ones, ones, sequence, 1)
    assert found == pytest.approx({"A": 1.95, "B": 1.90}, abs=1e-12)
    found = stagebench.toggled_pair(vin, vout, ones, ones, sequence, 1 + stagebench.TOGGLED_RUN)
    assert found == pytest.approx({"C": 1.23, "D": 1.22}, abs=1e-12)


def test_toggled_pair_keeps_c_and_d_apart():
    sequence, vin, vout, ones = toggled_record()
    swapped = [("D" if config == "C" else "C" if config == "D" else config, level) for config, level in sequence]
    found = stagebench.toggled_pair(vin, vout, ones, ones, swapped, 1 + stagebench.TOGGLED_RUN)
    assert found == pytest.approx({"C": 1.22, "D": 1.23}, abs=1e-12)

    # swapped, R_CD reads inverted, about 16,000 ppm from static
    toggled = {**stagebench.toggled_pair(vin, vout, ones, ones, sequence, 1), **found}
    assert stagebench.toggle_errors(TOGGLED_GAIN, toggled)[1] == pytest.approx(1e6 * (1 - (1.22 / 1.23) ** 2))


def test_toggled_pair_needs_plus_one_at_every_read():
    sequence, vin, vout, ones = toggled_record()
    for read in range(3, 7):
        high = ones.copy()
        high[read] = False
        with pytest.raises(ValueError):
            stagebench.toggled_pair(vin, vout, high, ones, sequence, 1)
        with pytest.raises(ValueError):
            stagebench.toggled_pair(vin, vout, ones, high, sequence, 1)


@pytest.mark.parametrize("base", [0, 2, 9])
def test_toggled_pair_fails_off_the_start_of_a_run(base):
    sequence, vin, vout, ones = toggled_record()
    with pytest.raises(ValueError):
        stagebench.toggled_pair(vin, vout, ones, ones, sequence, base)


def test_toggled_pair_fails_on_a_short_or_garbled_record():
    sequence, vin, vout, ones = toggled_record()
    with pytest.raises(ValueError):
        stagebench.toggled_pair(vin[:6], vout[:6], ones, ones, sequence, 1)
    with pytest.raises(ValueError):
        stagebench.toggled_pair(vin, vout, ones, ones, sequence[:6], 1)
    vout[4] = np.nan
    with pytest.raises(ValueError):
        stagebench.toggled_pair(vin, vout, ones, ones, sequence, 1)
    for stepped in (vin[3], vin[5] - 0.4):
        flat = vin.copy()
        flat[5] = stepped
        with pytest.raises(ValueError):
            stagebench.toggled_pair(flat, vout, ones, ones, sequence, 1)
    same = list(sequence)
    same[2] = ("A", same[2][1])
    with pytest.raises(ValueError):
        stagebench.toggled_pair(vin, vout, ones, ones, same, 1)


def test_measure_stage_reads_both_toggled_runs(monkeypatch, tmp_path):
    sequence = [stagebench.STATIC[0]] * stagebench.WARMUP + stagebench.MEMORY + stagebench.STATIC + stagebench.TOGGLED
    toggled_from = len(sequence) - len(stagebench.TOGGLED)
    static = {"A": 1.95, "B": 1.90, "C": 1.23, "D": 1.22}
    moved = {"A": 1.95 * (1 - 3e-4), "B": 1.90 * (1 + 2e-4), "C": 1.23 * (1 + 40e-6), "D": 1.22}
    vin, vout = [], []
    for index, (config, level) in enumerate(sequence):
        gain = (moved if index >= toggled_from else static)[config]
        vin.append(level)
        vout.append(gain * level - 0.4 * (level > 0.1) + 0.4 * (level < -0.1))
    monkeypatch.setattr(stagebench.spice, "run", lambda *args: "")
    monkeypatch.setattr(stagebench.spice, "preamble", lambda *args, **keywords: "")
    monkeypatch.setattr(stagebench.waves, "read_wrdata", lambda path: synthetic(2, len(sequence), vin, vout))

    found = stagebench.measure_stage(2, tmp_path, None, None, {name: 0.0 for name in "ABCD"}, 1.2)
    assert found["gains"] == pytest.approx(static, abs=1e-9)
    assert found["toggled"] == pytest.approx(moved, abs=1e-9)
    assert found["toggle_pct"] == pytest.approx(0.03, rel=1e-5)
    assert found["toggle_cd_ppm"] == pytest.approx(40.0, rel=1e-4)
    # the memory blocks come before the static ones, and this stage has none
    assert found["memory"] == pytest.approx({name: 0.0 for name in "ABCD"}, abs=1e-9)


def test_toggle_errors_against_the_static_gains():
    static = {"A": 1.95, "B": 1.90, "C": 1.2300, "D": 1.2200}
    toggled = {"A": 1.95 * (1 - 4e-4), "B": 1.90 * (1 + 1e-4), "C": 1.2300 * (1 + 30e-6), "D": 1.2200}
    pct, ppm, ratio = stagebench.toggle_errors(static, toggled)
    assert pct == pytest.approx(0.04)
    assert ppm == pytest.approx(30.0, rel=1e-6)
    assert ratio == pytest.approx(1.23 * (1 + 30e-6) / 1.22)
    # B worse than A, and R_CD moved down
    toggled = {"A": 1.95 * (1 + 1e-4), "B": 1.90 * (1 - 4e-4), "C": 1.2300, "D": 1.2200 * (1 + 30e-6)}
    pct, ppm, _ = stagebench.toggle_errors(static, toggled)
    assert pct == pytest.approx(0.04)
    assert ppm == pytest.approx(30.0, rel=1e-4)


def test_toggle_errors_fail_on_a_missing_or_garbled_gain():
    static = {"A": 1.95, "B": 1.90, "C": 1.23, "D": 1.22}
    with pytest.raises(KeyError):
        stagebench.toggle_errors(static, {"A": 1.95, "B": 1.90})
    with pytest.raises(ValueError):
        stagebench.toggle_errors(static, {**static, "C": float("nan")})
    with pytest.raises(ValueError):
        stagebench.toggle_errors(static, {**static, "A": float("inf")})


def test_delta_deck_sets_every_configuration():
    deck = stagedeck.delta_deck("* nothing", 1.2)
    for config in solve.CONFIGS:
        assert f"print units{config.lower()}" in deck
    assert deck.count("alter vt12 dc = 1.2") == 3
    # each p plate is driven alone once in every configuration, and released after its run
    for plate in range(1, 5):
        assert deck.count(f"alter vbottom{plate}p acmag = 1") == 4
        assert deck.count(f"alter vbottom{plate}p acmag = 0") == 4
        assert f"print platea{plate}" in deck
    assert stagebench.parse_prints("unitsa = 8.5\n", ["unitsa"]) == {"unitsa": 8.5}
    with pytest.raises(ValueError):
        stagebench.parse_prints("unitsa = 8.5\nunitsa = 8.6\n", ["unitsa"])
    with pytest.raises(ValueError):
        stagebench.parse_prints("", ["unitsa"])


def test_deltas_read_the_summing_node_and_every_plate(monkeypatch, tmp_path):
    values = {"a": 8.9, "b": 2.7, "c": 10.0, "d": 11.1}
    log = "".join(f"units{config} = {value}\n" + "".join(f"plate{config}{plate} = {plate + 0.01}\n" for plate in range(1, 5))
                  for config, value in values.items())
    monkeypatch.setattr(stagebench.spice, "run", lambda deck, folder, name: log)
    monkeypatch.setattr(stagebench.spice, "preamble", lambda header, netlist: "")
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerCAP.lib cap_typ_mismatch\n")
    drawn = stagebench.deltas(tmp_path, header, None, 1.2)
    assert (tmp_path / "header.nominal.spice").read_text() == ".lib /kit/cornerCAP.lib cap_typ\n"
    assert drawn["A"] == pytest.approx(0.9) and drawn["D"] == pytest.approx(1.1)
    assert drawn.plates["C"] == {1: 1.01, 2: 2.01, 3: 3.01, 4: 4.01}
    with pytest.raises(ValueError):
        monkeypatch.setattr(stagebench.spice, "run", lambda deck, folder, name: log.replace("plated3", "plate_d3"))
        stagebench.deltas(tmp_path, header, None, 1.2)


def test_nominal_header_drops_only_the_mismatch_sections():
    header = """* tt sample 2
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=2 method=gear reltol=1e-4
"""
    assert stagebench.nominal_header(header) == """* tt sample 2
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=2 method=gear reltol=1e-4
"""
    corner = ".lib /kit/cornerCAP.lib cap_wcs\n"
    assert stagebench.nominal_header(corner) == corner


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


def test_common_mode_move_reads_the_last_window_of_amplify():
    table = synthetic(1, 4, [0.1] * 4, [0.2] * 4)
    time = table["time"]
    # common mode rising 1 mV/ns in the second half of every period, when stage 1 amplifies
    local = (time - stagedeck.START) % stagedeck.PERIOD
    ramp = np.where(local >= stagedeck.PERIOD / 2, 1e6 * (local - stagedeck.PERIOD / 2), 0.0)
    ramp[time < stagedeck.START] = 0.0
    for sample in (0, 2):
        ramp = np.where(np.floor((time - stagedeck.START) / stagedeck.PERIOD) == sample, -ramp, ramp)
    table["v(outp)"] = table["v(outp)"] + ramp
    table["v(outn)"] = table["v(outn)"] + ramp
    moves = stagebench.common_mode_moves(table, 1, 4, 1.2, 8e-9)
    assert moves == pytest.approx([-8e-3, 8e-3, -8e-3, 8e-3], abs=2e-4)


def test_common_mode_move_fails_outside_the_record():
    table = synthetic(1, 2, [0.1] * 2, [0.2] * 2)
    with pytest.raises(ValueError):
        stagebench.common_mode_moves(table, 1, 6, 1.2, 8e-9)
    with pytest.raises(ValueError):
        stagebench.common_mode_moves(table, 1, 2, 1.2, 1e-6)
    del table["v(outn)"]
    with pytest.raises(KeyError):
        stagebench.common_mode_moves(table, 1, 2, 1.2, 8e-9)


def test_read_times_fall_before_the_next_stage_samples():
    table = synthetic(1, 4, [0.1] * 4, [0.0] * 4)
    edges, reads = stagebench.read_times(table, 1, 4, 1.2)
    assert len(edges) == len(reads) == 4
    # stage 1 samples on phi1e's fall and its residue is read just before phi2e falls, half a period on
    assert reads - edges == pytest.approx(np.full(4, stagedeck.PERIOD / 2 - 50e-12), abs=0.2e-9)


ONCE_GAIN = {"A": 1.95, "B": 1.90, "C": 1.23, "D": 1.22}


def once_record(leak=None, offset=None):
    """Warm-up, the single-read sequence and its closing sample, with ideal residues at digit +1, an
    offset per configuration and a known share of the previous residue in each."""
    leak = leak or {}
    offset = offset or {}
    sequence = [stagebench.STATIC[0]] * stagebench.WARMUP + stagebench.ONCE + [stagebench.ONCE_CLOSE]
    vin, vout = [], []
    previous = 0.0
    for config, level in sequence:
        residue = ONCE_GAIN[config] * level - 0.4 + offset.get(config, 0.0) + leak.get(config, 0.0) * previous
        vin.append(level)
        vout.append(residue)
        previous = residue
    ones = np.ones(len(sequence), dtype=bool)
    return sequence, np.array(vin), np.array(vout), ones


def test_once_reads_each_configuration_at_both_levels_once():
    assert sorted(stagebench.ONCE) == sorted((config, level) for config in solve.CONFIGS
                                             for level in stagebench.LEVELS)
    sequence = [stagebench.STATIC[0]] * stagebench.WARMUP + stagebench.ONCE + [stagebench.ONCE_CLOSE]
    reads = range(stagebench.WARMUP, stagebench.WARMUP + len(stagebench.ONCE))
    after = [(sequence[read - 1][0], sequence[read][0]) for read in reads]
    # the first read follows the warm-up in its own configuration and level, and only the first read of
    # B, C and D follows another configuration; C never follows D
    assert sequence[stagebench.WARMUP - 1] == sequence[stagebench.WARMUP]
    assert [previous == config for previous, config in after] == [True, True] + [False, True] * 3
    assert ("D", "C") not in after
    # the L0 reads of C and D, which carry C and D's larger residue, are neighbours
    low = [read for read in reads if sequence[read][0] in "CD" and sequence[read][1] == stagebench.LEVELS[0]]
    assert low[1] - low[0] == 1


def test_single_gains_known_answer():
    sequence, vin, vout, ones = once_record(offset={"A": 0.01, "B": -0.02, "C": 0.003, "D": 0.0})
    end = stagebench.WARMUP + len(stagebench.ONCE)
    found = stagebench.single_gains(vin, vout, ones, ones, sequence[:end], stagebench.WARMUP)
    assert found == pytest.approx(ONCE_GAIN, abs=1e-12)


def test_single_gains_memory_left_in_each_gain():
    # what the order's comment claims: memory cancels in A, B and D, and G_C keeps about -0.52 of its own
    leak = {name: 1e-3 for name in "ABCD"}
    sequence, vin, vout, ones = once_record(leak=leak)
    end = stagebench.WARMUP + len(stagebench.ONCE)
    found = stagebench.single_gains(vin, vout, ones, ones, sequence[:end], stagebench.WARMUP)
    moved = {name: found[name] / ONCE_GAIN[name] - 1 for name in "ABCD"}
    assert abs(moved["A"]) < 1e-8
    assert abs(moved["B"]) < 0.05 * leak["B"]
    assert abs(moved["D"]) < 0.05 * leak["D"]
    assert moved["C"] == pytest.approx(-0.52 * leak["C"], rel=0.1)


@pytest.mark.parametrize("garble", ["config twice", "mixed pair", "level twice", "short", "long", "record"])
def test_single_gains_fail_on_a_garbled_or_incomplete_sequence(garble):
    sequence, vin, vout, ones = once_record()
    first, end = stagebench.WARMUP, stagebench.WARMUP + len(stagebench.ONCE)
    sequence = sequence[:end]
    if garble == "config twice":
        sequence[first + 2:first + 4] = [("A", level) for _, level in sequence[first + 2:first + 4]]
    elif garble == "mixed pair":
        sequence[first + 4], sequence[first + 6] = sequence[first + 6], sequence[first + 4]
    elif garble == "level twice":
        sequence[first + 1] = sequence[first]
    elif garble == "short":
        sequence = sequence[:-2]
    elif garble == "long":
        sequence = sequence + [stagebench.ONCE_CLOSE]
    elif garble == "record":
        vin, vout = vin[:end - 1], vout[:end - 1]
    with pytest.raises(ValueError):
        stagebench.single_gains(vin, vout, ones, ones, sequence, first)


def test_single_gains_fail_on_a_flat_input():
    sequence, vin, vout, ones = once_record()
    end = stagebench.WARMUP + len(stagebench.ONCE)
    vin[stagebench.WARMUP + 1] = vin[stagebench.WARMUP]
    with pytest.raises(ValueError):
        stagebench.single_gains(vin, vout, ones, ones, sequence[:end], stagebench.WARMUP)


@pytest.mark.parametrize("side", ["high", "low"])
def test_single_gains_need_plus_one_at_every_read(side):
    sequence, vin, vout, ones = once_record()
    end = stagebench.WARMUP + len(stagebench.ONCE)
    for read in range(stagebench.WARMUP, end):
        bits = ones.copy()
        bits[read] = False
        high, low = (bits, ones) if side == "high" else (ones, bits)
        with pytest.raises(ValueError):
            stagebench.single_gains(vin, vout, high, low, sequence[:end], stagebench.WARMUP)
    # decisions outside the reads are not looked at
    bits = ones.copy()
    bits[:stagebench.WARMUP] = False
    assert stagebench.single_gains(vin, vout, bits, bits, sequence[:end], stagebench.WARMUP)


# amplifier gain, parasitic and output common mode of each stage, all different
STAGE_FIGURES = {1: (90.0, 1.5, 0.58), 2: (70.0, 2.0, 0.60), 3: (120.0, 1.1, 0.62)}
ONCE_DELTA = {"A": 0.3, "B": 0.5, "C": 0.35, "D": 0.6}


def stages_record(figures):
    """A three-stage deck's record: the shared phases and each stage's own vectors, residues from its
    own amplifier gain and parasitic, its output common mode rising 2 mV a period from its own level."""
    sequence = stagebench.ONCE_SEQUENCE
    vin = [level for _, level in sequence]
    table = {}
    for stage in stagedeck.STAGES:
        amplifier, parasitic, mode = figures[stage]
        gain = {name: solve.config_gain(name, amplifier, parasitic, ONCE_DELTA) for name in solve.CONFIGS}
        single = synthetic(stage, len(sequence), vin, [gain[config] * level - 0.4 for config, level in sequence])
        drift = mode - 0.6 + 2e-3 * (single["time"] - stagedeck.START) / stagedeck.PERIOD
        single["v(outp)"] = single["v(outp)"] + drift
        single["v(outn)"] = single["v(outn)"] + drift
        table["time"] = single["time"]
        for own, bare in zip(stagedeck.vectors(stagedeck.bench_prefix(stage)), stagedeck.vectors()):
            table[own] = single[bare]
    return table


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 1, 2)])
def test_measure_stages_once_reads_each_stage_from_its_own_vectors(monkeypatch, tmp_path, order):
    figures = {stage: STAGE_FIGURES[source] for stage, source in zip(stagedeck.STAGES, order)}
    table = stages_record(figures)
    decks = []
    monkeypatch.setattr(stagebench.spice, "run", lambda deck, *args: decks.append(deck) or "")
    monkeypatch.setattr(stagebench.spice, "preamble", lambda *args, **keywords: "")
    monkeypatch.setattr(stagebench.waves, "read_wrdata", lambda path: table)

    found = stagebench.measure_stages_once(tmp_path, None, None, ONCE_DELTA, 1.2)
    assert sorted(found) == list(stagedeck.STAGES)
    for stage, (amplifier, parasitic, mode) in figures.items():
        gain = {name: solve.config_gain(name, amplifier, parasitic, ONCE_DELTA) for name in solve.CONFIGS}
        assert found[stage]["gains"] == pytest.approx(gain, abs=1e-9)
        assert found[stage]["solution"].amplifier_gain == pytest.approx(amplifier, rel=1e-6)
        assert found[stage]["solution"].parasitic == pytest.approx(parasitic, rel=1e-5)
        assert found[stage]["error_pct"] == pytest.approx(0.0, abs=1e-6)
        assert "memory" not in found[stage] and "toggled" not in found[stage]
        # first read at sample WARMUP, last at WARMUP + 7, each read half a period or one after its edge
        first, last = found[stage]["common_mode"]
        assert last - first == pytest.approx(2e-3 * (len(stagebench.ONCE) - 1), abs=1e-6)
        assert mode + 2e-3 * stagebench.WARMUP < first < mode + 2e-3 * (stagebench.WARMUP + 1.5)
    # one deck for the three stages
    assert len(decks) == 1 and "* stages 1 to 3 gain sequence" in decks[0]


@pytest.mark.parametrize("missing", ["v(xbench2.outn)", "v(xbench3.dl)", "v(xbench1.inp)", "v(xbench2.phi1e)"])
def test_measure_stages_once_fails_on_a_missing_vector(monkeypatch, tmp_path, missing):
    table = stages_record(STAGE_FIGURES)
    del table[missing]
    monkeypatch.setattr(stagebench.spice, "run", lambda *args: "")
    monkeypatch.setattr(stagebench.spice, "preamble", lambda *args, **keywords: "")
    monkeypatch.setattr(stagebench.waves, "read_wrdata", lambda path: table)
    with pytest.raises(KeyError):
        stagebench.measure_stages_once(tmp_path, None, None, ONCE_DELTA, 1.2)


def test_stages_deck_holds_each_stage_deck_whole_in_its_own_subcircuit():
    lines = stagedeck.stages_deck("* nothing", stagebench.ONCE_SEQUENCE, 1.2).splitlines()
    for stage in stagedeck.STAGES:
        alone = stagedeck.sequence_deck("* nothing", stage, stagebench.ONCE_SEQUENCE, 1.2).splitlines()
        body = alone[alone.index("* nothing") + 1:alone.index(".option rshunt=1e10 klu")]
        begin = lines.index(f".subckt bench{stage}")
        assert lines[begin + 1:begin + 1 + len(body)] == body
        assert lines[begin + 1 + len(body)] == ".ends"
        assert lines[begin + 2 + len(body)] == f"xbench{stage} bench{stage}"
        # supplies, bias, ladder, phases and presets of its own
        for start in ("xbias ", "xladder ", "vphi1e ", "vpreset ", "vsupa ", "spresetcmfb ", "xdut ", "xload "):
            assert sum(line.startswith(start) for line in body) == 1
    # stage 2 samples on the opposite phases, and stage 3 drives a plain stage's input network
    duts = [line.split() for line in lines if line.startswith("xdut ")]
    assert [words[11:14] for words in duts] == [["phi1", "phi1e", "phi2"], ["phi2", "phi2e", "phi1"],
                                                 ["phi1", "phi1e", "phi2"]]
    assert [line.split()[-1] for line in lines if line.startswith("xload ")] == \
        ["stage_load", "stage_load", "stage_load_plain"]

    # one analysis, writing every stage's vectors under its own subcircuit
    assert sum(line.startswith(".tran ") for line in lines) == 1
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert written == [vector for stage in stagedeck.STAGES
                       for vector in stagedeck.vectors(f"xbench{stage}.")]
    assert "v(xbench2.outp)" in written and "v(xbench3.phi2e)" in written


def run_gainsolve(monkeypatch, capsys, tmp_path, seed):
    """benches/gainsolve.py with the stage benches replaced by a record of how they were called."""
    import importlib.util

    path = Path(__file__).resolve().parent.parent / "benches" / "gainsolve.py"
    spec = importlib.util.spec_from_file_location("gainsolve_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    delta = {name: 0.0 for name in solve.CONFIGS}
    gain = {name: solve.config_gain(name, 90.0, 1.5, delta) for name in solve.CONFIGS}
    called = []

    def once(*args):
        called.append(("once", "stages 1 to 3"))
        return {stage: {**stagebench.solved(gain, delta), "common_mode": (0.57 + 0.01 * stage, 0.60),
                        "reference_move": 1e-4 * stage}
                for stage in stagedeck.STAGES}

    def whole(stage, *args):
        called.append(("whole", stage))
        return {**stagebench.solved(gain, delta), "toggled": gain, "toggle_pct": 0.01, "toggle_cd_ppm": 20.0,
                "ratio_cd_toggled": gain["C"] / gain["D"], "memory": {name: 1e-5 for name in solve.CONFIGS},
                "common_mode": (0.61, 0.6101 - 0.0004 * (stage == 2)), "reference_move": 3e-4 / stage}

    monkeypatch.setattr(bench.spice, "environment", lambda: (tmp_path, tmp_path, tmp_path))
    plates = {"A": {1: 4, 2: 4, 3: 0, 4: 0}, "B": {1: 0, 2: 0, 3: 1, 4: 1},
              "C": {1: 4, 2: 4, 3: 0, 4: 1}, "D": {1: 4, 2: 4, 3: 1, 4: 1}}
    monkeypatch.setattr(bench.stagebench, "deltas", lambda *args: solve.Drawn(delta, plates))
    monkeypatch.setattr(bench.stagebench, "measure_stages_once", once)
    monkeypatch.setattr(bench.stagebench, "measure_stage", whole)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    monkeypatch.delenv("RADIX_SWEEP", raising=False)
    if seed:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    else:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    bench.main()
    return sorted(called), capsys.readouterr().out


def test_gainsolve_runs_a_mismatch_sample_once(monkeypatch, capsys, tmp_path):
    called, out = run_gainsolve(monkeypatch, capsys, tmp_path, "3")
    # one deck for the three stages, and the same lines for each as from three decks
    assert called == [("once", "stages 1 to 3")]
    assert "error_pct = 0.00000" in out
    for stage in stagedeck.STAGES:
        assert f"stage {stage}: output common mode {570 + 10 * stage:.2f} mV at the first read" in out
        for start in ("gains A", "R_AB", "solved"):
            assert f"stage {stage}: {start}" in out
    assert "memory_pct" not in out and "toggle_pct" not in out and "toggle_cd_ppm" not in out
    # the worst stage of each: stage 3's reference move, stage 1's common-mode drift
    assert "\nreference_move_mv = 0.3000\n" in out
    assert "\ncm_drift_mv = 20.0000\n" in out


def test_gainsolve_nominal_keeps_the_whole_bench(monkeypatch, capsys, tmp_path):
    called, out = run_gainsolve(monkeypatch, capsys, tmp_path, "")
    assert called == [("whole", 1), ("whole", 2), ("whole", 3)]
    for name in ("error_pct", "memory_pct", "toggle_pct", "toggle_cd_ppm"):
        assert f"\n{name} = " in out
    # stage 1's reference move, and the size of stage 2's drift, which is negative
    assert "\nreference_move_mv = 0.3000\n" in out
    assert "\ncm_drift_mv = 0.3000\n" in out


def bench_phases(period=stagedeck.PERIOD, samples=4, vddd=1.2, step=1e-12):
    """The bench's early phases as their pulse sources draw them, trapezoids on a 1 ps grid."""
    time = np.arange(0, stagedeck.START + (samples + 2) * period, step)
    width = stagedeck.early_width(period)
    edge = stagedeck.EDGE

    def pulse(delay):
        local = (time - delay) % period
        shape = np.interp(local, [0, edge, edge + width, 2 * edge + width, period], [0, 1, 1, 0, 0])
        return vddd * np.where(time >= delay, shape, 0.0)

    return {"time": time, "v(phi1e)": pulse(stagedeck.START), "v(phi2e)": pulse(stagedeck.START + period / 2)}


@pytest.mark.parametrize("stage", [1, 2])
def test_read_marks_match_the_reads_on_the_bench_phases(stage):
    table = bench_phases()
    for back in (0.0, 4e-9):
        _, reads = stagebench.read_times(table, stage, 4, 1.2, back=back)
        marks = stagedeck.read_marks(stage, 4, (back,))
        assert np.array(marks) == pytest.approx(reads, abs=2e-12)
    # the marks of several backs come sorted, the earliest first
    both = stagedeck.read_marks(stage, 2, (0.0, 8e-9))
    assert both == sorted(both) and both[1] - both[0] == pytest.approx(8e-9)


def reference_table():
    """A ladder record whose references sit 10 mV apart from 0.8 and 0.4 V, so that the idle levels
    follow them, with vcm 0.3 mV low from 1 us and t65 0.7 mV high from 2 us."""
    time = np.linspace(0, 3e-6, 301)
    refp, refn = np.full_like(time, 0.81), np.full_like(time, 0.41)
    return {
        "time": time,
        "v(refp)": refp,
        "v(refn)": refn,
        "v(vcm)": 0.61 - 0.3e-3 * (time >= 1e-6),
        "v(t55)": np.full_like(time, 0.56),
        "v(t65)": 0.66 + 0.7e-3 * (time >= 2e-6),
    }


def test_reference_move_is_read_against_the_idle_levels_at_the_reads():
    table = reference_table()
    assert stagebench.reference_move(table, [0.5e-6]) == pytest.approx(0.0, abs=1e-12)
    assert stagebench.reference_move(table, [0.5e-6, 1.5e-6]) == pytest.approx(0.3e-3, rel=1e-6)
    assert stagebench.reference_move(table, [1.5e-6, 2.5e-6]) == pytest.approx(0.7e-3, rel=1e-6)
    assert stagebench.reference_move(table, [2.5e-6, 1.5e-6]) == pytest.approx(0.7e-3, rel=1e-6)


@pytest.mark.parametrize("moves", [(0.3e-3, -0.9e-3), (-0.9e-3, 0.3e-3)])
def test_reference_move_takes_the_worst_tap_in_either_order(moves):
    table = reference_table()
    table["v(vcm)"] = 0.61 + moves[0] * (table["time"] >= 1e-6)
    table["v(t65)"] = 0.66 + moves[1] * (table["time"] >= 1e-6)
    assert stagebench.reference_move(table, [0.5e-6, 1.5e-6]) == pytest.approx(0.9e-3, rel=1e-6)


def test_reference_move_reads_with_a_prefix():
    table = {("time" if name == "time" else name.replace("v(", "v(xbench2.")): value
             for name, value in reference_table().items()}
    assert stagebench.reference_move(table, [2.5e-6], "xbench2.") == pytest.approx(0.7e-3, rel=1e-6)
    with pytest.raises(KeyError):
        stagebench.reference_move(table, [2.5e-6])


@pytest.mark.parametrize("name", ["v(refp)", "v(refn)", "v(vcm)", "v(t55)", "v(t65)"])
def test_reference_move_fails_on_a_missing_or_garbled_vector(name):
    table = reference_table()
    del table[name]
    with pytest.raises(KeyError):
        stagebench.reference_move(table, [1.5e-6])
    table = reference_table()
    table[name] = table[name].copy()
    table[name][150] = np.nan
    with pytest.raises(ValueError):
        stagebench.reference_move(table, [1.5e-6])


def test_reference_move_needs_reads_inside_the_record():
    with pytest.raises(ValueError):
        stagebench.reference_move(reference_table(), [])
    with pytest.raises(ValueError):
        stagebench.reference_move(reference_table(), [4e-6])


def test_common_mode_at_reads_the_mean_of_the_outputs():
    table = synthetic(1, 4, [0.1] * 4, [0.3, -0.2, 0.1, 0.0])
    table["v(outp)"] = table["v(outp)"] + 0.004
    table["v(outn)"] = table["v(outn)"] + 0.002
    _, reads = stagebench.read_times(table, 1, 4, 1.2)
    assert stagebench.common_mode_at(table, reads) == pytest.approx([0.603] * 4, abs=1e-12)
    with pytest.raises(ValueError):
        stagebench.common_mode_at(table, [1.0])
    del table["v(outn)"]
    with pytest.raises(KeyError):
        stagebench.common_mode_at(table, reads)
