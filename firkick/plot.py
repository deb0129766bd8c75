"""Start-up plot of OUT and READY."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from firkick.waveform import MeasurementError, read_wrdata  # noqa: E402


def plot_startup(run, output, title):
    table = read_wrdata(run, ["v(out)", "v(ready)"])
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(table["time"] * 1e3, table["v(out)"], label="OUT")
    axes.plot(table["time"] * 1e3, table["v(ready)"], label="READY")
    axes.axhline(0.55, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(title, fontsize=10)
    axes.set_xlim(0, table["time"][-1] * 1e3)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="startup.txt written by the startup testbench")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--title", default="Start-up into 50 pF, Vin 0.30 V, typical, 27 C (schematic)")
    args = parser.parse_args(argv)
    print(f"plot: {args.run} -> {args.output}")
    try:
        plot_startup(Path(args.run), Path(args.output), args.title)
    except MeasurementError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
