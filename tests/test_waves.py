import numpy as np
import pytest

from radix import waves


def write(path, text):
    path.write_text(text)
    return path


def test_read_and_edges(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    clock = np.where((time % 4e-9) < 2e-9, 1.2, 0.0)
    rows = "\n".join(f"{t:.6e} {c:.6e} {t * 1e8:.6e}" for t, c in zip(time, clock))
    table = waves.read_wrdata(write(tmp_path / "w.txt", "time v(clk) v(ramp)\n" + rows + "\n"))
    falls = waves.crossings(table["time"], table["v(clk)"], 0.6, "fall")
    rises = waves.crossings(table["time"], table["v(clk)"], 0.6, "rise")
    assert falls[0] == pytest.approx(1.95e-9, abs=1e-12)
    assert rises[0] == pytest.approx(3.95e-9, abs=1e-12)
    assert waves.value_at(table["time"], table["v(ramp)"], [2.5e-9])[0] == pytest.approx(0.25)
    assert list(waves.first_after(rises, [0.0, 4e-9])) == pytest.approx([3.95e-9, 7.95e-9])


def test_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "a.txt", "1 2 3\n4 5 6\n"))
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "b.txt", "time v(a)\n0 1 2\n1 2 3\n"))
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "c.txt", "time v(a)\n0 nan\n1 2\n"))
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "missing.txt")


def test_outside_record_fails():
    with pytest.raises(ValueError):
        waves.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])
    with pytest.raises(ValueError):
        waves.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")
