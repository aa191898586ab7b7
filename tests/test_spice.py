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
