import re

import pytest

from radix import spice

PRINT = """Total iterations = 2251
Transient iterations = 2248
Accepted timepoints = 1125
Rejected timepoints = 0
Total analysis time (seconds) = 0.00873523
Transient analysis time = 0.00817376
"""


def test_cost_reads_transient_time_and_points():
    assert spice.cost(PRINT) == (pytest.approx(0.00817376), 1125)


@pytest.mark.parametrize("log", ["", PRINT.replace("Accepted", "Rejected"), PRINT + PRINT,
                                 PRINT.replace("0.00817376", "nan-ish")])
def test_cost_fails_on_a_missing_or_garbled_print(log):
    with pytest.raises(ValueError):
        spice.cost(log)


def test_converter_deck_prints_its_cost():
    from radix import converter
    deck = converter.deck("* nothing", 1.2, chunk=1)
    assert "rusage all" in deck and "meas tran supply_current" in deck
    assert deck.index("meas tran") < deck.index("rusage all") < deck.index("wrdata")
    assert converter.periods() == converter.WARMUP + converter.RECORD // converter.CHUNKS + converter.LATENCY


def test_cpu_seconds_reads_the_line_that_run_adds():
    assert spice.cpu_seconds(PRINT + f"\n{spice.CPU_LABEL} = 12.500\n") == pytest.approx(12.5)


@pytest.mark.parametrize("log", [PRINT, PRINT + f"{spice.CPU_LABEL} = 1.0\n{spice.CPU_LABEL} = 2.0\n",
                                 PRINT + f"{spice.CPU_LABEL} = fast\n"])
def test_cpu_seconds_fails_on_a_missing_doubled_or_garbled_line(log):
    with pytest.raises(ValueError):
        spice.cpu_seconds(log)


def test_run_records_the_cpu_time_of_a_run_that_burns_some(tmp_path):
    # a transient of a 1 ohm resistor: 200,000 points take a measurable fraction of a second
    deck = """* cpu time of a run
v1 a 0 sin(0 1 1meg)
r1 a 0 1
.option interp
.tran 1n 200u 0 1n
.control
run
rusage all
.endc
.end
"""
    log = spice.run(deck, tmp_path, "burn")
    seconds = spice.cpu_seconds(log)
    # run alone, the CPU time is close to the elapsed time that ngspice prints for its analysis
    elapsed = float(re.search(r"Total analysis time \(seconds\) = (\S+)", log).group(1))
    assert elapsed > 0.2
    assert 0.6 * elapsed < seconds < 1.5 * elapsed + 0.2
    assert (tmp_path / "burn.log").read_text() == log
    assert not (tmp_path / "burn.out").exists()


def test_run_raises_on_a_deck_that_fails(tmp_path):
    with pytest.raises(RuntimeError):
        spice.run("* broken\nr1 a 0\n.tran 1n 10n\n.end\n", tmp_path, "broken")


def test_converter_deck_sets_its_step_limit_and_tolerance_after_the_header():
    from radix import converter
    deck = converter.deck(".include header.spice", 1.2)
    assert deck.index(".include header.spice") < deck.index(".option reltol=0.001") < deck.index(".tran")
    assert ".tran 1n 1.6e-06 0 0.2n" in deck
    # power-up runs before the step limit applies, with steady supplies
    assert deck.index("optran 0 0 0 2n 2u 10n") < deck.index("\nrun")
    assert "vsupa supa 0 {vdd}" in deck and "pwl" not in deck
    assert ".option reltol=0.0001" in converter.deck("* x", 1.2, reltol=1e-4)
