import os

import numpy as np


def read_wrdata(path):
    # ngspice wrdata with wr_singlescale and wr_vecnames: one header line, then columns
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise ValueError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None

    if not header or header[0].lower() != "time":
        raise ValueError(f"{path}: first column is not time")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def crossings(time, value, level, edge="rise"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")

    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    # linear interpolation between the two samples around each crossing
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _enough(edges, count):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < count:
        raise ValueError(f"need at least {count} edges, got {edges.size}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not in increasing order")
    return edges


def periods(edges):
    return np.diff(_enough(edges, 2))


def frequency(edges):
    edges = _enough(edges, 2)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def tie(edges):
    # error of each edge against the least-squares ideal clock
    edges = _enough(edges, 3)
    index = np.arange(len(edges))
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("need at least two values")
    return float(values.max() - values.min())
