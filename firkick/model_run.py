"""Runs and sweeps of the real-number model."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "firkick.sv", ROOT / "model" / "firkick_tb.sv")
FOLDER = ROOT / "build" / "model"
PROGRAM = "firkick.vvp"
VIN = 0.30
LEVEL = 0.55
LOADS = tuple(np.geomspace(0.3e6, 100e6, 13))
REFINE_STEPS = 12
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)
STARTUP_FIGURES = ("vout_1ms", "time_to_055v", "ready_1ms")
EFFICIENCY_FIGURES = ("p_in", "p_out", "pce", "vout")


class ModelError(Exception):
    pass


def compile_model(folder=FOLDER, sources=SOURCES):
    """The compiled model in folder, built again when a source is newer."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / PROGRAM
    sources = [Path(source) for source in sources]
    if program.exists() and all(program.stat().st_mtime >= source.stat().st_mtime for source in sources):
        return program

    # Compile to a temporary name and rename, so that a run beside this one never sees half a file.
    handle, partial = tempfile.mkstemp(dir=folder, suffix=".vvp")
    os.close(handle)
    result = subprocess.run(["iverilog", "-g2012", "-o", partial, *map(str, sources)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        os.unlink(partial)
        raise ModelError(f"iverilog failed (exit {result.returncode}): {result.stderr.strip()}")
    os.replace(partial, program)
    return program


def plusarg(value):
    if isinstance(value, float):
        return f"{value:.9g}"
    return str(value)


def parse_figures(text):
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {value}") from None
    return figures


def run(params_path, figures, folder=FOLDER, **plusargs):
    """One vvp run with +params and the given plusargs, as a dict of its figures."""
    params_path = Path(params_path).resolve()
    program = compile_model(folder)
    command = ["vvp", "-n", str(program), f"+params={params_path}"]
    command += [f"+{name}={plusarg(value)}" for name, value in plusargs.items() if value is not None]
    result = subprocess.run(command, cwd=program.parent, capture_output=True, text=True)
    if result.returncode != 0:
        text = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"model run failed (exit {result.returncode}): {' | '.join(text[-3:])}")
    values = parse_figures(result.stdout)
    missing = [name for name in figures if name not in values]
    if missing:
        raise ModelError(f"model run printed no {', '.join(missing)}")
    return values


def startup(params_path, vgen=VIN, r_load=math.inf, t_stop=1e-3, folder=FOLDER):
    """Start-up from a discharged output: vout_1ms (V), time_to_055v (ms, inf if never), ready_1ms."""
    load = None if math.isinf(r_load) else float(r_load)
    return run(params_path, STARTUP_FIGURES, folder, mode="startup", vgen=float(vgen),
               r_load=load, t_stop=float(t_stop))


def efficiency(params_path, r_load, vgen=VIN, folder=FOLDER):
    """Settled p_in and p_out (W), pce (%) and vout (V) under r_load."""
    return run(params_path, EFFICIENCY_FIGURES, folder, mode="efficiency", vgen=float(vgen),
               r_load=float(r_load))


def best_efficiency(params_path, loads=LOADS, vgen=VIN, folder=FOLDER, refine_steps=REFINE_STEPS,
                    report=None):
    """Highest pce over the loads, refined by a golden-section search around the best of them."""
    loads = sorted(float(load) for load in loads)
    if len(loads) < 3:
        raise ModelError("the efficiency search needs at least three loads")
    results = {}

    def pce(load):
        if load not in results:
            results[load] = efficiency(params_path, load, vgen, folder)
            if report:
                report(f"model: r_load {load / 1e6:.4g} MOhm, pce {results[load]['pce']:.3f} %")
        return results[load]["pce"]

    # grid
    values = [pce(load) for load in loads]
    index = int(np.argmax(values))

    # golden section in log r between the neighbours of the best load
    low = math.log(loads[max(index - 1, 0)])
    high = math.log(loads[min(index + 1, len(loads) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    inner_low = high - ratio * (high - low)
    inner_high = low + ratio * (high - low)
    for _ in range(refine_steps):
        if pce(math.exp(inner_low)) >= pce(math.exp(inner_high)):
            high, inner_high = inner_high, inner_low
            inner_low = high - ratio * (high - low)
        else:
            low, inner_low = inner_low, inner_high
            inner_high = low + ratio * (high - low)

    r_best = max(results, key=lambda load: results[load]["pce"])
    best = results[r_best]
    return {"pce_best": best["pce"], "r_best": r_best, "vout_best": best["vout"],
            "p_in_best": best["p_in"], "p_out_best": best["p_out"],
            "at_edge": r_best in (loads[0], loads[-1]), "runs": len(results),
            "points": sorted(results.items())}


# Sweeps

def corner_params(texts):
    """corner=FILE arguments as {corner: path}, the file's stem standing in for a missing name."""
    corners = {}
    for text in texts:
        name, _, path = text.rpartition("=")
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such parameter file")
        corners[name or path.stem] = path
    return corners


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"model: wrote {path}")


def number(value, digits=6):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"


def new_figure(rows=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 2.4 + 1.6 * rows), dpi=100, sharex=True,
                                squeeze=False)
    return plt, figure, list(axes[:, 0])


def save(plt, figure, path):
    for axis in figure.axes:
        axis.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"model: wrote {path}")


def sweep_load(corners, output, folder, vgen, points):
    loads = np.geomspace(0.3e6, 100e6, points)
    rows = []
    curves = {}
    bests = {}
    for corner, params in corners.items():
        print(f"model: load sweep at {corner}, {points} loads, Vin {vgen:.2f} V")
        curve = []
        for load in loads:
            result = efficiency(params, load, vgen, folder)
            print(f"model: {corner}, r_load {load / 1e6:.4g} MOhm, vout {result['vout']:.4f} V, "
                  f"pce {result['pce']:.2f} %")
            rows.append([corner, number(load), number(result["vout"]), number(result["pce"]),
                         number(result["p_in"]), number(result["p_out"])])
            curve.append((load, result["vout"], result["pce"]))
        curves[corner] = np.array(curve)
        best = best_efficiency(params, vgen=vgen, folder=folder)
        bests[corner] = best
        print(f"model: {corner}, pce_best {best['pce_best']:.2f} % at {best['r_best'] / 1e6:.3g} MOhm "
              f"({best['runs']} runs)")
    write_csv(output / "load_sweep.csv", ["corner", "r_load_ohm", "vout_v", "pce_pct", "p_in_w", "p_out_w"],
              rows)

    plt, figure, (upper, lower) = new_figure(2)
    for corner, curve in curves.items():
        line, = upper.plot(curve[:, 0], curve[:, 1], label=corner)
        lower.plot(curve[:, 0], curve[:, 2], color=line.get_color())
        lower.plot(bests[corner]["r_best"], bests[corner]["pce_best"], marker="o", color=line.get_color())
    lower.set_xscale("log")
    upper.set_ylabel("OUT (V)")
    lower.set_ylabel("PCE (%)")
    lower.set_xlabel("load resistance (Ohm)")
    upper.set_title(f"Settled output and efficiency against load, Vin {vgen:.2f} V (model)", fontsize=10)
    upper.legend(fontsize=8)
    save(plt, figure, output / "load_sweep.png")


def sweep_vin(corners, output, folder, t_stop, step):
    vins = np.round(np.arange(0.20, 0.40 + step / 2, step), 6)
    rows = []
    curves = {}
    for corner, params in corners.items():
        print(f"model: Vin sweep at {corner}, {len(vins)} points")
        curve = []
        for vin in vins:
            result = startup(params, vin, math.inf, t_stop, folder)
            print(f"model: {corner}, Vin {vin:.3f} V, OUT {result['vout_1ms']:.4f} V")
            rows.append([corner, number(vin), number(result["vout_1ms"]),
                         number(result["time_to_055v"]), number(result["ready_1ms"])])
            curve.append((vin, result["vout_1ms"]))
        curves[corner] = np.array(curve)
    write_csv(output / "vin_sweep.csv", ["corner", "vin_v", "vout_v", "time_to_055v_ms", "ready"], rows)

    plt, figure, (axis,) = new_figure()
    for corner, curve in curves.items():
        axis.plot(curve[:, 0], curve[:, 1], marker=".", label=corner)
    axis.axhline(LEVEL, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("generator voltage (V)")
    axis.set_ylabel(f"OUT at {t_stop * 1e3:g} ms (V)")
    axis.set_title("Output from a discharged 50 pF against Vin, no load (model)", fontsize=10)
    axis.legend(fontsize=8)
    save(plt, figure, output / "vin_sweep.png")


def sweep_time(corners, output, folder, vgen, t_stop, points):
    loads = np.geomspace(0.3e6, 100e6, points)
    rows = []
    curves = {}
    for corner, params in corners.items():
        print(f"model: time to {LEVEL} V against load at {corner}, {points} loads")
        curve = []
        for load in loads:
            result = startup(params, vgen, load, t_stop, folder)
            time = result["time_to_055v"]
            print(f"model: {corner}, r_load {load / 1e6:.4g} MOhm, "
                  + (f"{time:.4f} ms" if math.isfinite(time) else f"not reached by {t_stop * 1e3:g} ms"))
            rows.append([corner, number(load), number(time), number(result["vout_1ms"])])
            curve.append((load, time))
        curves[corner] = np.array(curve)
    write_csv(output / "time_sweep.csv", ["corner", "r_load_ohm", "time_to_055v_ms", "vout_stop_v"], rows)

    plt, figure, (axis,) = new_figure()
    for corner, curve in curves.items():
        reached = np.isfinite(curve[:, 1])
        axis.plot(curve[reached, 0], curve[reached, 1], marker=".", label=corner)
    axis.set_xscale("log")
    axis.set_xlim(loads[0], loads[-1])
    axis.set_ylim(bottom=0)
    axis.set_xlabel("load resistance (Ohm)")
    axis.set_ylabel(f"time to {LEVEL} V (ms)")
    axis.set_title(f"Start-up time against load, Vin {vgen:.2f} V, up to {t_stop * 1e3:g} ms (model)",
                   fontsize=10)
    axis.legend(fontsize=8)
    save(plt, figure, output / "time_sweep.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--build", type=Path, default=FOLDER, help="folder for the compiled model")
    commands = parser.add_subparsers(dest="command", required=True)

    def sweep_command(name, text):
        command = commands.add_parser(name, help=text, parents=[common])
        command.add_argument("params", nargs="+", help="parameter files, as corner=FILE")
        command.add_argument("--output", type=Path, required=True, help="folder for the CSV and PNG")
        return command

    command = commands.add_parser("startup", help="one start-up run", parents=[common])
    command.add_argument("params")
    command.add_argument("--vgen", type=float, default=VIN)
    command.add_argument("--r-load", type=float, default=math.inf)
    command.add_argument("--t-stop", type=float, default=1e-3)

    command = sweep_command("load", "settled output and PCE against load, 0.3 to 100 MOhm")
    command.add_argument("--vgen", type=float, default=VIN)
    command.add_argument("--points", type=int, default=15)

    command = sweep_command("vin", "output at t_stop against Vin, 0.20 to 0.40 V, no load")
    command.add_argument("--t-stop", type=float, default=1e-3)
    command.add_argument("--step", type=float, default=0.01)

    command = sweep_command("time", f"time to {LEVEL} V against load, 0.3 to 100 MOhm")
    command.add_argument("--vgen", type=float, default=VIN)
    command.add_argument("--t-stop", type=float, default=1e-3)
    command.add_argument("--points", type=int, default=15)

    args = parser.parse_args(argv)
    try:
        print(f"model: compiling into {args.build}")
        compile_model(args.build)
        if args.command == "startup":
            result = startup(args.params, args.vgen, args.r_load, args.t_stop, args.build)
            for name in STARTUP_FIGURES:
                print(f"{name} = {result[name]:.6g}")
            return 0
        corners = corner_params(args.params)
        args.output.mkdir(parents=True, exist_ok=True)
        if args.command == "load":
            sweep_load(corners, args.output, args.build, args.vgen, args.points)
        elif args.command == "vin":
            sweep_vin(corners, args.output, args.build, args.t_stop, args.step)
        else:
            sweep_time(corners, args.output, args.build, args.vgen, args.t_stop, args.points)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
