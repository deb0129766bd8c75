"""Datasheet plots from the sign-off runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from firkick.waveform import MeasurementError, read_wrdata, value_at  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
SKEW_CORNERS = ("sf", "fs")
TEMPERATURES = (0, 27, 70)
OWN_TEMPERATURE = {"typical": 27, "slow_cold": 0, "fast_hot": 70, "sf": 27, "fs": 27}
COLOURS = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red",
           "sf": "tab:orange", "fs": "tab:purple"}
VIN = 0.3
STOP = 1e-3
SAMPLES = 30
OUT_MIN = 0.55
THRESHOLD_LIMITS = (0.32, 0.48)
HYSTERESIS_LIMITS = (30.0, 100.0)
SIZE = (6, 3.5)
DPI = 100
THRESHOLD_FIGURES = ("threshold_rise", "threshold_fall", "threshold_rise_slow",
                     "threshold_fall_slow", "hysteresis_mv", "hysteresis_slow_mv")
LOAD_COLUMNS = ("corner", "r_load_ohm", "vout_v", "pce_pct")
TRANSISTOR_FIGURES = ("r_load_ohm", "pce_pct", "vout_v")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")


def parse_figures(path, strict):
    """Every `name = value` line of a log; strict logs allow nothing after the value."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, fields = match.group(1), match.group(2).split()
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            value = math.nan
        if not math.isfinite(value) or (strict and len(fields) != 1):
            raise MeasurementError(f"{path}:{number}: garbled figure line {line.strip()!r}")
        if name in found and found[name] != value:
            raise MeasurementError(f"{path}:{number}: {name} given twice, {found[name]:g} and {value:g}")
        found[name] = value
    return found


def read_figures(folder, names):
    """Named figures of one run folder, from its post.log and run.log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    found = parse_figures(folder / "post.log", strict=True)
    for name, value in parse_figures(folder / "run.log", strict=False).items():
        if name in found and found[name] != value:
            raise MeasurementError(f"{folder}: {name} is {found[name]:g} in post.log "
                                   f"but {value:g} in run.log")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(missing)} in post.log or run.log")
    return {name: found[name] for name in names}


def run_name(corner, temperature, vdd=None, sample=None):
    name = f"{corner}_temp_{temperature}"
    if vdd is not None:
        name += f"_vdd_{vdd:g}"
    if sample is not None:
        name += f"_sample_{sample}"
    return name


def bench_folder(runs, design, bench):
    folder = Path(runs) / design / "spec" / bench
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such bench folder")
    return folder


def read_load_sweep(path):
    """Model sweep as {corner: (r_load, vout, pce)}, sorted by load."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such model sweep")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in LOAD_COLUMNS if name not in (reader.fieldnames or ())]
        if missing:
            raise MeasurementError(f"{path}: no column {', '.join(missing)}")
        points = {}
        for row in reader:
            line = reader.line_num
            corner = (row["corner"] or "").strip()
            try:
                values = [float(row[name]) for name in LOAD_COLUMNS[1:]]
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}:{line}: not a number in {row}") from None
            if not corner or not all(math.isfinite(value) for value in values) or values[0] <= 0:
                raise MeasurementError(f"{path}:{line}: garbled row {row}")
            points.setdefault(corner, []).append(values)
    if not points:
        raise MeasurementError(f"{path}: no rows")
    sweep = {}
    for corner, rows in points.items():
        if len(rows) < 2:
            raise MeasurementError(f"{path}: one load alone for {corner}")
        table = np.array(sorted(rows))
        sweep[corner] = (table[:, 0], table[:, 1], table[:, 2])
    return sweep


def read_transistor_point(path):
    figures = parse_figures(path, strict=True)
    missing = [name for name in TRANSISTOR_FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if figures["r_load_ohm"] <= 0:
        raise MeasurementError(f"{path}: r_load_ohm must be above zero")
    return figures


# Readers of the sign-off runs

def startup_waveforms(runs):
    folder = bench_folder(runs, "firkick", "startup")
    waveforms = {}
    for corner in CORNERS:
        run = folder / run_name(corner, OWN_TEMPERATURE[corner], VIN)
        if not run.is_dir():
            raise MeasurementError(f"{run}: no such run folder")
        print(f"datasheet_plots: reading {run / 'startup.txt'}")
        table = read_wrdata(run / "startup.txt", ["v(out)", "v(ready)"])

        # check that the record reaches 1 ms
        value_at(table["time"], table["v(out)"], STOP)
        waveforms[corner] = table
    return waveforms


def output_at_stop(runs):
    folder = bench_folder(runs, "firkick", "startup")
    return {corner: [read_figures(folder / run_name(corner, temperature, VIN), ["vout_1ms"])["vout_1ms"]
                     for temperature in TEMPERATURES]
            for corner in CORNERS}


def detector_points(runs):
    """Nominal detector figures at every corner and temperature, skewed corners last."""
    points = []
    for design, corners in (("firkick", CORNERS), ("firkick_skew", SKEW_CORNERS)):
        folder = bench_folder(runs, design, "detector")
        for corner in corners:
            for temperature in TEMPERATURES:
                figures = read_figures(folder / run_name(corner, temperature), THRESHOLD_FIGURES)
                points.append((corner, temperature, figures))
    return points


def mismatch_thresholds(runs):
    """Rising thresholds of the mismatch samples at each corner's own temperature.

    Only typical must have samples. A corner with none is reported and left out, while a corner
    with some but not all of them is an error.
    """
    thresholds = {}
    for design, corners in (("firkick", CORNERS), ("firkick_skew", SKEW_CORNERS)):
        folder = bench_folder(runs, design, "detector")
        for corner in corners:
            temperature = OWN_TEMPERATURE[corner]
            samples = [folder / run_name(corner, temperature, sample=sample)
                       for sample in range(1, SAMPLES + 1)]
            present = [sample.is_dir() for sample in samples]
            if not any(present) and corner != "typical":
                print(f"datasheet_plots: no mismatch samples for {corner} at {temperature} C, "
                      "so the histogram leaves it out")
                continue
            if not all(present):
                absent = [sample.name for sample, here in zip(samples, present) if not here]
                raise MeasurementError(f"{folder}: {len(absent)} of {SAMPLES} mismatch samples "
                                       f"missing, first {absent[0]}")
            thresholds[corner] = np.array([read_figures(sample, ["threshold_rise"])["threshold_rise"]
                                           for sample in samples])
    return thresholds


# Plots

def new_figure(rows=1, ratios=None):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                                gridspec_kw={"height_ratios": ratios} if ratios else None)
    for axis in axes[:, 0]:
        axis.grid(True, linewidth=0.4)
        axis.tick_params(labelsize=8)
    return figure, list(axes[:, 0])


def save(figure, path):
    figure.tight_layout(pad=0.4)
    figure.savefig(path)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def corner_label(corner, temperature):
    return f"{corner}, {temperature} C"


def label_axes(axis, xlabel, ylabel, title, legend_size):
    """Axis labels, title and a legend at the lower right, in the datasheet's sizes."""
    axis.set_xlabel(xlabel, fontsize=9)
    axis.set_ylabel(ylabel, fontsize=9)
    axis.set_title(title, fontsize=10)
    axis.legend(loc="lower right", fontsize=legend_size)


def plot_startup(waveforms, path):
    figure, (axis,) = new_figure()
    for corner, table in waveforms.items():
        time = table["time"] * 1e3
        colour = COLOURS[corner]
        axis.plot(time, table["v(out)"], color=colour, linewidth=1.0,
                  label=corner_label(corner, OWN_TEMPERATURE[corner]))
        axis.plot(time, table["v(ready)"], color=colour, linewidth=1.0, linestyle="--")
    axis.plot([], [], color="black", linewidth=1.0, label="OUT")
    axis.plot([], [], color="black", linewidth=1.0, linestyle="--", label="READY")
    axis.axhline(OUT_MIN, color="grey", linewidth=0.8, linestyle=":")
    axis.annotate("0.55 V", (STOP * 1e3, OUT_MIN), xytext=(-4, -10), textcoords="offset points",
                  ha="right", fontsize=8, color="grey")
    axis.set_xlim(0, STOP * 1e3)
    axis.set_ylim(bottom=0)
    label_axes(axis, "time (ms)", "voltage (V)", "Start-up into 50 pF, Vin 0.30 V behind 1 kOhm", 7)
    save(figure, path)


def plot_output_temperature(outputs, path):
    figure, (axis,) = new_figure()
    for corner, values in outputs.items():
        axis.plot(TEMPERATURES, values, marker="o", color=COLOURS[corner], label=corner)
    axis.axhline(OUT_MIN, color="grey", linewidth=0.8, linestyle=":")
    axis.annotate("minimum 0.55 V", (TEMPERATURES[0], OUT_MIN), xytext=(2, 3),
                  textcoords="offset points", fontsize=8, color="grey")
    axis.set_xticks(TEMPERATURES)
    axis.set_ylim(0.5, max(max(values) for values in outputs.values()) + 0.05)
    label_axes(axis, "temperature (C)", "OUT at 1 ms (V)", "Output at 1 ms into 50 pF, Vin 0.30 V", 8)
    save(figure, path)


def plot_thresholds(points, path):
    figure, (upper, lower) = new_figure(2, ratios=[2, 1])

    # corners in groups, a gap between them
    positions, ticks, groups = [], [], {}
    place = 0
    for index, (corner, temperature, _) in enumerate(points):
        if index and corner != points[index - 1][0]:
            place += 1
        positions.append(place)
        ticks.append(str(temperature))
        groups.setdefault(corner, []).append(place)
        place += 1

    series = [
        (upper, "threshold_rise", "rising, 5 V/ms", "^", "tab:red", "full"),
        (upper, "threshold_rise_slow", "rising, 0.5 V/ms", "^", "tab:red", "none"),
        (upper, "threshold_fall", "falling, 5 V/ms", "v", "tab:blue", "full"),
        (upper, "threshold_fall_slow", "falling, 0.5 V/ms", "v", "tab:blue", "none"),
        (lower, "hysteresis_mv", "5 V/ms", "o", "black", "full"),
        (lower, "hysteresis_slow_mv", "0.5 V/ms", "o", "black", "none"),
    ]
    for axis, name, label, marker, colour, fill in series:
        axis.plot(positions, [figures[name] for _, _, figures in points], linestyle="none",
                  marker=marker, markersize=5, color=colour, fillstyle=fill, label=label)
    for axis, limits, text in ((upper, THRESHOLD_LIMITS, "{:.2f} V"),
                               (lower, HYSTERESIS_LIMITS, "{:.0f} mV")):
        for limit in limits:
            axis.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
            axis.annotate(text.format(limit), (1, limit), xycoords=("axes fraction", "data"),
                          xytext=(3, 0), textcoords="offset points", va="center", fontsize=7,
                          color="grey")

    upper.set_ylim(0.26, 0.52)
    upper.set_ylabel("OUT (V)", fontsize=9)
    upper.set_title("READY thresholds and hysteresis (nominal, schematic)", fontsize=10)
    upper.legend(loc="upper left", fontsize=7, ncol=4, columnspacing=1.0, handletextpad=0.3)
    highest = max(figures[name] for _, _, figures in points
                  for name in ("hysteresis_mv", "hysteresis_slow_mv"))
    lower.set_ylim(0, max(HYSTERESIS_LIMITS[1], highest) * 1.15)
    lower.set_ylabel("hysteresis (mV)", fontsize=8)
    lower.legend(loc="lower left", fontsize=7, ncol=2, handletextpad=0.3)
    lower.set_xticks(positions, ticks, fontsize=7)
    lower.set_xlim(positions[0] - 0.6, positions[-1] + 0.6)
    for corner, places in groups.items():
        lower.annotate(corner, (sum(places) / len(places), 0), xycoords=("data", "axes fraction"),
                       xytext=(0, -20), textcoords="offset points", ha="center", va="top",
                       fontsize=8)
    lower.set_xlabel("corner and temperature (C)", fontsize=9, labelpad=14)
    save(figure, path)


def plot_histogram(thresholds, path):
    figure, (axis,) = new_figure()
    bins = np.arange(0.30, 0.5001, 0.005)
    for corner, values in thresholds.items():
        label = (f"{corner_label(corner, OWN_TEMPERATURE[corner])}: mean {values.mean():.3f} V, "
                 f"sigma {values.std(ddof=1) * 1e3:.1f} mV")
        axis.hist(values, bins=bins, color=COLOURS[corner], alpha=0.3, histtype="stepfilled")
        axis.hist(values, bins=bins, color=COLOURS[corner], label=label, histtype="step",
                  linewidth=1.2)
    for limit in THRESHOLD_LIMITS:
        axis.axvline(limit, color="grey", linewidth=0.8, linestyle=":")
        axis.annotate(f"{limit:.2f} V", (limit, 1), xycoords=("data", "axes fraction"),
                      xytext=(3, -10), textcoords="offset points", fontsize=8, color="grey")
    axis.set_xlim(bins[0], bins[-1])
    axis.set_ylim(0, axis.get_ylim()[1] * 1.5)
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.set_xlabel("rising READY threshold at 5 V/ms (V)", fontsize=9)
    axis.set_ylabel("samples", fontsize=9)
    axis.set_title(f"READY threshold under mismatch, {SAMPLES} samples a corner (schematic)",
                   fontsize=10)
    axis.legend(loc="upper center", fontsize=7)
    save(figure, path)


def plot_load(sweep, transistor, path):
    figure, (upper, lower) = new_figure(2)
    for corner, (load, vout, pce) in sweep.items():
        colour = COLOURS.get(corner)
        upper.plot(load, vout, color=colour, label=f"model, {corner}")
        lower.plot(load, pce, color=colour)
    for axis, name in ((upper, "vout_v"), (lower, "pce_pct")):
        axis.plot(transistor["r_load_ohm"], transistor[name], linestyle="none", marker="*",
                  markersize=10, color="black", label="transistor level")
    lower.set_xscale("log")
    upper.set_ylim(bottom=0)
    upper.set_ylabel("OUT (V)", fontsize=9)
    lower.set_ylabel("PCE (%)", fontsize=9)
    lower.set_ylim(bottom=0)
    lower.set_xlabel("load resistance (Ohm)", fontsize=9)
    upper.set_title("Settled output and efficiency against load, Vin 0.30 V", fontsize=10)
    upper.legend(loc="lower right", fontsize=7, ncol=2)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, type=Path,
                        help="folder holding the sign-off output folders firkick and firkick_skew")
    parser.add_argument("--out", required=True, type=Path, help="folder for the PNG files")
    parser.add_argument("--model-sweep", type=Path,
                        help="CSV of corner, r_load_ohm, vout_v, pce_pct from the model")
    parser.add_argument("--transistor-pce", type=Path,
                        help="figures r_load_ohm, pce_pct and vout_v of the transistor-level run")
    args = parser.parse_args(argv)
    if (args.model_sweep is None) != (args.transistor_pce is None):
        parser.error("--model-sweep and --transistor-pce go together")

    # read every input before writing
    try:
        if not args.runs.is_dir():
            raise MeasurementError(f"{args.runs}: no such runs folder")
        print(f"datasheet_plots: reading the sign-off runs in {args.runs}")
        waveforms = startup_waveforms(args.runs)
        outputs = output_at_stop(args.runs)
        points = detector_points(args.runs)
        thresholds = mismatch_thresholds(args.runs)
        load = None
        if args.model_sweep is not None:
            print(f"datasheet_plots: reading {args.model_sweep} and {args.transistor_pce}")
            load = (read_load_sweep(args.model_sweep),
                    read_transistor_point(args.transistor_pce))
    except MeasurementError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    # draw
    args.out.mkdir(parents=True, exist_ok=True)
    plot_startup(waveforms, args.out / "datasheet_startup.png")
    plot_output_temperature(outputs, args.out / "datasheet_vout_temperature.png")
    plot_thresholds(points, args.out / "datasheet_ready_thresholds.png")
    plot_histogram(thresholds, args.out / "datasheet_ready_histogram.png")
    if load is not None:
        plot_load(*load, args.out / "datasheet_load.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
