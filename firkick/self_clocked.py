"""Figures of the self-clocked testbenches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from firkick import oscillator, post, probes
from firkick.waveform import (
    MeasurementError,
    figure_line,
    first_rise_through,
    period_average,
    read_wrdata,
)

CLOCK_COLUMNS = ["v(gen)", "v(vin)", "v(xtop.clk)"]
OSCILLATOR_FIGURES = ["startup_us", "period_us", "half_period_min_us", "duty_pct", "extra_edges",
                      "edge_us", "full_swing_periods"]
BLOCK_SUPPLIES = {
    "oscillator": "i(vsupply_oscillator)",
    "clock_driver": "i(vsupply_clock)",
    "booster": "i(vsupply_booster)",
    "pump": "i(vsupply_pump)",
}
# A slow ramp is read from half its final level on. Below that, VIN is too low for the 0.1 and
# 0.9 VIN levels of a full swing to mean anything, and the pump could not use the clock anyway.
RAMP_READ_FROM = 0.5


def clock_rises(t, clk, vin):
    """Instants of the full-swing rising edges of CLK.

    An edge is counted when CLK goes from at or below 0.1 VIN to at or above 0.9 VIN, each at that
    instant's VIN, and is timed at its last rising crossing of 0.5 VIN before the high level.
    """
    t, clk, vin = (np.asarray(a, dtype=float) for a in (t, clk, vin))
    level = np.zeros(clk.size, dtype=int)
    level[clk >= oscillator.HIGH * vin] = 1
    level[clk <= oscillator.LOW * vin] = -1
    marked = np.nonzero(level)[0]
    changes = marked[1:][level[marked[1:]] != level[marked[:-1]]]
    highs = changes[level[changes] > 0]

    # rising crossings of the middle level
    middle = clk - oscillator.MIDDLE * vin
    ups = np.nonzero((middle[1:] >= 0) & (middle[:-1] < 0))[0] + 1
    rises = []
    for index in highs:
        before = ups[ups <= index]
        if before.size == 0:
            continue
        crossing = int(before[-1])
        share = middle[crossing - 1] / (middle[crossing - 1] - middle[crossing])
        rises.append(float(t[crossing - 1] + share * (t[crossing] - t[crossing - 1])))
    return np.array(rises)


def mean_between(t, x, start, stop):
    """Mean of x from one instant to a later one."""
    return period_average(t, x, stop, stop - start, 1)


def startup(folder):
    """Start-up figures of the whole circuit, then the oscillator's from the same run."""
    lines = post.startup(folder)
    table = read_wrdata(folder / "clock.txt", CLOCK_COLUMNS)
    t = table["time"]
    start = first_rise_through(t, table["v(gen)"], oscillator.GENERATOR_START)
    if start is None:
        raise MeasurementError(f"the generator never reached {oscillator.GENERATOR_START} V")
    figures = oscillator.measure(t, table["v(xtop.clk)"], table["v(vin)"], start)
    if "startup_us" not in figures:
        print("startup_us: no whole full-swing period of CLK", file=sys.stderr)
    return lines + [figure_line(name, figures[name]) for name in OSCILLATOR_FIGURES if name in figures]


def idle(folder, count=10, span=0.1e-3, tolerance=1e-3):
    """Input power over whole periods of the circuit's own CLK, and each block's share, once OUT
    has settled."""
    table = read_wrdata(folder / "idle.txt",
                        ["v(vin)", "i(vgen)", "v(out)", "v(clk)", *BLOCK_SUPPLIES.values()])
    t, vin = table["time"], table["v(vin)"]
    rises = clock_rises(t, table["v(clk)"], vin)
    if rises.size < count + 2:
        raise MeasurementError(f"{rises.size} full-swing rising edges of CLK, at least {count + 2} needed")
    stop = float(rises[-1])

    # drift of OUT over the span, each side a whole period
    earlier = int(np.argmin(np.abs(rises - (stop - span))))
    if earlier < 1 or stop - rises[earlier] < 0.5 * span:
        raise MeasurementError(f"the clock's periods do not reach {span * 1e3:g} ms back from the last edge")
    drift = abs(mean_between(t, table["v(out)"], rises[-2], stop)
                - mean_between(t, table["v(out)"], rises[earlier - 1], rises[earlier]))
    if drift >= tolerance:
        raise MeasurementError(f"OUT still moves by {drift * 1e3:.2f} mV in the last {span * 1e3:g} ms")

    # power over the last whole periods
    first = float(rises[-1 - count])
    power = mean_between(t, vin * -table["i(vgen)"], first, stop)
    lines = [
        figure_line("input_power", power * 1e6),
        figure_line("out_drift_mv", drift * 1e3),
        figure_line("clock_period_us", (stop - first) / count * 1e6),
    ]
    for block, column in BLOCK_SUPPLIES.items():
        share = mean_between(t, vin * table[column], first, stop)
        lines.append(figure_line(f"power_{block}_nw", share * 1e9))
    return lines


def ramp(folder):
    """Whether and when CLK first swings fully while the generator ramps."""
    table = read_wrdata(folder / "ramp.txt", CLOCK_COLUMNS)
    t, gen = table["time"], table["v(gen)"]
    final = float(gen.max())
    if final <= 0:
        raise MeasurementError("the generator never rises")
    ramp_end = first_rise_through(t, gen, final)
    start = first_rise_through(t, gen, RAMP_READ_FROM * final)
    if ramp_end is None or start is None or ramp_end <= 0:
        raise MeasurementError("no ramp of the generator in the record")
    figures = oscillator.measure(t, table["v(xtop.clk)"], table["v(vin)"], start)
    lines = [figure_line("ramp_ms", ramp_end * 1e3)]
    if "startup_us" not in figures:
        print(f"ramp: CLK never swings fully within {t[-1] * 1e3:g} ms", file=sys.stderr)
        return lines + [figure_line("full_swing_periods", figures["full_swing_periods"])]
    moment = start + figures["startup_us"] * 1e-6
    print(f"ramp: first full-swing period of CLK ends at {moment * 1e3:.4g} ms, "
          f"with the generator at {np.interp(moment, t, gen):.3f} V")
    lines += [
        figure_line("start_ms", moment * 1e3),
        figure_line("start_share", moment / ramp_end),
        figure_line("start_vgen", float(np.interp(moment, t, gen))),
    ]
    return lines + [figure_line(name, figures[name]) for name in OSCILLATOR_FIGURES[1:] if name in figures]


BENCHES = {"startup": startup, "idle": idle, "ramp": ramp}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("self_clocked: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"self_clocked: {args.bench} figures from {args.folder}")
    try:
        count = probes.check_probes(Path(args.folder) / "run.sp")
        print(f"self_clocked: {count} hierarchical probes found in the netlist")
        lines = BENCHES[args.bench](Path(args.folder))
    except MeasurementError as error:
        print(f"self_clocked: {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
