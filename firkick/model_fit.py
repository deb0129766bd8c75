"""Parameters of the real-number model from block runs at one corner."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from firkick.waveform import (MeasurementError, crossing_after, read_wrdata, ready_threshold_fall,
                              ready_threshold_rise, reverse_charge, value_at)

ROOT = Path(__file__).resolve().parent.parent
TOP_LEVEL = ROOT / "spice" / "firkick.spice"
BODIES = ("model_blocks.sp", "model_cap.sp", "model_hold.sp", "model_detector.sp", "model_odd.sp")

NODES = ("p1a", "p2a", "p1b", "p2b")
PLATE = {"p1a": 1, "p2a": 2, "p1b": 2, "p2b": 1}
BLOCK_COLUMNS = (
    "v(gen)", "v(clk)", "v(vin)", "v(out)", "v(ph1)", "v(ph2)", "v(ga)", "v(gb)",
    *(f"v(xpump.{node})" for node in NODES),
    "i(vgen)", "i(vout)", "i(vsense_clock)", "i(vsense_booster)", "i(vsense_pump)",
    "i(vsense_ph1)", "i(vsense_ph2)", "i(vsense_bk1)", "i(vsense_bk2)", "i(vsense_ready)")
CAP_COLUMNS = ("v(top)", "i(vramp)")
HOLD_COLUMNS = ("v(ph1)", *(f"v(xpump.{node})" for node in NODES))
DETECTOR_COLUMNS = ("v(out)", "v(ready)", "i(vout)")
ODD_COLUMNS = ("v(xpump.p1a)", "v(xpump.p2a)")

# Every parameter of doc/model.rst, in SI units, with the range outside which the fit is refused.
# The ranges refuse a figure read with the wrong sign or unit. The supply charges are direct
# measurements of the circuit, so their ranges reach far past the clean circuit's few pF: a
# driver that draws 100 times that is a circuit that pce_best judges, not a failed fit.
RANGES = {
    "c_pump": (1e-12, 20e-12),
    "beta1": (0.0, 0.5),
    "beta2": (0.0, 0.5),
    "swing_ratio": (0.8, 1.05),
    "t_window": (1e-6, 5e-6),
    "vd_in": (-0.05, 0.15),
    "tau_in": (1e-10, 1e-4),
    "vd_odd": (-0.05, 0.3),
    "tau_odd": (1e-10, 1e-4),
    "v_slope_odd": (0.005, 0.1),
    "vd_out": (-0.05, 0.3),
    "tau_out": (1e-10, 1e-4),
    "vg_out": (0.0, 0.4),
    "vg_out_slope": (-1.0, 1.0),
    "q_back0": (-1e-12, 1e-12),
    "q_back1": (-1e-12, 1e-12),
    "g_leak1": (-1e-7, 1e-7),
    "g_leak2": (-1e-7, 1e-7),
    "i_leak_out": (0.0, 1e-6),
    "v_leak_slope": (0.005, 2.0),
    "c_plate": (0.0, 200e-12),
    "c_driver": (0.0, 500e-12),
    "c_booster": (0.0, 500e-12),
    "v_ready_rise": (0.2, 0.7),
    "v_ready_fall": (0.1, 0.7),
}
NAMES = tuple(RANGES)


# deck assembly

def top_level_subcircuits():
    """The top-level file without its .include lines, since the netlist carries the cells."""
    lines = TOP_LEVEL.read_text().splitlines()
    return [line for line in lines if not line.strip().lower().startswith(".include")]


def write_decks(folder, header, netlist):
    """Write one deck a body into the run folder and return their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = top_level_subcircuits()
    decks = []
    for body in BODIES:
        lines = (ROOT / "benches" / body).read_text().splitlines()
        text = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
                *top, *lines[1:]]
        path = folder / body
        path.write_text("\n".join(text) + "\n")
        decks.append(path)
    return decks


# reading the block run

def crossings(t, x, level, rising):
    """Every instant at which x crosses a level upwards (or downwards)."""
    above = x >= level
    enter = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0] + 1
    before = x[enter - 1] - level
    after = x[enter] - level
    share = before / (before - after)
    return t[enter - 1] + share * (t[enter] - t[enter - 1])


@dataclass
class Period:
    """One clock period of a held level, from a CLK rise through the CLK fall to the next rise."""
    start: float
    middle: float
    stop: float
    out: float


def held_periods(table):
    """The last whole period of each held OUT level, lowest level first.

    A period counts as held when OUT stays put over it and over the half period before.
    """
    t, clk, out = table["time"], table["v(clk)"], table["v(out)"]
    half = 0.5 * float(np.max(clk))
    rises = crossings(t, clk, half, True)
    falls = crossings(t, clk, half, False)
    if rises.size < 3:
        raise MeasurementError("block run: fewer than three CLK rises")
    periods = []
    for start, stop in zip(rises[:-1], rises[1:]):
        middle = falls[(falls > start) & (falls < stop)]
        if middle.size != 1:
            raise MeasurementError(f"block run: no single CLK fall between {start:g} and {stop:g} s")
        inside = (t >= start - 0.5 * (stop - start)) & (t <= stop)
        if np.ptp(out[inside]) > 1e-6:
            continue
        level = float(out[inside].mean())
        if periods and abs(periods[-1].out - level) < 1e-6:
            periods.pop()
        periods.append(Period(float(start), float(middle[0]), float(stop), level))
    if len(periods) < 3:
        raise MeasurementError(f"block run: {len(periods)} held OUT levels, at least 3 are needed")
    return sorted(periods, key=lambda period: period.out)


def integral(t, x, start, stop, part=None):
    """Integral of x, or of its positive or negative part, between two instants."""
    if part == "positive":
        return reverse_charge(t, -x, start, stop)
    if part == "negative":
        return reverse_charge(t, x, start, stop)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return float(np.trapezoid(values, times))


def mean_over(t, x, start, stop):
    return integral(t, x, start, stop) / (stop - start)


def period_figures(table, period):
    """Node levels at the three changes, swings, charges and currents of one held period.

    Each node is read just before its own plate moves, after the gate of its input switch
    has fallen, so the charge that the falling gate leaves on P1 counts in the refill.
    """
    t = table["time"]
    start, middle, stop = period.start, period.middle, period.stop

    def at(name, instant):
        return value_at(t, table[name], instant)

    def charge(name, begin=start, end=stop, part=None):
        return integral(t, table[name], begin, end, part)

    figures = {"out": period.out, "half_period": 0.5 * (stop - start)}
    figures["vgen"] = mean_over(t, table["v(gen)"], start, stop)
    figures["vin"] = mean_over(t, table["v(vin)"], start, stop)
    figures["vin_phase1"] = mean_over(t, table["v(vin)"], start, middle)
    figures["vin_phase2"] = mean_over(t, table["v(vin)"], middle, stop)

    # measure the plate swings
    figures["swing1"] = at("v(ph1)", middle) - 0.5 * (at("v(ph1)", start) + at("v(ph1)", stop))
    figures["swing2"] = 0.5 * (at("v(ph2)", start) + at("v(ph2)", stop)) - at("v(ph2)", middle)

    # read each node before its plate moves
    # The edge is found where the plate has moved 0.5 % of VIN, clear of the few tenths of
    # a mV that the gate edges couple onto it, and that little is taken off.
    threshold = 0.005 * figures["vin"]
    for node in NODES:
        plate = f"v(ph{PLATE[node]})"
        for label, instant in (("start", start), ("middle", middle), ("stop", stop)):
            level = at(plate, instant)
            rising = (PLATE[node] == 1) == (label != "middle")
            moved = crossing_after(t, table[plate], level + (threshold if rising else -threshold), rising, instant)
            if moved is None or moved > instant + 0.5 * figures["half_period"]:
                raise MeasurementError(f"block run: {plate} does not move after {instant:g} s")
            figures[f"{node}_{label}"] = at(f"v(xpump.{node})", moved) - (at(plate, moved) - level)

    # measure each P1 step at its plate fall
    # The step spans the whole change, up to the gate rising, so that it includes the pull of
    # the stage-2 nodes moving the other way. Every switch of P1 is off throughout.
    for node, gate, plate, instant, end in (("p1a", "v(ga)", "v(ph1)", middle, stop),
                                            ("p1b", "v(gb)", "v(ph2)", start, middle)):
        opens = crossing_after(t, table[gate], 0.1 * at(gate, end), True, instant)
        if opens is None or opens > end:
            raise MeasurementError(f"block run: {gate} does not rise between {instant:g} and {end:g} s")
        step = at(plate, opens) - at(plate, instant)
        figures[f"{node}_coupling"] = (at(f"v(xpump.{node})", opens) - at(f"v(xpump.{node})", instant)) / step

    # time each change, up to the rising gate at 90 %
    changes = []
    for gate, begin, end in (("v(gb)", start, middle), ("v(ga)", middle, stop)):
        done = crossing_after(t, table[gate], 0.9 * at(gate, end), True, begin)
        if done is None or done > end:
            raise MeasurementError(f"block run: {gate} does not rise between {begin:g} and {end:g} s")
        changes.append(done - begin)
    figures["change1"], figures["change2"] = changes

    # measure the OUT and input currents
    # The pump's own OUT current has the detector's supply added back.
    pump_out = table["i(vout)"] + table["i(vsense_ready)"]
    figures["back1"] = integral(t, pump_out, start, middle, "negative")
    figures["back2"] = integral(t, pump_out, middle, stop, "negative")
    figures["i_out"] = mean_over(t, table["i(vout)"], start, stop)
    figures["i_pump_out"] = mean_over(t, pump_out, start, stop)
    figures["i_in"] = -mean_over(t, table["i(vgen)"], start, stop)

    # integrate the block supplies
    figures["q_clock"] = charge("i(vsense_clock)")
    figures["q_booster"] = charge("i(vsense_booster)")
    figures["q_pump"] = charge("i(vsense_pump)")
    figures["q_line1"] = charge("i(vsense_ph1)", part="positive")
    figures["q_line2"] = charge("i(vsense_ph2)", part="positive")
    figures["q_boost_drive"] = (charge("i(vsense_bk1)", part="positive")
                                + charge("i(vsense_bk2)", part="positive"))
    return figures


# fits

def weighted_line(x, y, weights):
    """Slope and intercept of the weighted least-squares line through the points."""
    x, y, weights = (np.asarray(a, dtype=float) for a in (x, y, weights))
    if x.size < 2 or np.ptp(x) == 0:
        raise MeasurementError("a line needs points at two distinct abscissae at least")
    root = np.sqrt(weights)
    matrix = np.column_stack((x * root, root))
    (slope, intercept), *_ = np.linalg.lstsq(matrix, y * root, rcond=None)
    return float(slope), float(intercept)


def transfer_fit(start, end, t_window):
    """Drop and time constant of a transfer from its start and end differences.

    Each point is one phase: the difference across the switch that the model starts the
    phase with, and the one left at its end. The model ends at vd + (start - vd) k with
    k = exp(-t_window / tau), so the points lie on a line of slope k. Each point is
    weighted by the inverse of the charge it moved, so every held level counts alike in
    relative terms.
    """
    start, end = np.asarray(start, dtype=float), np.asarray(end, dtype=float)
    moved = start - end
    if np.any(moved <= 0):
        raise MeasurementError("a transfer moved no charge at one held level")
    slope, intercept = weighted_line(start, end, 1 / moved)
    if not 0 < slope < 1:
        raise MeasurementError(f"transfer: slope {slope:.4g} of end on start is outside (0, 1)")
    return intercept / (1 - slope), t_window / math.log(1 / slope)


def odd_difference(start, elapsed, drop, tau, slope):
    """Difference across the odd switch after it has conducted for a time.

    Above the knee at drop + slope the switch is its resistor, and the difference settles
    towards drop with the time constant tau. Below the knee the current falls by e for every
    slope volts, as in a transistor below threshold, less the little that makes it zero at no
    difference, and scaled to the resistor's current at the knee. A slope of zero leaves the
    plain RC transfer, and a difference that is not positive does not move.
    """
    start, elapsed = np.broadcast_arrays(np.asarray(start, dtype=float), np.asarray(elapsed, dtype=float))
    linear = drop + (start - drop) * np.exp(-elapsed / tau)
    knee = drop + slope
    if slope <= 0 or knee <= 0:
        return np.where(start > max(drop, 0.0), linear, start)
    above = start > knee
    to_knee = np.where(above, tau * np.log(np.maximum(start - drop, slope) / slope), 0.0)
    left = np.maximum(elapsed - to_knee, 0.0)

    # Below the knee u = exp((knee - difference) / slope) relaxes towards 1 / floor.
    floor = math.exp(-knee / slope)
    entry = np.exp((knee - np.clip(start, 0.0, knee)) / slope)
    u = 1 / floor + (entry - 1 / floor) * np.exp(-floor * left / (tau * (1 - floor)))
    tail = knee - slope * np.log(u)
    result = np.where(above & (elapsed < to_knee), linear, tail)
    return np.where(start > 0, result, start)


def odd_transfer_fit(start, end, t_window, slope):
    """Drop and time constant of the odd switch from its start and end differences, with its
    subthreshold slope known.

    The straight-line fit of transfer_fit gives the first guess. Each point is weighted by the
    inverse of the charge it moved, as there.
    """
    start, end = np.asarray(start, dtype=float), np.asarray(end, dtype=float)
    drop, tau = transfer_fit(start, end, t_window)
    weights = 1 / np.sqrt(start - end)

    def residuals(x):
        return (odd_difference(start, t_window, x[0], math.exp(x[1]), slope) - end) * weights

    result = least_squares(residuals, [drop - slope, math.log(tau)], x_scale=[0.01, 0.1])
    if not result.success:
        raise MeasurementError(f"odd switch fit did not converge: {result.message}")
    return float(result.x[0]), float(math.exp(result.x[1]))


def odd_slope_fit(table, after):
    """Subthreshold slope of the odd switch from its free discharge, after a given instant.

    Below the knee the rate of fall of the difference goes as exp(difference / slope) - 1,
    so the fit starts from the slope of ln(rate) against the difference and then takes the
    -1 into account.
    """
    t = table["time"]
    difference = table["v(xpump.p1a)"] - table["v(xpump.p2a)"]
    rate = -np.gradient(difference, t)
    tail = (t >= after) & (rate > 0) & (difference > 0)
    if np.count_nonzero(tail) < 10:
        raise MeasurementError("odd switch run: too few falling samples in its tail")
    if np.ptp(difference[tail]) < 0.01:
        raise MeasurementError("odd switch run: the difference moves less than 10 mV in its tail")
    difference, rate = difference[tail], np.log(rate[tail])
    gain, offset = weighted_line(difference, rate, np.ones(difference.size))
    if gain <= 0:
        raise MeasurementError("odd switch run: the discharge does not slow as the difference falls")

    def residuals(x):
        return x[0] + np.log(np.expm1(difference / x[1])) - rate

    result = least_squares(residuals, [offset, 1 / gain], bounds=([-np.inf, 1e-4], [np.inf, 1.0]))
    if not result.success:
        raise MeasurementError(f"odd switch run: slope fit did not converge: {result.message}")
    return float(result.x[1])


def output_time_constant(t, x, begin, end):
    """Time constant of the output transfer's tail, from the start of the window to 1/e of it.

    The bulk of the charge moves within the change, at the pace of the plate edge that lowers
    the switch's gate, so only the tail after the change shows the switch's own RC.
    """
    inside = np.nonzero((t >= begin) & (t <= end))[0]
    times = t[inside]
    gap = x[inside] - value_at(t, x, end)
    if gap[0] < 1e-4:
        raise MeasurementError(f"no output transfer left after {begin:g} s to read a time constant on")
    below = np.nonzero(gap <= gap[0] / math.e)[0]
    if below.size == 0:
        raise MeasurementError(f"output transfer after {begin:g} s does not settle")
    index = int(below[0])
    before, after = gap[index - 1] - gap[0] / math.e, gap[index] - gap[0] / math.e
    share = before / (before - after) if before != after else 0.0
    return float(times[index - 1] + share * (times[index] - times[index - 1]) - times[0])


def drop_fit(start, end, t_window, tau):
    """Drop of a transfer whose time constant is known, from its start and end differences."""
    start, end = np.asarray(start, dtype=float), np.asarray(end, dtype=float)
    moved = start - end
    if np.any(moved <= 0):
        raise MeasurementError("a transfer moved no charge at one held level")
    fraction = math.exp(-t_window / tau)
    drops = (end - fraction * start) / (1 - fraction)
    return float(np.average(drops, weights=1 / moved))


def settling_time(t, x, begin, end, falling):
    """Time constant with which x falls (or rises) to x(end) after its extreme between two instants.

    The clock starts where the gap to x(end) last stands at 99 % of its extreme, which is
    where the transfer gets going after the plate and gate edges, and stops where the gap
    first falls to 1/e of the extreme. For an exponential that is ln(0.99 e) time constants.
    """
    inside = np.nonzero((t >= begin) & (t <= end))[0]
    times = t[inside]
    gap = (x[inside] - value_at(t, x, end)) * (1 if falling else -1)
    peak = int(np.argmax(gap))
    if gap[peak] < 1e-4:
        raise MeasurementError(f"no transfer between {begin:g} and {end:g} s to read a time constant on")
    closed = np.nonzero(gap[peak:] <= gap[peak] / math.e)[0]
    if closed.size == 0:
        raise MeasurementError(f"transfer between {begin:g} and {end:g} s does not settle")
    stop = peak + int(closed[0])
    going = peak + int(np.nonzero(gap[peak:stop] >= 0.99 * gap[peak])[0][-1])

    def instant(index, level):
        """Interpolated instant between samples index and index + 1 at which the gap meets a level."""
        before, after = gap[index] - level, gap[index + 1] - level
        share = before / (before - after) if before != after else 0.0
        return times[index] + share * (times[index + 1] - times[index])

    started = instant(going, 0.99 * gap[peak])
    settled = instant(stop - 1, gap[peak] / math.e)
    return float(settled - started) / (1 + math.log(0.99))


def exponential_fit(levels, currents, at):
    """Value at a level and e-folding voltage of currents that grow exponentially with the level."""
    currents = np.asarray(currents, dtype=float)
    if np.any(currents <= 0):
        raise MeasurementError("a load current is not positive")
    slope, intercept = weighted_line(np.asarray(levels) - at, np.log(currents), np.ones(len(currents)))
    if slope <= 0:
        raise MeasurementError("the load current does not grow with OUT")
    return math.exp(intercept), 1 / slope


def checked(params):
    """The parameters, each refused when not finite or outside its range."""
    for name in NAMES:
        if name not in params:
            raise MeasurementError(f"{name}: not fitted")
        value = params[name]
        low, high = RANGES[name]
        if not math.isfinite(value) or not low <= value <= high:
            raise MeasurementError(f"{name} = {value:.4g} is outside {low:g} to {high:g}")
    return params


def flat_segments(t, x, shortest):
    """Start and stop of every stretch over which x stays exactly put for at least a duration."""
    still = np.concatenate(([False], np.diff(x) == 0, [False]))
    edges = np.nonzero(np.diff(still.astype(int)))[0]
    segments = []
    for first, last in zip(edges[::2], edges[1::2]):
        begin, end = t[first], t[last]
        if end - begin >= shortest:
            segments.append((float(begin), float(end)))
    return segments


def capacitor_fit(table):
    """Capacitance of the ramped pump capacitor, charge over the swing."""
    t, top = table["time"], table["v(top)"]
    swing = top[-1] - top[0]
    if swing <= 0:
        raise MeasurementError("capacitor run: the top plate does not rise")
    return -float(np.trapezoid(table["i(vramp)"], t)) / swing


def hold_fit(table):
    """Plate height and, for each pump node, its level and slope while every switch is off."""
    t = table["time"]
    quiet = t >= 0.1 * t[-1]
    if np.count_nonzero(quiet) < 5:
        raise MeasurementError("hold run: too few samples")
    figures = {"plate": float(np.mean(table["v(ph1)"]))}
    for node in NODES:
        name = f"v(xpump.{node})"
        figures[f"{node}_level"] = float(np.mean(table[name][quiet]))
        figures[f"{node}_slope"] = float(np.polyfit(t[quiet], table[name][quiet], 1)[0])
    return figures


def detector_fit(table):
    """READY levels on the ramps and supply current at each hold but the first."""
    t, out, ready = table["time"], table["v(out)"], table["v(ready)"]
    holds = flat_segments(t, out, 20e-6)
    if len(holds) < 3:
        raise MeasurementError(f"detector run: {len(holds)} holds of OUT, at least 3 are needed")
    rise = ready_threshold_rise(t, out, ready)
    fall = ready_threshold_fall(t, out, ready, holds[-1][1])
    if rise is None or fall is None:
        raise MeasurementError("detector run: READY does not set on the rising ramp and release on the falling one")

    # Skip the first hold, which still settles from the rising ramp.
    levels, currents = [], []
    for begin, end in holds[1:]:
        levels.append(value_at(t, out, end))
        currents.append(-mean_over(t, table["i(vout)"], begin + 0.7 * (end - begin), end))
    return {"v_ready_rise": rise, "v_ready_fall": fall, "levels": levels, "currents": currents}


# the fit

LOAD_REFERENCE = 0.7  # V, the OUT level of i_leak_out in doc/model.rst
SETTLED = 5e-3  # V, largest change of a stored node level over a measured period


def stored(figures, node, label, ratios):
    """Level of a pump node with its plate low, where one of the phases of a period ends."""
    high = 1 if label == "middle" else 2
    plate = PLATE[node]
    lift = ratios[node[:2]] * figures[f"swing{plate}"] if plate == high else 0.0
    return figures[f"{node}_{label}"] - lift


def phases(figures):
    """Both phases of a period: begin, end, branch with its odd transfer, the other branch, rising swing."""
    return (("start", "middle", "a", "b", figures["swing1"], figures["vin_phase1"]),
            ("middle", "stop", "b", "a", figures["swing2"], figures["vin_phase2"]))


def transfer_points(figures, ratios, leak_factor):
    """Start and end differences of every transfer in a period, as the model sees them.

    The model takes the leak off after the transfers of a phase, so the end levels are
    scaled back up by the leak before they are compared with the transfer alone.
    """
    points = {"refill": [], "odd": [], "output": []}
    out = figures["out"]
    for begin, end, odd, other, swing, vin in phases(figures):
        def level(node, label):
            value = stored(figures, node, label, ratios)
            return value / leak_factor[node[:2]] if label == end else value

        p1, p2 = f"p1{odd}", f"p2{odd}"
        points["odd"].append((level(p1, begin) + ratios["p1"] * swing - level(p2, begin),
                              level(p1, end) + ratios["p1"] * swing - level(p2, end)))
        points["refill"].append((vin - level(f"p1{other}", begin), vin - level(f"p1{other}", end)))
        points["output"].append((level(f"p2{other}", begin) + ratios["p2"] * swing - out,
                                 level(f"p2{other}", end) + ratios["p2"] * swing - out))
    return points


def stage_two_coupling(levels, c_pump, ratio1, leak_factor):
    """Coupling ratio of stage 2 from its charge balance over the phase in which it receives.

    A P2 node has no plate edge at which both its switches stay off, so its step is found
    from its levels before its two plate edges and the charge it receives: what its P1
    gives in the odd transfer and what comes back from OUT early in the same phase.
    """
    ratios = []
    for f in levels:
        for begin, end, odd, _, swing, _ in phases(f):
            back = f["back1"] if begin == "start" else f["back2"]
            p1_end = (f[f"p1{odd}_{end}"] - ratio1 * swing) / leak_factor["p1"]
            given = c_pump / ratio1 * (f[f"p1{odd}_{begin}"] - p1_end) + back
            rise = f[f"p2{odd}_{end}"] / leak_factor["p2"] - f[f"p2{odd}_{begin}"]
            ratios.append(rise / (given / c_pump - swing))
    return float(np.mean(ratios))


GATE_BOUND = 0.02  # V, least rise of the emptied stage-2 node over OUT for the gate to set its end


def gate_drives(figures):
    """Source-gate voltage of each output switch at the end of its transfer, and how far above
    OUT that transfer ended, for both phases of a period.

    The gate of each output switch is the other branch's stage-2 node, which rises through
    the phase as its odd transfer fills it. Both are read at the end of each phase.
    """
    return [(figures[f"{emptied}_{label}"] - figures[f"{gate}_{label}"],
             figures[f"{emptied}_{label}"] - figures["out"])
            for emptied, gate, label in (("p2b", "p2a", "middle"), ("p2a", "p2b", "stop"))]


def gate_drive(low, levels=()):
    """Source-gate voltage at which the output switch stops, as a line in OUT.

    It is read at a held level too low for OUT to stop the transfer, and at every higher
    held level whose transfer also ends well above OUT. One such level gives a constant,
    more a straight line through them. At slow_cold the drive falls as OUT nears the
    stage-2 levels, where the switch's well is no longer held at its source.
    """
    outs, drives = [], []
    for drive, above in gate_drives(low):
        if above < GATE_BOUND:
            raise MeasurementError(f"block run: at {low['out']:.3f} V the output transfer ends "
                                   f"{above * 1e3:.1f} mV above OUT, so its gate does not stop it")
    for figures in (low, *levels):
        bound = [drive for drive, above in gate_drives(figures) if above >= GATE_BOUND]
        if len(bound) == 2:
            outs.append(figures["out"])
            drives.append(float(np.mean(bound)))
    if len(outs) == 1:
        return drives[0], 0.0
    slope, intercept = weighted_line(outs, drives, np.ones(len(outs)))
    return intercept, slope


def analyse(folder):
    """Parameters and the figures of each held level of the block run."""
    folder = Path(folder)
    blocks = read_wrdata(folder / "model_blocks.txt", BLOCK_COLUMNS)
    capacitor = read_wrdata(folder / "model_cap.txt", CAP_COLUMNS)
    hold = read_wrdata(folder / "model_hold.txt", HOLD_COLUMNS)
    detector = read_wrdata(folder / "model_detector.txt", DETECTOR_COLUMNS)
    odd = read_wrdata(folder / "model_odd.txt", ODD_COLUMNS)
    params = {"c_pump": capacitor_fit(capacitor)}
    c_pump = params["c_pump"]

    # read the held levels, the lowest apart
    gate_period, *periods = held_periods(blocks)
    if len(periods) < 3:
        raise MeasurementError(f"block run: {len(periods)} held OUT levels above the lowest, at least 3 are needed")
    levels = [period_figures(blocks, period) for period in periods]
    params["vg_out"], params["vg_out_slope"] = gate_drive(period_figures(blocks, gate_period), levels)
    for figures in levels:
        moved = max(abs(figures[f"{node}_stop"] - figures[f"{node}_start"]) for node in NODES)
        if moved > SETTLED:
            raise MeasurementError(f"block run: a pump node moves {moved * 1e3:.1f} mV over the period "
                                   f"held at {figures['out']:.3f} V, so the level has not settled")

        # check that the pump passes on what it takes in
        delivered = figures["i_pump_out"] * 2 * figures["half_period"]
        if abs(figures["q_pump"] - delivered) > 0.1 * abs(delivered) + 10e-15:
            raise MeasurementError(f"block run: at {figures['out']:.3f} V the pump takes {figures['q_pump'] * 1e15:.0f} fC "
                                   f"a period from VIN but gives {delivered * 1e15:.0f} fC to OUT")
    params["swing_ratio"] = float(np.mean([(f["swing1"] + f["swing2"]) / (2 * f["vin"]) for f in levels]))
    params["t_window"] = float(np.mean([f["half_period"] - 0.5 * (f["change1"] + f["change2"]) for f in levels]))
    half_period = float(np.mean([f["half_period"] for f in levels]))

    # fit the couplings and leaks
    # The leaks and the stage-2 coupling depend on each other, so they are iterated.
    ratio1 = float(np.mean([f[f"{node}_coupling"] for f in levels for node in ("p1a", "p1b")]))
    held = hold_fit(hold)
    ratio2 = ratio1
    for _ in range(4):
        ratios = {"p1": ratio1, "p2": ratio2}
        if not all(0 < ratio <= 1 for ratio in ratios.values()):
            raise MeasurementError(f"coupling ratios {ratio1:.4g} and {ratio2:.4g} are outside (0, 1]")
        node_capacitance = {stage: c_pump / ratio for stage, ratio in ratios.items()}
        for stage in ("p1", "p2"):
            conductances = []
            for branch in ("a", "b"):
                node = f"{stage}{branch}"
                level = held[f"{node}_level"] - ratios[stage] * held["plate"]
                conductances.append(-node_capacitance[stage] * held[f"{node}_slope"] / level)
            params[f"g_leak{stage[1]}"] = float(np.mean(conductances))
        leak_factor = {stage: 1 - params[f"g_leak{stage[1]}"] * half_period / node_capacitance[stage]
                       for stage in ("p1", "p2")}
        ratio2 = stage_two_coupling(levels, c_pump, ratio1, leak_factor)
    params["beta1"] = 1 / ratio1 - 1
    params["beta2"] = 1 / ratio2 - 1

    # fit the transfers
    points = {"refill": [], "odd": [], "output": []}
    for figures in levels:
        for kind, pairs in transfer_points(figures, ratios, leak_factor).items():
            points[kind].extend(pairs)
    t = blocks["time"]
    refill_times, output_times = [], []
    for period, figures in zip(periods, levels):
        for (begin, end, _, other, _, _), change in zip(phases(figures), ("change1", "change2")):
            begin, end = getattr(period, begin), getattr(period, end)
            refill_times.append(settling_time(t, blocks[f"v(xpump.p1{other})"], begin, end, falling=False))
            output_times.append(output_time_constant(t, blocks[f"v(xpump.p2{other})"], begin + figures[change], end))
    window = params["t_window"]
    params["tau_in"] = float(np.mean(refill_times))
    params["vd_in"] = drop_fit(*zip(*points["refill"]), window, params["tau_in"])
    params["v_slope_odd"] = odd_slope_fit(odd, half_period)
    params["vd_odd"], params["tau_odd"] = odd_transfer_fit(*zip(*points["odd"]), window, params["v_slope_odd"])
    params["tau_out"] = float(np.mean(output_times))
    params["vd_out"] = drop_fit(*zip(*points["output"]), window, params["tau_out"])

    # fit the charge back from OUT
    outs = [f["out"] for f in levels for _ in range(2)]
    backs = [f[name] for f in levels for name in ("back1", "back2")]
    params["q_back1"], params["q_back0"] = weighted_line(outs, backs, np.ones(len(outs)))

    # split the supply charge
    strays = []
    for f in levels:
        for line, begin, end, nodes in ((1, "start", "middle", ("p1a", "p2b")), (2, "middle", "stop", ("p1b", "p2a"))):
            swing = f[f"swing{line}"]
            pump = sum(c_pump * (swing - (f[f"{node}_{end}"] - f[f"{node}_{begin}"])) for node in nodes)
            strays.append((f[f"q_line{line}"] - pump) / swing)
    params["c_plate"] = float(np.mean(strays))
    params["c_driver"] = float(np.mean(
        [(f["q_clock"] - f["q_line1"] - f["q_line2"] - f["q_boost_drive"]) / f["vin"] for f in levels]))
    params["c_booster"] = float(np.mean([(f["q_booster"] + f["q_boost_drive"]) / f["vin"] for f in levels]))

    # read the detector
    ready = detector_fit(detector)
    params["v_ready_rise"] = ready["v_ready_rise"]
    params["v_ready_fall"] = ready["v_ready_fall"]
    params["i_leak_out"], params["v_leak_slope"] = exponential_fit(ready["levels"], ready["currents"], LOAD_REFERENCE)

    return checked({name: float(params[name]) for name in NAMES}), levels


def fit(folder):
    """Every parameter of doc/model.rst, in SI units, from the finished runs in a folder."""
    return analyse(folder)[0]


# the phase equations

def steady_current(params, out_level, vgen, r_gen=1e3, clock_period=10e-6, most_phases=20000):
    """Average OUT and input current of the phase equations with OUT held, once settled.

    The OUT current is what a source holding OUT would take in: the output transfers less
    the charge back and the load. Raises MeasurementError if the state does not settle
    within the given number of phases.
    """
    p = params
    phase = clock_period / 2
    c_pump = p["c_pump"]
    ratio = {"p1": 1 / (1 + p["beta1"]), "p2": 1 / (1 + p["beta2"])}
    capacitance = {"p1": c_pump * (1 + p["beta1"]), "p2": c_pump * (1 + p["beta2"])}
    leak = {"p1": p["g_leak1"], "p2": p["g_leak2"]}
    series = capacitance["p1"] * capacitance["p2"] / (capacitance["p1"] + capacitance["p2"])
    settle_in = 1 - math.exp(-p["t_window"] / p["tau_in"])
    settle_out = 1 - math.exp(-p["t_window"] / p["tau_out"])
    back = max(0.0, p["q_back0"] + p["q_back1"] * out_level)
    load = p["i_leak_out"] * math.exp((out_level - LOAD_REFERENCE) / p["v_leak_slope"]) * phase

    nodes = {"p1a": vgen, "p1b": vgen, "p2a": out_level, "p2b": out_level}
    vin = vgen
    previous = None
    for count in range(most_phases):
        odd, other = ("a", "b") if count % 2 == 0 else ("b", "a")
        before = dict(nodes)
        swing = p["swing_ratio"] * vin

        # move the charge
        target = vin - p["vd_in"]
        refilled = target + (nodes[f"p1{other}"] - target) * (1 - settle_in)
        q_refill = capacitance["p1"] * (refilled - nodes[f"p1{other}"])
        nodes[f"p1{other}"] = refilled
        difference = nodes[f"p1{odd}"] + ratio["p1"] * swing - nodes[f"p2{odd}"]
        left = float(odd_difference(difference, p["t_window"], p["vd_odd"], p["tau_odd"], p["v_slope_odd"]))
        q_odd = (difference - left) * series
        nodes[f"p1{odd}"] -= q_odd / capacitance["p1"]
        nodes[f"p2{odd}"] += q_odd / capacitance["p2"]
        emptied = nodes[f"p2{other}"] + ratio["p2"] * swing
        gate = nodes[f"p2{odd}"] + p["vg_out"] + p["vg_out_slope"] * out_level
        q_out = max(0.0, min(emptied - out_level - p["vd_out"], emptied - gate))
        q_out *= capacitance["p2"] * settle_out
        nodes[f"p2{other}"] -= q_out / capacitance["p2"]

        # apply the leakage
        for node in nodes:
            stage = node[:2]
            nodes[node] -= leak[stage] * nodes[node] * phase / capacitance[stage]

        # charge the rising plates, C1 of the odd branch and C2 of the other
        rise_1 = nodes[f"p1{odd}"] + ratio["p1"] * swing - before[f"p1{odd}"]
        rise_2 = nodes[f"p2{other}"] + ratio["p2"] * swing - before[f"p2{other}"]
        q_plates = c_pump * (2 * swing - rise_1 - rise_2) + p["c_plate"] * swing

        # update the supply
        q_in = q_refill + q_plates + (p["c_driver"] + p["c_booster"]) * vin / 2
        current = ((q_out - back - load) / phase, q_in / phase)
        vin = vgen - r_gen * current[1]

        if count % 2 == 1:
            state = np.array([*nodes.values(), vin])
            if previous is not None and np.max(np.abs(state - previous)) < 1e-9:
                return 0.5 * (current[0] + last[0]), 0.5 * (current[1] + last[1])
            previous = state
        last = current
    raise MeasurementError(f"the phase equations do not settle at OUT = {out_level:g} V")


# parameter files

def write_params(path, params):
    """One line a parameter, name = value, in SI units."""
    lines = [f"{name} = {params[name]:.6g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Parameters from a file written by write_params."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in RANGES:
            raise MeasurementError(f"{path}:{number}: not a parameter line: {line!r}")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line!r}") from None
    missing = [name for name in NAMES if name not in params]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return checked(params)


# check against the block run

def check(params, levels):
    """Model and block run at each held level, with the worst relative error of the two currents."""
    unloaded = dict(params, i_leak_out=0.0)
    rows = []
    for figures in levels:
        period = 2 * figures["half_period"]
        model_out, model_in = steady_current(params, figures["out"], figures["vgen"], clock_period=period)
        model_pump = steady_current(unloaded, figures["out"], figures["vgen"], clock_period=period)[0]
        errors = ((model_out - figures["i_out"]) / figures["i_out"],
                  (model_in - figures["i_in"]) / figures["i_in"])
        rows.append({"out": figures["out"], "i_out": figures["i_out"], "model_out": model_out,
                     "i_in": figures["i_in"], "model_in": model_in,
                     "i_pump_out": figures["i_pump_out"], "model_pump_out": model_pump,
                     "worst": max(errors, key=abs)})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with the finished model runs")
    parser.add_argument("--params", help="also write the parameters to this file")
    args = parser.parse_args(argv)
    print(f"model_fit: fitting the runs in {args.folder}")
    try:
        params, levels = analyse(args.folder)
        for name in NAMES:
            print(f"{name} = {params[name]:.6g}")
        if args.params:
            write_params(args.params, params)
            print(f"model_fit: parameters written to {args.params}")
        print("model_fit: phase equations against the block run, OUT held")
        print("out (V)  i_out run (nA)  model (nA)  i_in run (nA)  model (nA)  worst error"
              "  pump alone run (nA)  model (nA)")
        for row in check(params, levels):
            print(f"{row['out']:7.3f}  {row['i_out'] * 1e9:14.2f}  {row['model_out'] * 1e9:10.2f}  "
                  f"{row['i_in'] * 1e9:13.1f}  {row['model_in'] * 1e9:10.1f}  {row['worst'] * 100:+10.1f} %"
                  f"  {row['i_pump_out'] * 1e9:19.2f}  {row['model_pump_out'] * 1e9:10.2f}")
    except MeasurementError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
