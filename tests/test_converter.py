import numpy as np
import pytest

from radix import aperture, converter, stagedeck

PERIOD = stagedeck.PERIOD
FREQUENCY = 2.1875e6
AMPLITUDE = 0.377


def sine(time):
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * time + 0.3)


def stage1(vin):
    """Residue of an ideal 1.5-bit stage with a small offset, and its digit."""
    digit = np.where(vin > 0.1, 1, np.where(vin < -0.1, -1, 0))
    return 1.94 * vin - 0.39 * digit + 0.002, digit


def known_record(delay, samples=16):
    time = np.arange(0, (samples + 8) * PERIOD, 0.05e-9)
    opens = 2 * PERIOD + 23e-9 + PERIOD * np.arange(samples)
    residue, digit = stage1(sine(opens - delay))
    return [(time, sine(time), opens)], residue, digit


@pytest.mark.parametrize("delay", [0.45e-9, -0.3e-9])
def test_aperture_finds_a_known_delay_of_either_sign(delay):
    segments, residue, digit = known_record(delay)
    found, vin, (gain, dac, offset, left) = aperture.fit_aperture(segments, residue, digit)
    assert found == pytest.approx(delay, abs=2e-12)
    assert gain == pytest.approx(1.94, rel=1e-4)
    assert dac == pytest.approx(0.39, rel=1e-3)
    assert offset == pytest.approx(0.002, abs=1e-5)
    assert left < 2e-6
    assert vin == pytest.approx(sine(segments[0][2] - delay), abs=1e-5)


def test_aperture_fit_across_segments():
    first, residue1, digit1 = known_record(0.6e-9)
    time, signal, opens = first[0]
    later = opens + 3 * PERIOD
    residue2, digit2 = stage1(sine(later - 0.6e-9))
    segments = [first[0], (time, signal, later)]
    found, vin, fit = aperture.fit_aperture(segments, np.concatenate([residue1, residue2]),
                                            np.concatenate([digit1, digit2]))
    assert found == pytest.approx(0.6e-9, abs=2e-12)
    assert len(vin) == 2 * len(opens)


def test_a_wrong_instant_leaves_a_residue():
    segments, residue, digit = known_record(0.45e-9)
    time, signal, opens = segments[0]
    *_, left = aperture.fit_residue(aperture.inputs_at(segments, 0.0), residue, digit)
    # 2 MHz near full scale moves about 5 mV/ns
    assert 0.5e-3 < left < 3e-3


def test_aperture_fails_outside_the_span():
    segments, residue, digit = known_record(2.5e-9)
    with pytest.raises(ValueError):
        aperture.fit_aperture(segments, residue, digit)


def test_residue_fit_rejects_garbled_input():
    vin = np.linspace(-0.3, 0.3, 8)
    residue, digit = stage1(vin)
    assert aperture.fit_residue(vin, residue, digit)[0] == pytest.approx(1.94)
    with pytest.raises(ValueError):
        aperture.fit_residue(vin[:-1], residue, digit)
    with pytest.raises(ValueError):
        aperture.fit_residue(np.full(8, 0.1), residue, digit)
    residue[3] = np.nan
    with pytest.raises(ValueError):
        aperture.fit_residue(vin, residue, digit)


def converter_table(vddd=1.2, samples=4, lag=0.1e-9):
    """Phases, stage 1's reset control and residue as the converter deck writes them."""
    start = converter.START
    time = np.arange(0, start + (samples + 4) * PERIOD, 0.02e-9)
    local = (time - start) % PERIOD
    running = time >= start
    high = PERIOD / 2 - 1.5e-9
    phi1e = np.where(running & (local < high), vddd, 0.0)
    phi2e = np.where(running & (local >= PERIOD / 2) & (local < PERIOD / 2 + high), vddd, 0.0)
    rst = np.where(running & (local >= lag) & (local < high + lag), vddd, 0.0)
    # residue n is held from the fall of phi1e of sample n to that of the next
    index = np.floor((time - start - high) / PERIOD).astype(int)
    residue = np.where(index >= 0, 0.01 * (index + 1) * (-1.0) ** index, 0.0)
    return {"time": time, "v(xadc.phi1e)": phi1e, "v(xadc.phi2e)": phi2e, "v(xadc.x1.rst)": rst,
            "v(xadc.r1p)": 0.6 + residue / 2, "v(xadc.r1n)": 0.6 - residue / 2}, start, high


def test_stage1_record_reads_openings_and_residues():
    table, start, high = converter_table()
    edges = start + high + PERIOD * np.arange(2, 5)
    opens, residue = converter.stage1_record(table, 1.2, edges)
    assert opens - edges == pytest.approx(np.full(3, 0.1e-9), abs=0.03e-9)
    assert residue == pytest.approx([0.03, -0.04, 0.05])


def test_stage1_record_needs_its_nodes_and_openings():
    table, start, high = converter_table()
    edges = start + high + PERIOD * np.arange(2, 5)
    missing = dict(table)
    del missing["v(xadc.x1.rst)"]
    with pytest.raises(KeyError):
        converter.stage1_record(missing, 1.2, edges)
    # a reset that never falls near the sampling edge
    late, *_ = converter_table(lag=5e-9)
    with pytest.raises(ValueError):
        converter.stage1_record(late, 1.2, edges)


def test_a_chunk_that_stops_runs_again_at_the_fallback_limit(tmp_path, monkeypatch):
    limits = []

    def run(deck, folder, name):
        limits.append(deck.split(".tran")[1].split("\n")[0].split()[-1])
        if len(limits) == 1:
            (folder / "convert.log").write_text("doAnalyses: TRAN:  Timestep too small\nngspice CPU seconds = 12.5\n")
            raise RuntimeError("ngspice failed on convert")
        return "ngspice CPU seconds = 40.0\n"

    monkeypatch.setattr(converter.spice, "run", run)
    log, limit, stopped = converter.run_chunk("* x", 1.2, 0, tmp_path)
    assert limits == ["0.2n", "0.1n"]
    assert limit == converter.FALLBACK_LIMIT and stopped == 12.5


def test_a_chunk_that_fails_otherwise_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def run(deck, folder, name):
        calls.append(deck)
        (folder / "convert.log").write_text("Error: unknown subckt: adc\n")
        raise RuntimeError("ngspice failed on convert")

    monkeypatch.setattr(converter.spice, "run", run)
    with pytest.raises(RuntimeError):
        converter.run_chunk("* x", 1.2, 0, tmp_path)
    assert len(calls) == 1
