"""Oscillator figures from CLK and VIN."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from firkick import probes
from firkick.waveform import MeasurementError, figure_line, first_rise_through, read_wrdata

HIGH = 0.9
MIDDLE = 0.5
LOW = 0.1
GENERATOR_START = 0.25
# Periods at the end of the record over which the supply power is averaged
POWER_PERIODS = 2


def _check_signals(time, clk, vin, current=None):
    """Arrays of equal length, finite, with time rising."""
    arrays = [np.asarray(a, dtype=float) for a in (time, clk, vin)]
    if current is not None:
        arrays.append(np.asarray(current, dtype=float))
    length = arrays[0].size
    if length < 2:
        raise MeasurementError("fewer than two samples")
    if any(a.ndim != 1 or a.size != length for a in arrays):
        raise MeasurementError("time, CLK, VIN and the current differ in length")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasurementError("time does not rise")
    return arrays


def _instant(time, excess, index):
    """Instant between samples index-1 and index at which excess passes zero."""
    before, after = excess[index - 1], excess[index]
    if after == before:
        return float(time[index])
    share = before / (before - after)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def _level_edges(time, clk, vin, first):
    """Edges of CLK from sample first on, as a comparator with its thresholds at 0.1 and 0.9 VIN
    sees them.

    Each edge is (index of the middle crossing, rising). An edge is the last crossing of 0.5 VIN
    before CLK reaches the far level; a crossing that is not followed by the far level is no edge.
    Also returns every crossing of 0.5 VIN as indices.
    """
    middle = clk - MIDDLE * vin
    side = middle >= 0
    crossings = first + np.nonzero(side[first + 1:] != side[first:-1])[0] + 1
    level = np.zeros(clk.size, dtype=int)
    level[clk >= HIGH * vin] = 1
    level[clk <= LOW * vin] = -1
    level[:first] = 0
    marked = np.nonzero(level)[0]
    changes = marked[1:][level[marked[1:]] != level[marked[:-1]]]
    edges = []
    for index in changes:
        before = crossings[crossings <= index]
        edges.append((int(before[-1]), bool(level[index] > 0)))
    return edges, crossings


def _edge_time(time, clk, vin, crossing, rising):
    """Time from 0.1 to 0.9 VIN (or 0.9 to 0.1) around one middle crossing."""
    near = clk - LOW * vin
    far = clk - HIGH * vin
    if rising:
        start_side, end_side = near <= 0, far >= 0
    else:
        start_side, end_side = far >= 0, near <= 0
    starts = np.nonzero(start_side[:crossing])[0]
    ends = crossing + np.nonzero(end_side[crossing:])[0]
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError(f"edge at {time[crossing]:g} s has no 10 or 90 % crossing")
    first_excess = near if rising else far
    last_excess = far if rising else near
    begin = _instant(time, first_excess, int(starts[-1]) + 1)
    end = _instant(time, last_excess, int(ends[0]))
    return end - begin


def _mean_over(time, values, start, stop):
    """Mean of a piecewise-linear signal between two instants inside the record."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, times) / (stop - start))


def measure(time, clk, vin, start, current=None):
    """Figures of an oscillator's CLK against its own supply VIN.

    start is the generator's time at 0.25 V; no edge before it is read. current, if given, is
    the oscillator's supply current (positive into the oscillator).

    Full swing means CLK at or above 0.9 VIN and at or below 0.1 VIN, taken at each instant's
    VIN. The first full-swing period runs from the first rising edge (from a low at or below
    0.1 VIN) to the next one. Every figure but the start-up time is taken over the first
    full-swing period and all that follow:

    period_us: the longest period, rising edge to rising edge; a record that ends long after its
        last rising edge makes that open interval count too, so a stalled CLK is a long period
    half_period_min_us: the shortest time between two edges
    duty_pct: the duty of the period farthest from 50 %
    extra_edges: crossings of 0.5 VIN that are no edge; one that the end of the record cuts
        short is not counted
    startup_us: from start to the end of the first full-swing period
    edge_us: the longest 10 to 90 % edge, rising or falling
    power_nw: mean of VIN times current over the last two whole periods (one if only one)
    full_swing_periods: the number of whole full-swing periods

    A record with no whole full-swing period gives full_swing_periods and, as period_us, the time
    from its one rising edge (or from start) to its end, which the period cannot be shorter than.
    """
    time, clk, vin, *rest = _check_signals(time, clk, vin, current)
    if not np.isfinite(start) or start >= time[-1]:
        raise MeasurementError(f"start {start:g} s is not inside the record")
    first = int(np.searchsorted(time, start))
    edges, crossings = _level_edges(time, clk, vin, first)

    # first rising edge
    while edges and not edges[0][1]:
        edges.pop(0)
    rises = [index for index, rising in edges if rising]

    # Bound the period from below when no whole period fits, so that a stalled CLK fails by value.
    if len(rises) < 2:
        since = _instant(time, clk - MIDDLE * vin, rises[0]) if rises else float(time[first])
        return {"period_us": (time[-1] - since) * 1e6, "full_swing_periods": 0.0}

    # periods, half periods and duty
    instants = [_instant(time, clk - MIDDLE * vin, index) for index, _ in edges]
    rise_times = [moment for moment, (_, rising) in zip(instants, edges) if rising]
    periods = np.diff(rise_times)
    halves = np.diff(instants)
    duties = []
    for number, (moment, (_, rising)) in enumerate(zip(instants, edges)):
        if rising and number + 2 < len(edges):
            duties.append(100 * (instants[number + 1] - moment) / (instants[number + 2] - moment))
    duty = max(duties, key=lambda value: abs(value - 50))
    longest = max(float(periods.max()), float(time[-1] - rise_times[-1]))

    # crossings that are no edge
    last_edge = edges[-1][0]
    inside = np.count_nonzero((crossings >= edges[0][0]) & (crossings <= last_edge))
    tail = np.count_nonzero(crossings > last_edge)
    extra = inside - len(edges) + 2 * (tail // 2)

    figures = {
        "period_us": longest * 1e6,
        "half_period_min_us": float(halves.min()) * 1e6,
        "duty_pct": duty,
        "extra_edges": float(extra),
        "startup_us": (rise_times[1] - start) * 1e6,
        "edge_us": max(_edge_time(time, clk, vin, index, rising) for index, rising in edges) * 1e6,
        "full_swing_periods": float(len(periods)),
    }
    if rest:
        count = min(POWER_PERIODS, len(periods))
        power = _mean_over(time, vin * rest[0], rise_times[-1 - count], rise_times[-1])
        figures["power_nw"] = power * 1e9
    return figures


COLUMNS = ["v(gen)", "v(vin)", "v(clk)", "i(vsupply_oscillator)"]
ORDER = ["period_us", "half_period_min_us", "duty_pct", "extra_edges", "startup_us", "edge_us",
         "power_nw", "full_swing_periods"]


def bench(folder):
    """Figures of the oscillator testbench's run folder."""
    table = read_wrdata(Path(folder) / "oscillator.txt", COLUMNS)
    t = table["time"]
    start = first_rise_through(t, table["v(gen)"], GENERATOR_START)

    # Read a generator below 0.25 V from the end of its ramp, with no start-up time.
    if start is None:
        ramp_end = float(t[int(np.argmax(table["v(gen)"]))])
        figures = measure(t, table["v(clk)"], table["v(vin)"], ramp_end, table["i(vsupply_oscillator)"])
        figures.pop("startup_us", None)
        print("startup_us: the generator never reached 0.25 V", file=sys.stderr)
    else:
        figures = measure(t, table["v(clk)"], table["v(vin)"], start, table["i(vsupply_oscillator)"])
    if not figures["full_swing_periods"]:
        print("oscillator: no whole full-swing period of CLK", file=sys.stderr)
    return [figure_line(name, figures[name]) for name in ORDER if name in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("oscillator: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"oscillator: figures from {args.folder}")
    try:
        count = probes.check_probes(Path(args.folder) / "run.sp")
        print(f"oscillator: {count} hierarchical probes found in the netlist")
        lines = bench(args.folder)
    except MeasurementError as error:
        print(f"oscillator: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
