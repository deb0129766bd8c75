"""Clock-period window of the whole circuit, from the clock_window runs."""

import argparse
import math
import re
import sys
from pathlib import Path

from firkick.waveform import MeasurementError

POINTS = ("typical", "slow_cold", "fast_hot", "ss_cold_bcs", "ff_hot_wcs", "sf_cold", "fs_hot")
PERIODS = ("20u", "14.2857u", "10u", "7.14286u", "5u")

# row figure, least, greatest
LIMITS = (
    ("vout_1ms", 0.60, None),
    ("margin_ga", 0.0, None),
    ("margin_gb", 0.0, None),
    ("margin_gb_off", 0.0, None),
    ("margin_ga_on", 0.0, None),
    ("ga_high", 1.7, None),
    ("change_to_phase1", None, 2.2),
    ("change_to_phase2", None, 2.2),
    ("refill_left_phase1", 0.0, None),
    ("refill_left_phase2", 0.0, None),
    ("q_back", None, 0.1),
)

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S*)\s*$")
STOP_TIME = re.compile(r"timestep too small; time = (\S+?),", re.IGNORECASE)
CPU_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)")
POINT_COUNT = re.compile(r"^Transient timepoints = (\d+)")
STOPS = (
    ("timestep too small", "timestep too small"),
    ("singular matrix", "singular matrix"),
    ("gmin stepping failed", "no operating point"),
)


def period_seconds(text):
    """Period of a run folder's name, such as 14.2857u, in seconds."""
    if not text.endswith("u"):
        raise MeasurementError(f"period {text!r} is not in us")
    return float(text[:-1]) * 1e-6


def read_run(folder, over=False):
    """Figures, stop and cost of one run, from its ngspice log.

    A log that ends before the run's cost is printed is a crash once the signoff run is over,
    and an unfinished run before then.
    """
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no such run log")
    run = {"figures": {}, "stop": None, "stop_time": None, "cpu_s": None, "points": None}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        lower = line.lower()
        for marker, stop in STOPS:
            if marker in lower and run["stop"] is None:
                run["stop"] = stop
        match = STOP_TIME.search(line)
        if match:
            run["stop_time"] = float(match.group(1))
        match = CPU_TIME.match(line)
        if match:
            run["cpu_s"] = float(match.group(1))
            continue
        match = POINT_COUNT.match(line)
        if match:
            run["points"] = int(match.group(1))
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()

        # skip an empty echo, which a measure that failed in a stopped run leaves
        if not value:
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise MeasurementError(f"{log}:{number}: {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(number_value):
            raise MeasurementError(f"{log}:{number}: {name} is not finite")
        run["figures"][name] = number_value
    if run["cpu_s"] is None and run["stop"] is None:
        if not over:
            raise MeasurementError(f"{log}: the run did not finish")
        run["stop"] = "crashed"
    return run


def judge(run):
    """Rows that a run misses, by figure name; a missing figure is a miss."""
    if run["stop"] is not None:
        if run["stop_time"] is not None:
            return [f"{run['stop']} at {run['stop_time'] * 1e6:.0f} us"]
        return [run["stop"]]

    # Report a driver that never lifted GA as stalled, with its output alone, because its
    # edges and change figures then time noise crossings.
    ga_high = run["figures"].get("ga_high")
    if ga_high is not None and ga_high < 0.5:
        vout = run["figures"].get("vout_1ms")
        return ["stalled, GA never lifted"] + (["vout_1ms"] if vout is None or vout < LIMITS[0][1] else [])

    misses = []
    for name, least, greatest in LIMITS:
        value = run["figures"].get(name)
        if value is None:
            misses.append(f"{name} missing")
        elif least is not None and value < least:
            misses.append(name)
        elif greatest is not None and value > greatest:
            misses.append(name)
    return misses


def window(periods, holds):
    """Shortest half period and longest period in us, each with its bracket, over the periods that hold.

    The periods are in seconds, and holds says whether each one held. A window with a failing
    period inside it is reported as split.
    """
    passing = [period for period, held in zip(periods, holds) if held]
    if not passing:
        return {"shortest_half_us": None, "longest_us": None, "split": False,
                "half_bracket": None, "long_bracket": None}
    ordered = sorted(zip(periods, holds))
    low = min(passing)
    high = max(passing)
    split = any(low < period < high and not held for period, held in ordered)
    shorter = [period for period, _ in ordered if period < low]
    longer = [period for period, _ in ordered if period > high]
    return {
        "shortest_half_us": low / 2 * 1e6,
        "longest_us": high * 1e6,
        "split": split,
        "half_bracket": max(shorter) / 2 * 1e6 if shorter else None,
        "long_bracket": min(longer) * 1e6 if longer else None,
    }


def collect(runs_folders, partial=False):
    """Every run of the grid, read and judged; a missing run fails unless partial.

    A run found in a later folder replaces the same run of an earlier one.
    """
    if isinstance(runs_folders, (str, Path)):
        runs_folders = [runs_folders]
    grid = {}
    for runs_folder in map(Path, runs_folders):
        if not runs_folder.is_dir():
            raise MeasurementError(f"{runs_folder}: no such folder")

        # take a signoff run or sim as over once its values are written
        over = (runs_folder.parent / "values.csv").is_file()

        for point in POINTS:
            for period in PERIODS:
                folder = runs_folder / f"{point}_clk_period_{period}"
                if folder.is_dir() or (point, period) not in grid:
                    grid[point, period] = folder, over

    runs = {}
    for key, (folder, over) in grid.items():
        try:
            runs[key] = read_run(folder, over)
        except MeasurementError:
            if not partial:
                raise
            runs[key] = None
    return runs


def format_value(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def run_table(grid):
    """Table of every run, as a reStructuredText csv-table."""
    columns = ("vout_1ms", "margin_ga", "margin_gb", "margin_gb_off", "margin_ga_on", "ga_high",
               "change_to_phase1", "change_to_phase2", "q_back")
    units = {"vout_1ms": "V", "ga_high": "VIN", "q_back": "pC"}
    header = ["Point", "kHz", *[f"{name} ({units.get(name, 'us')})" for name in columns],
              "CPU min", "Misses"]
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in header), ""]
    for point in POINTS:
        for period in PERIODS:
            run = grid[point, period]
            cells = [point, f"{1 / period_seconds(period) / 1e3:.0f}"]
            if run is None:
                cells += [""] * (len(columns) + 1) + ["not run"]
            else:
                # blank the figures of a run that stopped before the end of its measured period
                figures = dict(run["figures"])
                end = (figures.get("t_start_us", 0) + figures.get("period_us", 0)) * 1e-6
                if run["stop_time"] is not None and run["stop_time"] < end:
                    figures = {}
                for name in columns:
                    cells.append(format_value(figures.get(name), 4 if name == "q_back" else 3))
                cells.append(format_value(None if run["cpu_s"] is None else run["cpu_s"] / 60, 1))
                misses = judge(run)
                cells.append(", ".join(misses) if misses else "none")
            lines.append("   " + ", ".join(f'"{cell}"' if "," in cell else cell for cell in cells))
    return lines


def window_table(grid):
    """Each point's window, from the runs that finished."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Point", "     - Frequencies that hold (kHz)", "     - Shortest half period (us)",
             "     - Longest period (us)"]
    periods = [period_seconds(period) for period in PERIODS]
    for point in POINTS:
        runs = [grid[point, period] for period in PERIODS]
        done = [(period, run) for period, run in zip(periods, runs) if run is not None]
        result = window([period for period, _ in done], [not judge(run) for _, run in done])
        lines.append(f"   * - {point}")
        if len(done) < len(PERIODS):
            lines += ["     - incomplete"] * 3
            continue
        stopped = sum(run["stop"] is not None for _, run in done)
        if stopped:
            lines += [f"     - incomplete, {stopped} runs stopped"] + ["     - incomplete"] * 2
            continue
        if result["shortest_half_us"] is None:
            lines += ["     - none"] + ["     - no period holds"] * 2
            continue
        holding = [f"{1 / period / 1e3:.0f}" for period, run in done if not judge(run)]
        lines.append(f"     - {', '.join(sorted(holding, key=float))}")
        half = f"{result['shortest_half_us']:.2f}"
        if result["half_bracket"] is not None:
            half += f" (fails at {result['half_bracket']:.2f})"
        else:
            half += " or less (shortest measured)"
        longest = f"{result['longest_us']:.1f}"
        if result["long_bracket"] is not None:
            longest += f" (fails at {result['long_bracket']:.1f})"
        else:
            longest += " or more (longest measured)"
        if result["split"]:
            longest += ", split by a failing period"
        lines += [f"     - {half}", f"     - {longest}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+",
                        help="spec/clock_window folders of signoff runs, a later one replacing runs of an earlier one")
    parser.add_argument("--partial", action="store_true", help="list runs not yet finished as not run")
    args = parser.parse_args(argv)
    try:
        grid = collect(args.runs, partial=args.partial)
    except MeasurementError as error:
        print(f"clock_window: {error}", file=sys.stderr)
        return 1
    finished = sum(run is not None for run in grid.values())
    print(f"clock_window: {finished} of {len(grid)} runs finished", file=sys.stderr)
    print("\n".join(run_table(grid)))
    print()
    print("\n".join(window_table(grid)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
