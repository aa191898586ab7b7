import re
from pathlib import Path

import pytest

CELLS = sorted((Path(__file__).resolve().parent.parent / "cells").glob("*.spice"))


def instances(text):
    """Element lines with continuations joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def shared_draw(lines):
    """cap_cmim instances that carry m: their copies would share one mismatch draw."""
    return [line for line in lines if re.search(r"\bcap_cmim\b", line, re.IGNORECASE)
            and re.search(r"\bm\s*=", line, re.IGNORECASE)]


def test_cells_exist():
    assert len(CELLS) >= 10


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_no_multiplied_mim_units(path):
    assert shared_draw(instances(path.read_text())) == []


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_no_ideal_elements(path):
    ideal = [line for line in instances(path.read_text()) if line[0].lower() in "vieghbfl"]
    assert ideal == []


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_one_subcircuit_named_as_the_file(path):
    names = re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE)
    assert names == [path.stem]


def test_the_check_catches_m():
    planted = instances("xc1 a b cap_cmim w=5.77u l=5.77u m=4\nxc2 a b cap_cmim w=5.77u l=5.77u\n")
    assert len(shared_draw(planted)) == 1
    assert shared_draw(instances("xr a b vss rppd w=1u l=2u m=2\n")) == []
