"""Settled node voltages for the spread testbench."""

import argparse
import sys
from pathlib import Path

from firkick.waveform import MeasurementError, read_wrdata

HEADER = """\
* Settled node voltages of the unloaded Firkick, Vin {vdd} V, typical, 27 C.
* Generated file: written by python -m firkick.settle from the nominal run of the
* settle testbench, at the start of CLK rising edge {edge} (t = {time:.9g} s). Do not edit.
"""


def circuit_nodes(names):
    """Node voltages among a wrdata header, without the scale, currents and device-internal nodes."""
    nodes = []
    for name in names:
        if name == "time" or "#" in name or name.startswith(("i(", "@")):
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        nodes.append(name)
    return nodes


def ic_lines(table, instant):
    """One .ic line a node, at the last sample at or before the instant."""
    times = table["time"]
    # Allow for rounding of the edge time, which is a sum of decimal fractions.
    slack = 1e-12
    if instant < times[0] - slack or instant > times[-1] + slack:
        raise MeasurementError(f"edge at {instant:g} s is outside the nominal run")
    index = int((times <= instant + slack).nonzero()[0][-1])
    lines = []
    for name in circuit_nodes(table):
        lines.append(f".ic v({name})={table[name][index]:.6f}")
    if not lines:
        raise MeasurementError("the nominal run holds no node voltage")
    return lines


def read_ic(text):
    """Node names and values of an .ic file."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0].lower() != ".ic" or len(fields) != 2:
            raise MeasurementError(f"line {number}: not an .ic line of one node: {line!r}")
        left, _, value = fields[1].partition("=")
        if not (left.lower().startswith("v(") and left.endswith(")")):
            raise MeasurementError(f"line {number}: not a node voltage: {line!r}")
        try:
            values[left[2:-1].lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"line {number}: not a number: {line!r}") from None
    if not values:
        raise MeasurementError("no .ic line")
    return values


def check_ic(ic_values, netlist_nodes):
    """Every node of the netlist is set, and every node set is in the netlist."""
    netlist_nodes = {name.lower() for name in netlist_nodes}
    missing = sorted(set(ic_values) - netlist_nodes)
    if missing:
        raise MeasurementError(f"the settled file names nodes that the netlist lacks: {', '.join(missing)}")
    unset = sorted(netlist_nodes - set(ic_values))
    if unset:
        raise MeasurementError(f"nodes of the netlist with no settled value: {', '.join(unset)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="wrdata file of the nominal run, every node")
    parser.add_argument("--edge", type=int, required=True, help="number of the CLK rising edge")
    parser.add_argument("--delay", type=float, default=5e-6, help="time of CLK rising edge 0 (s)")
    parser.add_argument("--period", type=float, default=10e-6, help="CLK period (s)")
    parser.add_argument("--vdd", type=float, default=0.30)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    instant = args.delay + args.edge * args.period
    print(f"settle: reading {args.run} at CLK rising edge {args.edge}, t = {instant:.9g} s")
    try:
        table = read_wrdata(args.run)
        lines = ic_lines(table, instant)
    except MeasurementError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    text = HEADER.format(vdd=args.vdd, edge=args.edge, time=instant) + "\n".join(lines) + "\n"
    Path(args.output).write_text(text)
    print(f"settle: wrote {len(lines)} nodes to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
