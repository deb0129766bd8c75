"""Waveform reading and the measurements that the benches print."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path, columns=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise MeasurementError(f"{path}: empty, or no header line")
    names = [name.lower() for name in lines[0].split()]
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time goes backwards")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or ():
        if name.lower() not in table:
            raise MeasurementError(f"{path}: no column {name!r}")
    return table


def _crossing(t, x, y, index):
    """Interpolate the instant between samples index-1 and index where x meets y."""
    before = x[index - 1] - y[index - 1]
    after = x[index] - y[index]
    if after == before:
        return t[index]
    share = before / (before - after)
    return t[index - 1] + share * (t[index] - t[index - 1])


def value_at(t, x, instant):
    """Linear interpolation of x at one instant inside the record."""
    if instant < t[0] or instant > t[-1]:
        raise MeasurementError(f"instant {instant:g} s outside the record {t[0]:g} to {t[-1]:g} s")
    return float(np.interp(instant, t, x))


def ready_threshold_rise(t, out, ready, start=None):
    """Value of OUT at the first instant after the start at which READY exceeds OUT / 2."""
    t, out, ready = (np.asarray(a, dtype=float) for a in (t, out, ready))
    start = t[0] if start is None else start
    hits = np.nonzero((t > start) & (ready > out / 2))[0]
    if hits.size == 0:
        return None
    index = int(hits[0])
    instant = max(_crossing(t, ready, out / 2, index), start)
    return float(np.interp(instant, t, out))


def ready_threshold_fall(t, out, ready, after):
    """Value of OUT at the first instant after a given time at which READY falls below OUT / 2."""
    t, out, ready = (np.asarray(a, dtype=float) for a in (t, out, ready))
    hits = np.nonzero((t > after) & (ready < out / 2))[0]
    if hits.size == 0:
        return None
    index = int(hits[0])
    instant = max(_crossing(t, ready, out / 2, index), after)
    return float(np.interp(instant, t, out))


def first_rise_through(t, x, level):
    """First instant at which x rises through a level, or None."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    hits = np.nonzero(x >= level)[0]
    if hits.size == 0:
        return None
    index = int(hits[0])
    if index == 0:
        return float(t[0])
    return float(_crossing(t, x, np.full_like(x, level), index))


def crossing_after(t, x, level, rising, after):
    """First instant after a given time at which x crosses a level upwards (or downwards), or None.

    A signal that is already beyond the level at that time must first come back across it.
    """
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    beyond = x >= level if rising else x <= level
    entering = np.nonzero((t[1:] > after) & beyond[1:] & ~beyond[:-1])[0]
    if entering.size == 0:
        return None
    index = int(entering[0]) + 1
    return max(float(_crossing(t, x, np.full_like(x, level), index)), after)


def _window(t, x, start, stop):
    """Samples of x between two instants, with interpolated end points."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s outside the record or empty")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return times, values


def _integrate_positive(times, values):
    """Exact integral of max(values, 0) for a piecewise-linear signal."""
    total = 0.0
    for (t0, t1), (v0, v1) in zip(zip(times[:-1], times[1:]), zip(values[:-1], values[1:])):
        width = t1 - t0
        if v0 >= 0 and v1 >= 0:
            total += 0.5 * (v0 + v1) * width
        elif v0 > 0 > v1:
            total += 0.5 * v0 * width * v0 / (v0 - v1)
        elif v1 > 0 > v0:
            total += 0.5 * v1 * width * v1 / (v1 - v0)
    return total


def period_average(t, x, stop, period, count):
    """Average of x over a whole number of periods that end at stop."""
    if count < 1:
        raise MeasurementError("at least one period is needed")
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    start = stop - count * period
    times, values = _window(t, x, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def reverse_charge(t, current, start, stop):
    """Charge carried by the negative part of a current between two instants."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    times, values = _window(t, current, start, stop)
    return _integrate_positive(times, -values)


def settled_change(t, x, span, period):
    """Change of the one-period mean of x over the last span of the record, ripple aside."""
    t = np.asarray(t, dtype=float)
    stop = t[-1]
    last = period_average(t, x, stop, period, 1)
    earlier = period_average(t, x, stop - span, period, 1)
    return abs(last - earlier)


def figure_line(name, value):
    """One figure as signoff reads it."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no value")
    return f"{name} = {value:.6g}"
