"""Settled node voltages for the spread testbench, and the clock testbench's states."""

import argparse
import re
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


STATES_HEADER = """\
* Clock testbench states at CLK rising edge {edge} (t = {time:.9g} s) of a start-up from a
* discharged output, one for each corner, picked by the corner's clock_state.
* Generated file: written by python -m firkick.settle from the clock_settle runs of
* make clock-states. Do not edit. A clock_state with no state here sets every node to
* 1 kV, and the clock testbench's post-processing fails the run.
"""
STATE_NAME = re.compile(r"^\* clock_state (\d+) = (\S+)$")
STATE_VALUE = re.compile(r"^clock_state == (\d+) \? (\S+)$")


def cell_nodes(names):
    """The nets of the cells, without the nodes inside the kit's devices (a MIM's inner plate,
    a resistor's thermal node), which the operating point finds from the nets around them.
    The cells of the clock testbench sit at its top, so a cell's net is one instance deep."""
    return [name for name in names if name.count(".") <= 1]


def state_lines(tables, instant):
    """One .ic line a net, its value chosen by clock_state from the corners' runs in order."""
    nodes = None
    columns = []
    for name, table in tables:
        values = dict(line[len(".ic v("):].split(")=") for line in ic_lines(table, instant))
        values = {node: values[node] for node in cell_nodes(values)}
        if nodes is None:
            nodes = list(values)
        elif set(values) != set(nodes):
            raise MeasurementError(f"the run of {name} holds other nodes than that of {tables[0][0]}")
        columns.append(values)
    if not columns:
        raise MeasurementError("no corner's run")
    lines = [f"* clock_state {index} = {name}" for index, (name, _) in enumerate(tables, start=1)]
    for node in nodes:
        choices = [f"clock_state == {index} ? {values[node]}" for index, values in enumerate(columns, start=1)]
        lines.append(f".ic v({node})={{{' : '.join(choices)} : 1e3}}")
    return lines


def read_states(text):
    """Corner names by clock_state, and each node's value in every state, of a states file."""
    names = {}
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        match = STATE_NAME.match(line)
        if match:
            names[int(match.group(1))] = match.group(2)
            continue
        if not line or line.startswith("*"):
            continue
        left, _, right = line.partition("=")
        if not (left.lower().startswith(".ic v(") and left.endswith(")") and right.startswith("{")
                and right.endswith(": 1e3}")):
            raise MeasurementError(f"line {number}: not a chosen .ic line: {line!r}")
        choices = {}
        for choice in right[1:-len(": 1e3}")].split(" : "):
            match = STATE_VALUE.match(choice.strip())
            if not match:
                raise MeasurementError(f"line {number}: not a choice by clock_state: {choice!r}")
            try:
                choices[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"line {number}: not a number: {choice!r}") from None
        values[left[len(".ic v("):-1].lower()] = choices
    if not values:
        raise MeasurementError("no .ic line")
    if sorted(names) != list(range(1, len(names) + 1)):
        raise MeasurementError(f"the states are not numbered from 1: {sorted(names)}")
    for node, choices in values.items():
        if sorted(choices) != sorted(names):
            raise MeasurementError(f"{node} has no value for every named state")
    return names, values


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
    parser.add_argument("runs", nargs="+",
                        help="wrdata file of the nominal run, every node; or CORNER=FILE for each corner's state")
    parser.add_argument("--edge", type=int, required=True, help="number of the CLK rising edge")
    parser.add_argument("--delay", type=float, default=5e-6, help="time of CLK rising edge 0 (s)")
    parser.add_argument("--period", type=float, default=10e-6, help="CLK period (s)")
    parser.add_argument("--vdd", type=float, default=0.30)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    instant = args.delay + args.edge * args.period
    corners = [run.partition("=")[::2] for run in args.runs if "=" in run]
    try:
        if corners and len(corners) < len(args.runs):
            raise MeasurementError("give either one run or CORNER=FILE for every run")
        if corners:
            tables = []
            for name, run in corners:
                print(f"settle: reading {name} from {run} at CLK rising edge {args.edge}, t = {instant:.9g} s")
                tables.append((name, read_wrdata(run)))
            lines = state_lines(tables, instant)
            header = STATES_HEADER.format(edge=args.edge, time=instant)
        elif len(args.runs) == 1:
            print(f"settle: reading {args.runs[0]} at CLK rising edge {args.edge}, t = {instant:.9g} s")
            lines = ic_lines(read_wrdata(args.runs[0]), instant)
            header = HEADER.format(vdd=args.vdd, edge=args.edge, time=instant)
        else:
            raise MeasurementError("more than one run needs a corner name for each")
    except MeasurementError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(header + "\n".join(lines) + "\n")
    print(f"settle: wrote {len(lines)} lines to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
