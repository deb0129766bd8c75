"""Terms of the Dickson output equation from one settled period of the pump."""

import argparse
import sys

import numpy as np

from firkick.waveform import MeasurementError, read_wrdata, value_at

COLUMNS = ("vin", "out", "xtop.ph1", "xtop.ph2", "xtop.xpump.p1a", "xtop.xpump.p2a")


def terms(table, phase1_end, phase2_end, period=10e-6):
    """Drops and coupling losses of branch A, in volts, which add up to the output.

    phase2_end is the start of the CLK rising edge that ends phase 2, and phase1_end the start of
    the falling edge that ends the phase 1 after it. Each pump node's peak is its highest value
    in the half period after the change that lifts its plate, so a slow change at a slow corner
    is still read at its top.
    """
    t = table["time"]

    def at(name, instant):
        return value_at(t, table[name], instant)

    def peak(name, start):
        inside = (t >= start) & (t <= start + period / 2)
        if not inside.any():
            raise MeasurementError(f"no sample of {name} in the half period after {start:g} s")
        return float(table[name][inside].max())

    vin = float(np.mean(table["vin"]))
    swing = 0.5 * ((at("xtop.ph1", phase1_end) - at("xtop.ph1", phase2_end))
                   + (at("xtop.ph2", phase2_end) - at("xtop.ph2", phase1_end)))
    if swing <= 0:
        raise MeasurementError("the plates do not swing as the named phase ends say")

    p1_low = at("xtop.xpump.p1a", phase2_end)
    p1_peak = peak("xtop.xpump.p1a", phase2_end)
    p2_low = at("xtop.xpump.p2a", phase1_end)
    p2_peak = peak("xtop.xpump.p2a", phase1_end)
    out = at("out", phase1_end + 5e-6)

    return {
        "vin": vin,
        "plate_swing": swing,
        "input_switch_drop": vin - p1_low,
        "stage1_coupling_loss": swing - (p1_peak - p1_low),
        "odd_switch_drop": p1_peak - p2_low,
        "stage2_coupling_loss": swing - (p2_peak - p2_low),
        "output_switch_drop": p2_peak - out,
        "out": out,
    }


def predicted_output(values):
    """The Dickson output from the measured terms, N = 2."""
    return (values["vin"] - values["input_switch_drop"] + 2 * values["plate_swing"]
            - values["stage1_coupling_loss"] - values["odd_switch_drop"]
            - values["stage2_coupling_loss"] - values["output_switch_drop"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="settled_run.txt of the settle testbench")
    parser.add_argument("--phase2-end", type=float, default=595e-6)
    parser.add_argument("--phase1-end", type=float, default=600e-6)
    args = parser.parse_args(argv)
    print(f"budget: reading {args.run}")
    try:
        table = read_wrdata(args.run, COLUMNS)
        values = terms(table, args.phase1_end, args.phase2_end)
    except MeasurementError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    print(f"predicted_out = {predicted_output(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
