"""Electrical table of the datasheet, from the values that one whole sign-off run leaves.

Each configuration's spec/values.csv holds every value of every row, with the point it was run
at and the netlist it was simulated on. The configuration files give each row's description,
limit and unit. The table lists each row's least, typical and greatest value.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

from firkick.waveform import MeasurementError

CONFIGS = ("firkick", "firkick_project", "firkick_skew", "firkick_ready_bcs", "firkick_booster", "firkick_pump")
COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = {"schematic": "schematic", "layout": "extracted layout"}
HEADER = ("Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Simulated on", "Configuration")


def read_config(config, root):
    path = root / "signoff" / f"{config}.toml"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        return path, tomllib.load(handle)


def deck_text(path, root, seen=()):
    """A deck with every file that it includes, as one text."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    text = path.read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            included = (root / name) if (root / name).is_file() else path.parent / name
            if included not in seen:
                text += deck_text(included, root, (*seen, path))
    return text


def drawn_cells(config, root):
    """For each bench, the cells that it simulates extracted from their layout ([[cell]] keys)."""
    _, data = read_config(config, root)
    drawn = [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    cells = {}
    for bench in data.get("bench", []):
        if "cell" in bench:
            used = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
        elif "deck" in bench:
            text = deck_text(root / bench["deck"], root)
            used = [name for name in drawn if name in text]
        else:
            used = []
        cells[bench["name"]] = [name for name in drawn if name in used]
    return cells


def read_specs(config, root):
    """Every [[spec]] of a configuration and the files it includes, in their order."""
    path, data = read_config(config, root)
    specs = []
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        included = root / name
        if not included.is_file():
            raise MeasurementError(f"{path}: its include {included} does not exist")
        with open(included, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    specs += data.get("spec", [])
    for spec in specs:
        if "name" not in spec or "figure" not in spec:
            raise MeasurementError(f"{path}: a [[spec]] without its name or figure")
    return specs


def read_values(path):
    """The values of spec/values.csv, as row name to a list of (where, value, netlist)."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
            raise MeasurementError(f"{path}: the columns are not {', '.join(COLUMNS)}")
        values = {}
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: garbled value {line['value']!r}")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def simulated_on(netlist, drawn):
    """The netlist of a run in words; a schematic run may still hold extracted cells."""
    if netlist == "schematic" and drawn:
        return f"extracted {' and '.join(name.removeprefix('firkick_') for name in drawn)}, the rest schematic"
    return NETLISTS.get(netlist, netlist)


def typical(points):
    """The one value at typical and 27 C, or None where there is none or more than one."""
    chosen = [value for where, value, _ in points
              if where.split()[0].rstrip(",") == "typical" and ("temp=" not in where or "temp=27" in where)]
    return chosen[0] if len(chosen) == 1 else None


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise MeasurementError(f"{spec['name']}: no limit")


def number(value):
    return "" if value is None else f"{value:.4g}"


def table_rows(config, root, runs):
    specs = read_specs(config, root)
    drawn = drawn_cells(config, root)
    values = read_values(runs / config / "spec" / "values.csv")
    rows = []
    for spec in specs:
        points = values.get(spec["name"], [])
        about = spec.get("about", spec["name"]) + (" (stretch)" if spec.get("stretch") else "")
        if spec["figure"].startswith("model."):
            extracted = drawn.get("model", [])
            netlist = "model" + (f", fitted with the {simulated_on('schematic', extracted)}" if extracted else "")
        else:
            bench = spec["figure"].split(".")[0]
            netlist = ", ".join(sorted({simulated_on(point[2], drawn.get(bench, [])) for point in points}))
        if points:
            least = min(value for _, value, _ in points)
            greatest = max(value for _, value, _ in points)
            cells = [number(least), number(typical(points)), number(greatest)]
        else:
            cells = ["not measured", "", ""]
        rows.append([about, limit_text(spec), *cells, spec.get("unit", ""), netlist, config])
    return rows


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [list(HEADER), *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="build/signoff of one whole sign-off run")
    parser.add_argument("--root", type=Path, default=Path("."), help="the project's root")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        rows = [row for config in CONFIGS for row in table_rows(config, args.root, args.runs)]
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    text = (".. Generated by make datasheet-table (python -m firkick.datasheet_table) from the\n"
            ".. values of one whole sign-off run; do not edit.\n\n" + rst_table(rows))
    args.output.write_text(text)
    print(f"datasheet_table: wrote {len(rows)} rows to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
