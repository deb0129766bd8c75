"""Plots of the self-clocked mode."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from firkick.waveform import MeasurementError, read_wrdata  # noqa: E402

# points of the clock-period window, each at its own temperature
POINT_TEMPERATURES = {"typical": 27, "slow_cold": 0, "fast_hot": 70, "ss_cold_bcs": 0,
                      "ff_hot_wcs": 70, "sf_cold": 0, "fs_hot": 70}
NUMBER = re.compile(r"[-+]?\d+(?:\.\d+)?")
TEMPERATURE = re.compile(r"\btemp=([-+]?\d+(?:\.\d+)?)")


def first_number(text):
    """First number in a table cell, or None for a cell such as 'incomplete'."""
    match = NUMBER.search(text)
    return float(match.group()) if match else None


def read_window(path):
    """Shortest half period and longest period in us of each point, from the list-table of the
    section Window in the corners document."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such document")
    lines = path.read_text().splitlines()
    try:
        start = next(number for number, line in enumerate(lines[:-1])
                     if line.strip() == "Window" and set(lines[number + 1].strip()) == {"~"})
    except StopIteration:
        raise MeasurementError(f"{path}: no section Window") from None

    # group the table's items into rows
    rows = []
    for line in lines[start + 2:]:
        stripped = line.strip()
        if stripped.startswith("* - "):
            rows.append([stripped[4:]])
        elif stripped.startswith("- ") and rows:
            rows[-1].append(stripped[2:])
        elif rows and stripped and not stripped.startswith(":"):
            break
    if len(rows) < 2:
        raise MeasurementError(f"{path}: the section Window has no table")
    header = [cell.lower() for cell in rows[0]]
    try:
        half_column = next(i for i, cell in enumerate(header) if cell.startswith("shortest half period"))
        period_column = next(i for i, cell in enumerate(header) if cell.startswith("longest period"))
    except StopIteration:
        raise MeasurementError(f"{path}: the window table lacks its half period or period column") from None
    window = {}
    for row in rows[1:]:
        if len(row) != len(header):
            raise MeasurementError(f"{path}: row {row[0]!r} has {len(row)} cells, not {len(header)}")
        window[row[0]] = (first_number(row[half_column]), first_number(row[period_column]))
    return window


def read_oscillator(paths, half_period_rows, period_rows):
    """Worst oscillator figures of each point from signoff's values.csv files: the shortest half
    period and the longest period, in us, over the runs at the point's own temperature.

    A row is read when its name begins with one of the given names, so that the rows of each
    corner (osc_period_typical, osc_period_slow_cold) are read together.
    """
    figures = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise MeasurementError(f"{path}: no such results file")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
                raise MeasurementError(f"{path}: not a values.csv of signoff")
            for record in reader:
                is_half = record["row"].startswith(tuple(half_period_rows))
                if not is_half and not record["row"].startswith(tuple(period_rows)):
                    continue
                point = record["where"].split()[0] if record["where"].split() else ""
                if point not in POINT_TEMPERATURES:
                    continue
                temperature = TEMPERATURE.search(record["where"])
                if temperature and float(temperature.group(1)) != POINT_TEMPERATURES[point]:
                    continue
                try:
                    value = float(record["value"])
                except ValueError:
                    raise MeasurementError(f"{path}: {record['row']} at {record['where']}: "
                                           f"not a number {record['value']!r}") from None
                half, period = figures.get(point, (None, None))
                if is_half:
                    half = value if half is None else min(half, value)
                else:
                    period = value if period is None else max(period, value)
                figures[point] = (half, period)
    if not figures:
        raise MeasurementError(f"no half period or period figure at any point of the window in {', '.join(map(str, paths))}")
    return figures


def plot_window(window, oscillator, output):
    """Window of each point as a bar in kHz, with the oscillator's worst figures as markers."""
    points = [point for point in POINT_TEMPERATURES if point in window]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for x, point in enumerate(points):
        half, period = window[point]
        if half is not None and period is not None:
            axes.bar(x, 1e3 / (2 * half) - 1e3 / period, bottom=1e3 / period, width=0.5,
                     color="tab:blue", alpha=0.3)
        else:
            axes.annotate("window\nincomplete", (x, 130), ha="center", va="center", fontsize=8)
        osc_half, osc_period = oscillator.get(point, (None, None))
        if osc_period is not None:
            axes.plot(x, 1e3 / osc_period, "o", color="tab:red")
        if osc_half is not None:
            axes.plot(x, 1e3 / (2 * osc_half), "v", color="tab:orange")
    handles = [plt.Rectangle((0, 0), 1, 1, color="tab:blue", alpha=0.3),
               plt.Line2D([], [], marker="o", color="tab:red", linestyle=""),
               plt.Line2D([], [], marker="v", color="tab:orange", linestyle="")]
    axes.legend(handles, ["window", "oscillator, 1 / longest period",
                          "oscillator, 1 / (2 x shortest half period)"], fontsize=7, loc="upper left", ncol=3)
    axes.set_xticks(range(len(points)), points, fontsize=8)
    axes.set_ylabel("frequency (kHz)")
    axes.set_ylim(0, 220)
    axes.grid(True, axis="y", linewidth=0.4)
    axes.set_title("Clock-period window at Vin 0.30 V, and the oscillator at its worst", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_startup(runs, output, title):
    """OUT and READY of each corner's self-clocked start-up."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for number, (corner, path) in enumerate(runs):
        table = read_wrdata(path, ["v(out)", "v(ready)"])
        color = f"C{number}"
        axes.plot(table["time"] * 1e3, table["v(out)"], color=color, label=f"OUT, {corner}")
        axes.plot(table["time"] * 1e3, table["v(ready)"], color=color, linestyle="--",
                  linewidth=0.9, label=f"READY, {corner}")
    axes.axhline(0.55, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (V)")
    axes.set_xlim(0, 1)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, loc="lower right", ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def corner_run(text):
    """CORNER=startup.txt, or a run folder's startup.txt, named by the corner that begins the
    folder's name (typical_temp_27.0_vdd_0.3)."""
    corner, separator, path = text.partition("=")
    if separator:
        if not corner or not path:
            raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=startup.txt")
        return corner, Path(path)
    folder = Path(text).parent.name
    return re.split(r"_(?:temp|vdd)_", folder)[0] or text, Path(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="plot", required=True)
    window = commands.add_parser("window", help="the window against the oscillator's frequency")
    window.add_argument("--corners", type=Path, default=Path("doc/corners.rst"))
    window.add_argument("--values", nargs="+", required=True, help="values.csv of the oscillator's runs")
    window.add_argument("--half-period-rows", nargs="+", required=True, help="names or beginnings of the rows")
    window.add_argument("--period-rows", nargs="+", required=True, help="names or beginnings of the rows")
    window.add_argument("--output", type=Path, required=True)
    startup = commands.add_parser("startup", help="OUT and READY of the self-clocked start-up")
    startup.add_argument("runs", nargs="+", type=corner_run, help="CORNER=startup.txt, or a run folder's startup.txt")
    startup.add_argument("--output", type=Path, required=True)
    startup.add_argument("--title", default="Self-clocked start-up into 50 pF, Vin 0.30 V "
                         "(extracted booster and pump)")
    args = parser.parse_args(argv)
    print(f"self_clocked_plots: {args.plot} -> {args.output}")
    try:
        if args.plot == "window":
            limits = read_window(args.corners)
            figures = read_oscillator(args.values, args.half_period_rows, args.period_rows)
            for point in POINT_TEMPERATURES:
                if point in limits:
                    print(f"self_clocked_plots: {point}: window {limits[point]}, oscillator "
                          f"{figures.get(point, 'not run')} (shortest half period, longest period, us)")
            plot_window(limits, figures, args.output)
        else:
            plot_startup(args.runs, args.output, args.title)
    except MeasurementError as error:
        print(f"self_clocked_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
