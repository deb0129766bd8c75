"""Model testbench at one corner."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from firkick import model_fit, model_run, probes
from firkick.waveform import MeasurementError, figure_line, first_rise_through, read_wrdata, value_at

ROOT = Path(__file__).resolve().parent.parent
# The testbenches' own CPU report needs signoff's $ROOT, and this command reports its runs' CPU itself.
CPU_REPORT = "benches/cpu_time.inc"
STOP = 1e-3
INSTANTS = (0.2e-3, 0.5e-3, STOP)
LEVEL = 0.55
FAILURE = re.compile(r"timestep too small|simulation\(s\) aborted|^error", re.IGNORECASE | re.MULTILINE)


def top_level_text(root=ROOT):
    """The top level and its wire loads, without the block files that the netlist replaces."""
    lines = (root / "spice" / "firkick.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def inline(text, root=ROOT):
    """Replace each .include of a project bench file by its text."""
    result = []
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            if name == "spice/firkick.spice":
                result.append(top_level_text(root))
            elif name == CPU_REPORT:
                pass
            else:
                result.append(inline((root / name).read_text(), root))
            continue
        result.append(line)
    return "\n".join(result)


def transistor_deck(folder, header, netlist, root=ROOT):
    """The startup testbench's circuit for 1 ms, writing OUT and READY only."""
    body = inline((root / "benches" / "startup.sp").read_text(), root)
    body = re.sub(r"^\.save .*?(?=^[^+])", ".save v(out) v(ready)\n", body, flags=re.MULTILINE | re.DOTALL)
    body = re.sub(r"^wrdata startup\.txt .*?(?=^\.endc)", "wrdata transistor.txt v(out) v(ready)\n", body,
                  flags=re.MULTILINE | re.DOTALL)
    if "transistor.txt" not in body or ".save v(out) v(ready)\n" not in body:
        raise MeasurementError("the startup testbench no longer has the .save and wrdata lines to replace")
    title, rest = body.split("\n", 1)
    deck = folder / "transistor.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{rest}\n")
    return deck


def start(deck):
    """Start one single-threaded ngspice run in the deck's folder."""
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                               stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return process, time.monotonic()


def finish(runs):
    """Wait for every run, failing on a non-zero exit or an ngspice error in a log, and give
    each run's wall time in seconds."""
    seconds = {}
    while len(seconds) < len(runs):
        for deck, process, started in runs:
            if deck.name in seconds or process.poll() is None:
                continue
            seconds[deck.name] = time.monotonic() - started
            log = deck.with_suffix(".log").read_text()
            if process.returncode != 0 or FAILURE.search(log):
                for _, other, _ in runs:
                    if other.poll() is None:
                        other.kill()
                raise MeasurementError(f"{deck.name} failed (exit {process.returncode}); "
                                       f"see {deck.with_suffix('.log')}")
            print(f"model: {deck.name} done in {seconds[deck.name]:.0f} s")
        time.sleep(1)
    return seconds


def model_figures(params_path, vgen, folder):
    """The model's start-up at each comparison instant, and the seconds that the 1 ms run took."""
    figures = {}
    for instant in INSTANTS:
        started = time.monotonic()
        result = model_run.startup(params_path, vgen=vgen, r_load=math.inf, t_stop=instant, folder=folder)
        figures[instant] = result["vout_1ms"]
        if instant == STOP:
            seconds = time.monotonic() - started
            figures["time_to_055v"] = result["time_to_055v"]
    return figures, seconds


def transistor_figures(path):
    """OUT of the transistor run at each comparison instant, and its time to 0.55 V in ms."""
    table = read_wrdata(path, ["v(out)"])
    figures = {instant: value_at(table["time"], table["v(out)"], instant) for instant in INSTANTS}
    crossing = first_rise_through(table["time"], table["v(out)"], LEVEL)
    figures["time_to_055v"] = math.inf if crossing is None else crossing * 1e3
    return figures


def comparison_lines(model, transistor):
    """Model against transistors at each instant, 1 ms under the names of the locked row."""
    lines = []
    for instant in INSTANTS:
        suffix = "" if instant == STOP else f"_{instant * 1e4:02.0f}ms"
        lines += [figure_line(f"vout_transistor{suffix}", transistor[instant]),
                  figure_line(f"vout_model{suffix}", model[instant]),
                  figure_line(f"vout_error{suffix}", abs(model[instant] - transistor[instant]) * 1e3)]
    return lines + time_lines(model, transistor)


def time_lines(model, transistor=None):
    """Time to 0.55 V of the model and of the transistors, left out where OUT never reaches it."""
    lines = []
    for source, figures in (("transistor", transistor), ("model", model)):
        if figures is None:
            continue
        if math.isfinite(figures["time_to_055v"]):
            lines.append(figure_line(f"time_to_055v_{source}", figures["time_to_055v"]))
        else:
            print(f"model: the {source} output never reaches {LEVEL} V", file=sys.stderr)
    return lines


def cpu_seconds():
    """User and system time of this command and of every run that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--blocks-only", action="store_true",
                        help="fit and run the model without the 1 ms transistor run")
    args = parser.parse_args(argv)
    if not (args.folder and args.header and args.netlist) or math.isnan(args.vdd):
        print("model: run folder, header, netlist and vdd are all needed", file=sys.stderr)
        return 2
    folder = Path(args.folder)

    runs = []
    try:
        # start the transistor run, then the block runs beside it
        decks = [] if args.blocks_only else [transistor_deck(folder, args.header, args.netlist)]
        decks += model_fit.write_decks(folder, args.header, args.netlist)
        count = sum(probes.check_probes(deck) for deck in decks)
        print(f"model: {len(decks)} runs in {folder}, {count} hierarchical probes found in the netlist")
        runs = [(deck, *start(deck)) for deck in decks]
        blocks = [run for run in runs if run[0].name != "transistor.sp"]
        finish(blocks)

        # fit the parameters while the transistor run goes on
        params = model_fit.fit(folder)
        params_path = folder / "model_params.txt"
        model_fit.write_params(params_path, params)
        print(f"model: {len(params)} parameters fitted, written to {params_path.name}")

        # run the model from a discharged output, and search its best load
        model, model_seconds = model_figures(params_path, args.vdd, folder / "model")
        best = model_run.best_efficiency(params_path, vgen=args.vdd, folder=folder / "model")

        # compare with the transistors
        if not args.blocks_only:
            seconds = finish([run for run in runs if run[0].name == "transistor.sp"])
            transistor = transistor_figures(folder / "transistor.txt")
    except (MeasurementError, model_run.ModelError) as error:
        for _, process, _ in runs:
            if process.poll() is None:
                process.kill()
        print(f"model: {error}", file=sys.stderr)
        return 1

    if args.blocks_only:
        lines = [figure_line("vout_model", model[STOP]), *time_lines(model)]
    else:
        lines = comparison_lines(model, transistor)
    lines += [figure_line("pce_best", best["pce_best"]),
              figure_line("r_best_mohm", best["r_best"] / 1e6)]
    if not args.blocks_only:
        lines.append(figure_line("speedup", seconds["transistor.sp"] / model_seconds))
    lines += [figure_line(f"param_{name}", value) for name, value in params.items()]
    lines.append(figure_line("cpu_seconds", cpu_seconds()))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
