import numpy as np


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path}: no vector names in the first line")
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise ValueError(f"{path}: {rows.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: values that are not finite")
    return {name: rows[:, index] for index, name in enumerate(header)}


def crossings(time, signal, level, edge):
    """Times where signal crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    """Signal interpolated at the given times, which must lie inside the record."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise ValueError("a requested time lies outside the record")
    return np.interp(when, time, signal)


def first_after(edges, times):
    """For each time, the first edge strictly after it."""
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= len(edges)):
        raise ValueError("no edge after a requested time")
    return edges[index]
