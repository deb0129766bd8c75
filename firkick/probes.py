"""Hierarchical names in a testbench against the netlist that it simulated."""

import re
from pathlib import Path

from firkick.waveform import MeasurementError

PROBE = re.compile(r"\bv\(([^()\s,]+)\)", re.IGNORECASE)

# Node fields of each element, by its first letter; a subcircuit call has all but its last
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "q": 3, "m": 4,
              "e": 4, "g": 4}


def read_netlist(path):
    """Lines of a deck with its includes inlined, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        stripped = raw.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
            continue
        if stripped.lower().startswith(".include"):
            name = stripped.split(None, 1)[1].strip().strip("'\"")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            # Leave out the kit's model files, which hold no net of the design.
            if included.is_file() and included.suffix != ".lib":
                lines += read_netlist(included)
            continue
        lines.append(stripped)
    return lines


def element_nodes(fields):
    """Node names of one element line."""
    letter = fields[0][0].lower()
    names = [name for name in fields[1:] if "=" not in name]
    if letter == "x":
        return names[:-1]
    return names[:NODE_COUNT.get(letter, 0)]


def scan(lines):
    """Subcircuits with their instances and nets, and the hierarchical names used in each scope.

    The top level is the scope named by the empty string.
    """
    circuits = {"": {"nets": set(), "instances": {}}}
    used = []
    scope = ""
    control = False
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        # Read a control block's lines for probes alone, since they are commands, not elements.
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control:
            used += [(scope, name) for name in PROBE.findall(line) if "." in name]
            continue
        if keyword == ".subckt":
            scope = fields[1].lower()
            ports = {name.lower() for name in fields[2:] if "=" not in name}
            circuits[scope] = {"nets": ports, "instances": {}}
            continue
        if keyword.startswith(".ends"):
            scope = ""
            continue
        # The spread testbench checks its own .ic lines against every node of the netlist.
        if keyword != ".ic":
            used += [(scope, name) for name in PROBE.findall(line) if "." in name]
        if keyword.startswith(".") or not keyword[0].isalpha():
            continue
        nodes = [name.lower() for name in element_nodes(fields)]
        used += [(scope, name) for name in nodes if "." in name and not name[0].isdigit()]
        circuits[scope]["nets"].update(name for name in nodes if "." not in name)
        if keyword.startswith("x") and len(fields) > 2:
            names = [name for name in fields[1:] if "=" not in name]
            circuits[scope]["instances"][keyword] = names[-1].lower()
    return circuits, used


def resolve(circuits, scope, name):
    """True when a dotted name reaches a net of the instance that it names."""
    path = name.lower().split(".")
    circuit = circuits.get(scope)
    for instance in path[:-1]:
        if circuit is None:
            return False
        circuit = circuits.get(circuit["instances"].get(instance, ""), None) \
            if instance in circuit["instances"] else None
    return circuit is not None and path[-1] in circuit["nets"]


def check_probes(deck):
    """Every hierarchical name in the deck reaches an existing net, in the scope it is written in.

    ngspice makes a new, floating node of a hierarchical name that the netlist lacks, so a
    figure read there, or a load hung there, would act on nothing.
    """
    circuits, used = scan(read_netlist(deck))
    missing = sorted({f"{scope + ': ' if scope else ''}{name}"
                      for scope, name in used if not resolve(circuits, scope, name)})
    if missing:
        raise MeasurementError(f"hierarchical names missing from the netlist: {', '.join(missing)}")
    return len({(scope, name.lower()) for scope, name in used})
