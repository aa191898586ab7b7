from pathlib import Path

import pytest

from radix import stagedeck


def test_pwl_holds_and_steps():
    text = stagedeck.pwl([(0.0, 0.1), (1e-6, 0.1), (2e-6, 0.3)], edge=1e-9)
    assert text == "pwl(0 0.1 2e-06 0.1 2.001e-06 0.3)"


@pytest.mark.parametrize("stage, cell", [(1, "stage_load"), (2, "stage_load"), (3, "stage_load_plain")])
def test_load_is_the_next_stage_input_network(stage, cell):
    deck = stagedeck.sequence_deck("* nothing", stage, [("A", 0.16)], 1.2)
    load = [line.split() for line in deck.splitlines() if line.startswith("xload")]
    assert len(load) == 1 and load[0][-1] == cell
    ports = (Path(__file__).resolve().parent.parent / "cells" / f"{cell}.spice").read_text().split("\n")[0].split()[2:]
    assert len(load[0]) - 2 == len(ports)
    # the next stage samples in this stage's amplify phase
    assert load[0][1 + ports.index("ps")] == stagedeck.phases(stage)[2]


def test_sequence_deck_sets_up_before_the_run_and_writes_the_extra_vectors():
    deck = stagedeck.sequence_deck("* nothing", 1, [("A", 0.16)], 1.2, setup="alter @n.x.n1[delvto] = 0.001",
                                   saved=("v(xdut.sump)",))
    lines = deck.splitlines()
    assert lines.index("alter @n.x.n1[delvto] = 0.001") == lines.index("run") - 1
    written = next(line for line in lines if line.startswith("wrdata")).split()
    assert written[2:] == list(stagedeck.SEQUENCE_VECTORS) + ["v(xdut.sump)"]
    plain = stagedeck.sequence_deck("* nothing", 1, [("A", 0.16)], 1.2).splitlines()
    assert plain[plain.index("run") - 1].startswith("optran")


def test_ladder_taps_are_held_through_the_power_up_only():
    bench = stagedeck.supplies().splitlines()
    whole = stagedeck.supplies(clock="converter").splitlines()
    for name, fraction in stagedeck.TAPS.items():
        assert f"spreset{name} {name} preset{name} preset 0 presetswitch" in bench
        assert f"spreset{name} xadc.{name} preset{name} preset 0 presetswitch" in whole
        assert f"bpreset{name} preset{name} 0 v = v(refn) + {fraction:g} * (v(refp) - v(refn))" in bench
    assert stagedeck.TAPS["vcm"] == 0.5 and stagedeck.TAPS["t65"] - stagedeck.TAPS["t55"] == 0.25
    # released well before the first clock edge
    control = next(line for line in bench if line.startswith("vpreset")).split("(")[1].split()
    assert float(control[0]) == 1 and float(control[1]) == 0
    assert float(control[2].rstrip("n")) * 1e-9 + 2e-9 < stagedeck.START / 2


def test_vectors_carry_the_prefix():
    assert stagedeck.vectors() == stagedeck.SEQUENCE_VECTORS
    assert stagedeck.vectors("xbench1.")[:3] == ("v(xbench1.inp)", "v(xbench1.inn)", "v(xbench1.outp)")


def test_mark_source_puts_a_corner_at_every_mark():
    text = stagedeck.mark_source([3e-7, 1e-7, 1e-7])
    source = text.splitlines()[0]
    assert source == "vmark mark 0 pwl(0 0 1e-07 1 3e-07 0)"
    assert stagedeck.mark_source([]) == ""
    with pytest.raises(ValueError):
        stagedeck.mark_source([0.0, 1e-7])
    deck = stagedeck.sequence_deck("* nothing", 1, [("A", 0.16)], 1.2, marks=[1e-7])
    assert "vmark mark 0 pwl(0 0 1e-07 1)" in deck.splitlines()


@pytest.mark.parametrize("stage", [1, 3])
def test_sequence_deck_holds_the_amplifier_cmfb_at_its_refresh_level_through_the_power_up(stage):
    lines = stagedeck.sequence_deck("* nothing", stage, [("A", 0.16)], 1.2).splitlines()
    assert f"spresetcmfb xdut.xota.cmfb ib{stage} preset 0 presetswitch" in lines
    # the same switch control as the ladder's taps, released before the first clock
    assert any(line.startswith("vpreset preset 0 pulse(1 0 10n") for line in lines)


def test_warm_end_leaves_two_periods_at_the_read_tolerance():
    period = stagedeck.PERIOD
    assert stagedeck.warm_end(1, 10) == pytest.approx(stagedeck.START + 8 * period - period / 4)
    assert stagedeck.warm_end(2, 10) == pytest.approx(stagedeck.START + 8.5 * period - period / 4)
    assert stagedeck.warm_end(1, 2) == 0.0


def test_transient_loosens_the_warm_up_and_restores_the_read_tolerance():
    plain = stagedeck.transient(1e-6, 10e-9, "out.txt", "v(a)")
    assert "stop when" not in plain and "resume" not in plain
    lines = stagedeck.transient(1e-6, 10e-9, "out.txt", "v(a)", warm=0.4e-6).splitlines()
    body = lines[lines.index(stagedeck.POWER_UP) + 1:]
    assert body[:6] == [f"option {stagedeck.WARM_OPTIONS}", "stop when time > 4e-07", "run", "delete all",
                        f"option {stagedeck.READ_OPTIONS}", "resume"]
    assert body[6].startswith("wrdata out.txt")
    for warm in (-1e-9, 0.0 + 2e-6):
        with pytest.raises(ValueError):
            stagedeck.transient(1e-6, 10e-9, "out.txt", "v(a)", warm=warm)


def test_read_tolerance_is_the_configuration_s():
    import tomllib
    from pathlib import Path
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "adc.toml").read_text())
    options = config["spice"]["options"].split()
    assert stagedeck.READ_OPTIONS in options
    assert stagedeck.WARM_OPTIONS.split("=")[0] == stagedeck.READ_OPTIONS.split("=")[0]


def test_sequence_deck_warms_up_loosely_only_when_asked():
    sequence = [("A", 0.16)] * 12
    assert "stop when" not in stagedeck.sequence_deck("* nothing", 1, sequence, 1.2)
    deck = stagedeck.sequence_deck("* nothing", 1, sequence, 1.2, warmup=10)
    assert f"stop when time > {stagedeck.warm_end(1, 10):.9g}" in deck
