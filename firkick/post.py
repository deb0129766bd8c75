"""Figures of the Firkick testbenches, from the waveforms that each deck writes."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from firkick import probes, settle
from firkick.waveform import (
    MeasurementError,
    crossing_after,
    figure_line,
    first_rise_through,
    period_average,
    read_wrdata,
    ready_threshold_fall,
    ready_threshold_rise,
    reverse_charge,
    settled_change,
    value_at,
)

PERIOD = 10e-6
INNER_NODES = (
    "v(xtop.xpump.p1a)", "v(xtop.xpump.p1b)", "v(xtop.xpump.qa)", "v(xtop.xpump.qb)",
    "v(xtop.xpump.p2a)", "v(xtop.xpump.p2b)", "v(xtop.ga)", "v(xtop.gb)",
    "v(xtop.xbooster.xa)", "v(xtop.xbooster.xb)", "v(out)",
    "v(xtop.xpump.wa)", "v(xtop.xpump.wb)", "v(xtop.xpump.va)", "v(xtop.xpump.vb)",
)
# Each switched n-well and the two diffusions it must stay above
WELLS = {
    "v(xtop.xpump.wa)": ("v(xtop.xpump.p2a)", "v(out)"),
    "v(xtop.xpump.wb)": ("v(xtop.xpump.p2b)", "v(out)"),
    "v(xtop.xpump.va)": ("v(xtop.xpump.p1a)", "v(xtop.xpump.p2a)"),
    "v(xtop.xpump.vb)": ("v(xtop.xpump.p1b)", "v(xtop.xpump.p2b)"),
}
BLOCK_SUPPLIES = {
    "clock_driver": "i(vsupply_clock)",
    "booster": "i(vsupply_booster)",
    "pump": "i(vsupply_pump)",
}


def startup(folder, stop=1e-3):
    """Start-up figures: output, time to 0.55 V, READY, first crossing, back charge, inner peak."""
    table = read_wrdata(folder / "startup.txt",
                        ["v(out)", "v(ready)", "i(vsense_out)", "i(vsense_substrate)", *INNER_NODES])
    t, out, ready = table["time"], table["v(out)"], table["v(ready)"]
    vout = value_at(t, out, stop)
    crossing = first_rise_through(t, out, 0.55)
    threshold = ready_threshold_rise(t, out, ready)
    last = stop - PERIOD
    # Current into the top level's OUT pin is positive when the pump delivers.
    back = reverse_charge(t, -table["i(vsense_out)"], last, stop)
    substrate = table["i(vsense_substrate)"]
    inner = max(float(table[name].max()) for name in INNER_NODES)
    late = t >= last
    forward = {well: float(np.max(np.maximum(table[a][late], table[b][late]) - table[well][late]))
               for well, (a, b) in WELLS.items()}
    lines = [
        figure_line("vout_1ms", vout),
        figure_line("ready_1ms", value_at(t, ready, stop) / vout),
        figure_line("vmax_inner", inner),
        figure_line("q_back_out_fc", back * 1e15),
        figure_line("i_substrate_peak_na", float(np.abs(substrate).max()) * 1e9),
        figure_line("i_substrate_mean_na", float(np.trapezoid(substrate, t) / (t[-1] - t[0])) * 1e9),
        figure_line("output_well_forward_mv", max(forward[w] for w in WELLS if "xpump.w" in w) * 1e3),
        figure_line("odd_well_forward_mv", max(forward[w] for w in WELLS if "xpump.v" in w) * 1e3),
    ]
    if crossing is not None:
        lines.append(figure_line("time_to_055v", crossing * 1e3))
    else:
        print("time_to_055v: OUT never reached 0.55 V", file=sys.stderr)
    if threshold is not None:
        lines.append(figure_line("threshold_first", threshold))
    else:
        print("threshold_first: READY never exceeded OUT / 2", file=sys.stderr)
    return lines


def detector(folder):
    """Rising and falling thresholds on both ramps, and the hysteresis."""
    lines = []
    for suffix, name in (("", "ramp_fast.txt"), ("_slow", "ramp_slow.txt")):
        table = read_wrdata(folder / name, ["v(out)", "v(ready)"])
        t, out, ready = table["time"], table["v(out)"], table["v(ready)"]
        rise = ready_threshold_rise(t, out, ready)
        if rise is None:
            raise MeasurementError(f"{name}: READY never exceeded OUT / 2")
        lines.append(figure_line(f"threshold_rise{suffix}", rise))
        fall = ready_threshold_fall(t, out, ready, after=float(t[int(np.argmax(out))]))
        # A detector that never releases leaves the falling figures unprinted, so
        # every row on them fails at this point.
        if fall is None:
            print(f"threshold_fall{suffix}: READY stayed above OUT / 2 down to 0 V", file=sys.stderr)
            continue
        lines += [
            figure_line(f"threshold_fall{suffix}", fall),
            figure_line(f"hysteresis{suffix}_mv", (rise - fall) * 1e3),
        ]
    return lines


def detector_static(folder):
    """OUT at the first instant READY exceeds OUT / 2 on the slow rise of OUT."""
    table = read_wrdata(folder / "ramp_static.txt", ["v(out)", "v(ready)"])
    t, out, ready = table["time"], table["v(out)"], table["v(ready)"]
    rise = ready_threshold_rise(t, out, ready)
    if rise is None:
        raise MeasurementError("ramp_static.txt: READY never exceeded OUT / 2")
    return [figure_line("threshold_rise_static", rise)]


def idle(folder, count=10, span=0.1e-3, tolerance=1e-3):
    """Input power over whole periods, and each block's share, once OUT has settled."""
    table = read_wrdata(folder / "idle.txt",
                        ["v(vin)", "i(vgen)", "v(out)", *BLOCK_SUPPLIES.values()])
    t = table["time"]
    drift = settled_change(t, table["v(out)"], span, PERIOD)
    if drift >= tolerance:
        raise MeasurementError(f"OUT still moves by {drift * 1e3:.2f} mV in the last {span * 1e3:g} ms")
    stop = t[-1]
    power = period_average(t, table["v(vin)"] * -table["i(vgen)"], stop, PERIOD, count)
    lines = [figure_line("input_power", power * 1e6), figure_line("out_drift_mv", drift * 1e3)]
    for block, column in BLOCK_SUPPLIES.items():
        share = period_average(t, table["v(vin)"] * table[column], stop, PERIOD, count)
        lines.append(figure_line(f"power_{block}_nw", share * 1e9))
    return lines


def pce(folder, count=10, span=0.1e-3, tolerance=1e-3):
    """Efficiency into the resistive load once OUT has settled, at the generator's terminals."""
    table = read_wrdata(folder / "pce.txt", ["v(vin)", "i(vgen)", "v(out)", "i(vsense_load)"])
    t, out, load = table["time"], table["v(out)"], table["i(vsense_load)"]
    drift = settled_change(t, out, span, PERIOD)
    if drift >= tolerance:
        raise MeasurementError(f"OUT still moves by {drift * 1e3:.2f} mV in the last {span * 1e3:g} ms")
    stop = t[-1]
    power_in = period_average(t, table["v(vin)"] * -table["i(vgen)"], stop, PERIOD, count)
    power_out = period_average(t, out * load, stop, PERIOD, count)
    if power_in <= 0 or power_out <= 0:
        raise MeasurementError("the input or the output power is not positive")
    vout = period_average(t, out, stop, PERIOD, count)
    return [
        figure_line("pce_pct", 100 * power_out / power_in),
        figure_line("p_in_nw", power_in * 1e9),
        figure_line("p_out_nw", power_out * 1e9),
        figure_line("vout_v", vout),
        figure_line("r_load_ohm", vout / period_average(t, load, stop, PERIOD, count)),
        figure_line("out_drift_mv", drift * 1e3),
    ]


# Each gap of a phase change: the node that must move first, its direction, then the second
GAPS = {
    "margin_ga": ("v(xtop.ga)", False, "v(xtop.ph1)", True),
    "margin_gb": ("v(xtop.ph2)", False, "v(xtop.gb)", True),
    "margin_gb_off": ("v(xtop.gb)", False, "v(xtop.ph2)", True),
    "margin_ga_on": ("v(xtop.ph1)", False, "v(xtop.ga)", True),
}


def gate_margins(table, level, start):
    """Gaps of every change in microseconds, at 0.1 of the input level, each edge taken as its
    node's first crossing after the start, so that a negative gap shows an edge out of order."""
    t = table["time"]
    threshold = 0.1 * level
    lines = []
    for name, (first, first_rises, second, second_rises) in GAPS.items():
        edges = []
        for node, rises in ((first, first_rises), (second, second_rises)):
            instant = crossing_after(t, table[node], threshold, rises, start)
            if instant is None:
                raise MeasurementError(f"{name}: {node} never crosses {threshold:g} V after {start:g} s")
            edges.append(instant)
        lines.append(figure_line(f"{name}_settled", (edges[1] - edges[0]) * 1e6))
    return lines


def spread(folder, ic_file=Path("benches/settled_typical.ic")):
    """Check the settled file against the netlist's own nodes, and the gate margins once settled."""
    probe = read_wrdata(folder / "nodes.txt")
    ic_values = settle.read_ic(Path(ic_file).read_text())
    settle.check_ic(ic_values, settle.circuit_nodes(probe))
    table = read_wrdata(folder / "spread.txt", ["v(vin)", *(name for gap in GAPS.values() for name in gap[::2])])
    level = float(np.mean(table["v(vin)"]))
    lines = [figure_line("ic_nodes", float(len(ic_values)))]
    # Start in the quiet middle of a phase, clear of any change.
    return lines + gate_margins(table, level, table["time"][-1] - 2.2 * PERIOD)


def clock(folder, states_file=Path("benches/clock_states.ic"), corner=None, state=None):
    """Check that the run started from its own corner's state, with every node of the netlist set."""
    corner = os.environ.get("SIGNOFF_CORNER") if corner is None else corner
    state = os.environ.get("SIGNOFF_CLOCK_STATE") if state is None else state
    names, values = settle.read_states(Path(states_file).read_text())
    try:
        index = int(float(state))
    except (TypeError, ValueError):
        raise MeasurementError(f"no clock_state for corner {corner}: {state!r}") from None
    if names.get(index) != corner:
        raise MeasurementError(f"clock_state {index} is the state of {names.get(index)}, not of corner {corner}")
    probe = read_wrdata(folder / "nodes.txt")
    settle.check_ic(values, settle.cell_nodes(settle.circuit_nodes(probe)))
    return [figure_line("ic_nodes", float(len(values)))]


BENCHES = {"startup": startup, "detector": detector, "detector_static": detector_static, "idle": idle,
           "spread": spread, "pce": pce, "clock": clock}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("post: no run folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    print(f"post: {args.bench} figures from {args.folder}")
    try:
        deck = Path(args.folder) / "run.sp"
        count = probes.check_probes(deck)
        print(f"post: {count} hierarchical probes found in the netlist")
        lines = BENCHES[args.bench](Path(args.folder))
    except MeasurementError as error:
        print(f"post: {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
