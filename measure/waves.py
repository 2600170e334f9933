import numpy as np


def load_wrdata(path, names):
    """Columns of an ngspice wrdata file as a dict of time and one array a name."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not increasing")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be equal-length arrays of two points or more")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def read_named(path, names):
    """Time and one wave a name from an ngspice wrdata file written with
    wr_singlescale and wr_vecnames, its header naming time and the waves."""
    with open(path) as handle:
        header = handle.readline().split()
    if [name.lower() for name in header] != ["time"] + [name.lower() for name in names]:
        raise ValueError(f"{path}: header {header} does not name time and {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} is not a time column and {len(names)} waves")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1:].T
