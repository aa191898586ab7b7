import pytest

from radix import fingers

EXTRACTED = """.subckt cell a b c vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.3p pd=1u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=3u l=0.18u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
Cw0 a b 1e-15
.ends
.subckt other a b vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.7p ps=4u w=2u l=0.13u pre_layout=0
.ends
"""


def test_parallel_fingers_merge_with_areas_on_their_own_side():
    merged = fingers.merge_fingers(EXTRACTED).splitlines()
    first = merged[1].split()
    assert first[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    sizes = dict(word.split("=") for word in first[6:])
    assert sizes["w"] == "4u" and sizes["ng"] == "2" and sizes["l"] == "0.13u"
    # X1 runs b to a, so its source area 0.5p joins X0's drain area 0.4p
    assert sizes["ad"] == "0.9p" and sizes["as"] == "1p"
    assert sizes["pd"] == "5u" and sizes["ps"] == "5u"
    assert sizes["pre_layout"] == "0"


def test_other_lengths_gates_and_subcircuits_stay_apart():
    merged = fingers.merge_fingers(EXTRACTED)
    names = [line.split()[0] for line in merged.splitlines() if line.startswith("X")]
    assert names == ["X0", "X2", "X3", "X0"]
    assert "Cw0 a b 1e-15" in merged


def test_a_schematic_device_stays_as_it_is():
    text = EXTRACTED.replace("w=2u l=0.13u pre_layout=0\nX2", "w=2u l=0.13u\nX2")
    merged = fingers.merge_fingers(text)
    assert text.splitlines()[2] in merged.splitlines()
    assert "w=2u l=0.13u ng=1" in merged.splitlines()[1]


def test_a_missing_size_fails():
    with pytest.raises(ValueError):
        fingers.merge_fingers(EXTRACTED.replace("w=3u l=0.18u", "l=0.18u"))
