# ------------------------------------------------------------------------------
# sqmeasure.py: waveform measurements shared by the benches
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _samples(name, values, minimum=1):
    """A finite 1-D float array of at least minimum samples, or MeasureError."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from error
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: a value that is not a finite number")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a number ({error})") from error
    if not np.isfinite(number):
        raise MeasureError(f"{name}: not a finite number")
    return number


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
    time = _samples("time", time, 2)
    value = _samples("value", value, 2) - _number("level", level)
    if time.shape != value.shape:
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


# ------------------------------------------------------------------------------
# Phase against a reference
# ------------------------------------------------------------------------------

def phase_at_edges(time, value, ref_edges, period, level=0.0):
    """Delay from each reference edge to the next rising crossing of value, unwrapped, in s.

    period is the period of value. Its crossings move by one period when a drift carries them
    past a reference edge, so such jumps are taken out and a steady drift reads as a line.
    """
    period = _number("period", period)
    if period <= 0:
        raise MeasureError(f"period {period:g} s is not positive")
    ref_edges = _samples("ref_edges", ref_edges, 1)
    if np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("reference edges must be strictly increasing")
    rising = crossings(time, value, level, "rise")

    index = np.searchsorted(rising, ref_edges, side="right")
    if np.any(index >= rising.size):
        missing = ref_edges[index >= rising.size][0]
        raise MeasureError(f"no rising crossing after the reference edge at {missing:g} s")
    offsets = rising[index] - ref_edges
    if np.any(offsets > 1.5 * period):
        late = ref_edges[offsets > 1.5 * period][0]
        raise MeasureError(f"no rising crossing within 1.5 periods of the edge at {late:g} s")

    wraps = np.round(np.diff(offsets) / period)
    offsets[1:] -= period * np.cumsum(wraps)
    return offsets


def drift(offsets, count=20):
    """Peak-to-peak of the last count offsets."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 2:
        raise MeasureError(f"count must be an integer of two or more, got {count!r}")
    offsets = _samples("offsets", offsets, count)
    last = offsets[-count:]
    return float(last.max() - last.min())


def step_response(offsets, step_index, step):
    """Offsets from step_index on, less their mean before it, as a share of the step."""
    offsets = _samples("offsets", offsets, 2)
    step = _number("step", step)
    if step == 0:
        raise MeasureError("step is zero")
    if isinstance(step_index, bool) or not isinstance(step_index, (int, np.integer)):
        raise MeasureError(f"step_index must be an integer, got {step_index!r}")
    if not 1 <= step_index < offsets.size:
        raise MeasureError(f"step_index {step_index} leaves no cycle before or after the step")
    before = offsets[:step_index].mean()
    return (offsets[step_index:] - before) / step


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def mean_power(time, i_supply, vdd, t_from, t_to):
    """Mean power in W, -vdd * i_supply over [t_from, t_to], as ngspice's source current is negative while delivering."""
    time = _samples("time", time, 2)
    current = _samples("i_supply", i_supply, 2)
    if current.shape != time.shape:
        raise MeasureError("time and i_supply must be equal arrays")
    if np.ndim(vdd) == 0:
        voltage = np.full(time.shape, _number("vdd", vdd))
    else:
        voltage = _samples("vdd", vdd, 2)
        if voltage.shape != time.shape:
            raise MeasureError("vdd must be a number or an array equal to time")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    t_from = _number("t_from", t_from)
    t_to = _number("t_to", t_to)
    if not time[0] <= t_from < t_to <= time[-1]:
        raise MeasureError(f"window {t_from:g} to {t_to:g} s is empty or outside "
                           f"{time[0]:g} to {time[-1]:g} s")

    # window ends interpolated, so the result does not depend on where samples fall
    power = -voltage * current
    inside = (time > t_from) & (time < t_to)
    window_time = np.concatenate(([t_from], time[inside], [t_to]))
    window_power = np.concatenate(([np.interp(t_from, time, power)], power[inside],
                                   [np.interp(t_to, time, power)]))
    energy = np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time))
    return float(energy / (t_to - t_from))


# ------------------------------------------------------------------------------
# Harmonics
# ------------------------------------------------------------------------------

def harmonic(time, value, start, stop, frequency):
    """Complex amplitude of value at frequency over [start, stop], as a cos(wt + phi) -> a e^(j phi).

    The window should hold a whole number of periods of frequency, or the other components
    leak into the result.
    """
    time = _samples("time", time, 2)
    value = _samples("value", value, 2)
    if time.shape != value.shape:
        raise MeasureError("time and value must be equal arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    frequency = _number("frequency", frequency)
    start = _number("start", start)
    stop = _number("stop", stop)
    if frequency <= 0:
        raise MeasureError(f"frequency {frequency:g} Hz is not positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty or outside "
                           f"{time[0]:g} to {time[-1]:g} s")

    # window ends interpolated, so the result does not depend on where samples fall
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside],
                                   [np.interp(stop, time, value)]))
    product = window_value * np.exp(-2j * np.pi * frequency * window_time)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(window_time))
    return complex(2 * integral / (stop - start))
