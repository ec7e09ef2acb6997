# ------------------------------------------------------------------------------
# sqmeasure.py: waveform measurements shared by the benches
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: array} plus 'time'.

    wrdata writes a (time, value) pair of columns for each vector, in the order given to it.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few rows or a value that is not a number")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

def crossings(time, value, level=0.0, edge="rise"):
    """Times where value crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more samples")
    if edge == "rise":
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    share = value[index] / (value[index] - value[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, t_from=0.0, level=0.0, minimum_edges=5):
    """Mean frequency from the rising crossings after t_from."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= t_from]
    if edges.size < minimum_edges:
        raise MeasureError(f"only {edges.size} rising edges after {t_from:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])
