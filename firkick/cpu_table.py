"""CPU minutes of each testbench in a finished sign-off run."""

import argparse
import re
import sys
from pathlib import Path

from firkick.waveform import MeasurementError

FIGURE = re.compile(r"^cpu_seconds = (\S+)\s*$", re.MULTILINE)


def run_seconds(log):
    """CPU seconds that one run printed last in its log."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such log")
    values = FIGURE.findall(log.read_text(errors="replace"))
    if not values:
        raise MeasurementError(f"{log}: no cpu_seconds line")
    try:
        seconds = float(values[-1])
    except ValueError:
        raise MeasurementError(f"{log}: cpu_seconds is not a number: {values[-1]!r}") from None
    if not seconds >= 0:
        raise MeasurementError(f"{log}: cpu_seconds is negative: {seconds}")
    return seconds


def collect(runs):
    """Runs and CPU seconds for each configuration and testbench, faults apart from rows.

    A deck's run logs to CONFIG/spec/BENCH/RUN/run.log and a command's to command.log there, and
    a fault's copy keeps the same layout below CONFIG/faults/FAULT.
    """
    runs = Path(runs)
    totals = {}
    logs = sorted([*runs.glob("*/**/spec/*/*/run.log"), *runs.glob("*/**/spec/*/*/command.log")])
    for log in logs:
        parts = log.relative_to(runs).parts
        config, bench = parts[0], parts[-3]
        group = "faults" if "faults" in parts[1:-4] else "rows"
        count, seconds = totals.get((config, group, bench), (0, 0.0))
        totals[(config, group, bench)] = (count + 1, seconds + run_seconds(log))
    if not totals:
        raise MeasurementError(f"{runs}: no run logs")
    return totals


def table(totals):
    """Lines of a table of runs and CPU minutes, and the sum."""
    lines = ["| Configuration | Group | Testbench | Runs | CPU minutes |", "|---|---|---|---|---|"]
    for (config, group, bench), (count, seconds) in sorted(totals.items()):
        lines.append(f"| {config} | {group} | {bench} | {count} | {seconds / 60:.1f} |")
    runs = sum(count for count, _ in totals.values())
    seconds = sum(seconds for _, seconds in totals.values())
    lines.append(f"| all | | | {runs} | {seconds / 60:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff", help="folder of the sign-off runs")
    args = parser.parse_args(argv)
    print(f"cpu_table: reading the run logs below {args.runs}")
    try:
        lines = table(collect(args.runs))
    except MeasurementError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
