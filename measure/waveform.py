import numpy as np
from scipy.integrate import trapezoid


class MeasureError(Exception):
    pass


# EDGES

def rising_edges(time, signal, level, hysteresis):
    """Times where signal rises through level, interpolated between samples.

    level and hysteresis can be scalars or arrays. A rise counts only once the
    signal has gone from below level - hysteresis to above level + hysteresis.
    """
    offset = signal - level
    state = np.where(offset > hysteresis, 1, np.where(offset < -hysteresis, -1, 0))
    held = np.where(state != 0, np.arange(state.size), 0)
    state = state[np.maximum.accumulate(held)]

    settled = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1
    crossings = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0)) + 1
    index = crossings[np.searchsorted(crossings, settled, side="right") - 1]

    before, after = offset[index - 1], offset[index]
    fraction = -before / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def enable_time(time, enable, vbat):
    edges = rising_edges(time, enable, vbat / 2, 0.1 * vbat)
    if edges.size == 0:
        raise MeasureError("no rising edge on en")
    return edges[0]


def clock_edges(time, clock, vbat, start):
    edges = rising_edges(time, clock, vbat / 2, 0.1 * vbat)
    return edges[edges > start]


def cycle_start(edges, cycle):
    """Start of the given clock cycle, counting the first cycle as 1."""
    if edges.size < cycle:
        raise MeasureError(f"{edges.size} clock cycles, need at least {cycle}")
    return edges[cycle - 1]


def period(edges):
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges")
    return float(np.median(np.diff(edges)))


# BURSTS

def burst_starts(pulses, clock_period):
    """First pulse of each group whose pulses are at most 1.5 periods apart."""
    if pulses.size == 0:
        return pulses
    gap = np.diff(pulses) > 1.5 * clock_period
    return pulses[np.concatenate(([True], gap))]


# WINDOWS

def window(time, signal, start, stop):
    """Samples between start and stop, with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([ends[0]], signal[inside], [ends[1]]))
    return times, values


def integral(time, signal, start, stop):
    times, values = window(time, signal, start, stop)
    return float(trapezoid(values, times))


def mean(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def peak(time, signal, start, stop):
    """Largest value in the window and its time."""
    times, values = window(time, signal, start, stop)
    index = int(np.argmax(values))
    return float(values[index]), float(times[index])
