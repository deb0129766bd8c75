"""Model fit on synthetic runs with known parameters."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from firkick import model_fit
from firkick.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"

VIN = 0.3
HALF = 5e-6
GATE = 2 * VIN
TRUE = {
    "c_pump": 5e-12, "ratio1": 0.97, "ratio2": 0.93,
    "vd_in": 0.004, "tau_in": 50e-9, "vd_odd": 0.1, "tau_odd": 1.8e-6, "v_slope_odd": 0.025,
    "vd_out": 0.002, "tau_out": 20e-9, "vg_out": 0.09,
    "c_plate": 0.2e-12, "c_driver": 3e-12, "c_booster": 1.5e-12, "g_leak1": 2e-11, "g_leak2": 1e-11,
    "i_leak_out": 0.5e-9, "v_leak_slope": 0.8, "v_ready_rise": 0.4, "v_ready_fall": 0.32,
}

# edges of a change, after the CLK crossing
GATE_DOWN = (20e-9, 40e-9)
PLATE_UP = (60e-9, 80e-9)
PLATE_DOWN = (100e-9, 120e-9)
GATE_UP = (140e-9, 240e-9)
WINDOW_START = 230e-9  # the rising gate at 90 %, where the fit starts the window
LEVELS = (0.50, 0.58, 0.66)
GATE_LEVEL = 0.15


def ramp(t, begin, end, low, high):
    """Value and slope of a linear ramp from low to high between two instants."""
    share = np.clip((t - begin) / (end - begin), 0, 1)
    slope = np.where((t >= begin) & (t < end), (high - low) / (end - begin), 0.0)
    return low + share * (high - low), slope


def decay(t, start, begin, target, tau):
    """Value and slope of an exponential settling from begin towards target after start."""
    age = np.maximum(t - start, 0)
    value = target + (begin - target) * np.exp(-age / tau)
    slope = np.where(t >= start, -(begin - target) / tau * np.exp(-age / tau), 0.0)
    return value, slope


def phase_times(start):
    """Samples of one phase, fine through the change, and the instants at which to take slopes.

    Every kink of a waveform is sampled twice, so that a current that steps there is
    integrated from its value on either side.
    """
    kinks = [start + offset for pair in (GATE_DOWN, PLATE_UP, PLATE_DOWN, GATE_UP) for offset in pair]
    kinks.append(start + WINDOW_START)
    fine = start + np.arange(0, 600e-9, 2e-9)
    coarse = start + np.arange(600e-9, HALF, 100e-9)
    plain = np.setdiff1d(np.concatenate((fine, coarse, [start + HALF - 1e-12])), kinks)
    times = np.concatenate((plain, kinks, kinks))
    nudge = np.concatenate((np.zeros(plain.size), np.full(len(kinks), -1e-15), np.full(len(kinks), 1e-15)))
    order = np.lexsort((nudge, times))
    return times[order], times[order] + nudge[order]


def odd_rate(difference):
    """Rate of fall of the odd switch's difference in the synthetic pump."""
    drop, tau, slope = TRUE["vd_odd"], TRUE["tau_odd"], TRUE["v_slope_odd"]
    knee = drop + slope
    floor = math.exp(-knee / slope)
    below = (np.exp((np.minimum(difference, knee) - knee) / slope) - floor) / (1 - floor)
    return np.where(difference >= knee, (difference - drop) / tau, slope / tau * below)


def synthetic_blocks():
    """A block run whose pump follows the phase equations exactly, OUT held at three levels and
    then at a low one, where the gate of the output switch stops its transfer."""
    c_pump, ratio1, ratio2 = TRUE["c_pump"], TRUE["ratio1"], TRUE["ratio2"]
    c1, c2 = c_pump / ratio1, c_pump / ratio2
    series = c1 * c2 / (c1 + c2)
    swing = VIN

    # hold five periods at the first level, then three at each
    schedule = [LEVELS[0]] * 10 + [LEVELS[1]] * 6 + [LEVELS[2]] * 6 + [GATE_LEVEL] * 6
    state = {"p1a": VIN, "p2a": LEVELS[0] + ratio2 * swing, "p1b": VIN + ratio1 * swing, "p2b": LEVELS[0]}
    columns = {name: [] for name in ("time", *model_fit.BLOCK_COLUMNS)}

    # start in phase 2
    head = np.arange(0, HALF, 100e-9)
    for name in columns:
        columns[name].append(np.zeros_like(head))
    columns["time"][-1] = head
    columns["v(gen)"][-1] = np.full_like(head, VIN)
    columns["v(vin)"][-1] = np.full_like(head, VIN)
    columns["v(ph2)"][-1] = np.full_like(head, swing)
    columns["v(ga)"][-1] = np.full_like(head, GATE)
    for node, value in state.items():
        columns[f"v(xpump.{node})"][-1] = np.full_like(head, value)
    columns["v(out)"][-1] = np.full_like(head, LEVELS[0])

    for count, out in enumerate(schedule):
        start = HALF * (count + 1)
        t, at = phase_times(start)
        if count % 2 == 0:
            odd, other, up, down, gate_down, gate_up = "a", "b", "v(ph1)", "v(ph2)", "v(ga)", "v(gb)"
        else:
            odd, other, up, down, gate_down, gate_up = "b", "a", "v(ph2)", "v(ph1)", "v(gb)", "v(ga)"
        levels = {}
        slopes = {}

        # drive CLK, plates and gates
        clk_low, clk_high = (0.0, VIN) if count % 2 == 0 else (VIN, 0.0)
        levels["v(clk)"] = ramp(t, start - 50e-9, start + 50e-9, clk_low, clk_high)[0]
        levels[up] = ramp(t, start + PLATE_UP[0], start + PLATE_UP[1], 0, swing)[0]
        up_slope = ramp(at, start + PLATE_UP[0], start + PLATE_UP[1], 0, swing)[1]
        levels[down] = ramp(t, start + PLATE_DOWN[0], start + PLATE_DOWN[1], swing, 0)[0]
        down_slope = ramp(at, start + PLATE_DOWN[0], start + PLATE_DOWN[1], swing, 0)[1]
        levels[gate_down] = ramp(t, start + GATE_DOWN[0], start + GATE_DOWN[1], GATE, 0)[0]
        levels[gate_up] = ramp(t, start + GATE_UP[0], start + GATE_UP[1], 0, GATE)[0]

        # lift the nodes with their plates
        on_up = {f"p1{odd}": ratio1, f"p2{other}": ratio2}
        on_down = {f"p1{other}": ratio1, f"p2{odd}": ratio2}
        for node, value in state.items():
            if node in on_up:
                levels[node] = value + on_up[node] * (levels[up] - 0)
                slopes[node] = on_up[node] * up_slope
            else:
                levels[node] = value + on_down[node] * (levels[down] - swing)
                slopes[node] = on_down[node] * down_slope
        lifted = {node: value + (on_up[node] * swing if node in on_up else -on_down[node] * swing)
                  for node, value in state.items()}

        # move the charge over the window
        begin = start + WINDOW_START
        after, moving = t >= begin, at >= begin
        p1, p2 = f"p1{odd}", f"p2{odd}"
        difference = lifted[p1] - lifted[p2]
        odd_args = (TRUE["vd_odd"], TRUE["tau_odd"], TRUE["v_slope_odd"])
        value = np.where(after, model_fit.odd_difference(difference, np.maximum(t - begin, 0), *odd_args),
                         difference)
        crossing = model_fit.odd_difference(difference, np.maximum(at - begin, 0), *odd_args)
        slope = np.where(moving, -odd_rate(crossing), 0.0)
        moved = series * (difference - value)
        levels[p1] = np.where(after, lifted[p1] - moved / c1, levels[p1])
        levels[p2] = np.where(after, lifted[p2] + moved / c2, levels[p2])
        slopes[p1] = np.where(moving, series * slope / c1, slopes[p1])
        slopes[p2] = np.where(moving, -series * slope / c2, slopes[p2])
        refill = f"p1{other}"
        target = VIN - TRUE["vd_in"]
        levels[refill] = np.where(after, decay(t, begin, lifted[refill], target, TRUE["tau_in"])[0], levels[refill])
        slopes[refill] = np.where(moving, decay(at, begin, lifted[refill], target, TRUE["tau_in"])[1], slopes[refill])
        output = f"p2{other}"
        gate = lifted[p2] + moved[-1] / c2
        target = min(lifted[output], max(out + TRUE["vd_out"], gate + TRUE["vg_out"]))
        levels[output] = np.where(after, decay(t, begin, lifted[output], target, TRUE["tau_out"])[0], levels[output])
        slopes[output] = np.where(moving, decay(at, begin, lifted[output], target, TRUE["tau_out"])[1], slopes[output])

        # draw the currents
        i_pump = c1 * slopes[refill] * moving
        i_out = -c2 * slopes[output] * moving
        plate_up = (c_pump * (2 * up_slope - slopes[f"p1{odd}"] - slopes[f"p2{other}"])
                    + TRUE["c_plate"] * up_slope)
        plate_down = (c_pump * (2 * down_slope - slopes[f"p1{other}"] - slopes[f"p2{odd}"])
                      + TRUE["c_plate"] * down_slope)
        i_clock = (np.maximum(plate_up, 0) + np.maximum(plate_down, 0)
                   + TRUE["c_driver"] * VIN / (2 * HALF))
        i_booster = np.full_like(t, TRUE["c_booster"] * VIN / (2 * HALF))

        table = {
            "time": t, "v(gen)": np.full_like(t, VIN), "v(vin)": np.full_like(t, VIN),
            "v(out)": np.full_like(t, out), "v(clk)": levels["v(clk)"],
            "v(ph1)": levels["v(ph1)"], "v(ph2)": levels["v(ph2)"], "v(ga)": levels["v(ga)"],
            "v(gb)": levels["v(gb)"],
            "i(vgen)": -(i_clock + i_booster + i_pump), "i(vout)": i_out, "i(vsense_clock)": i_clock,
            "i(vsense_booster)": i_booster, "i(vsense_pump)": i_pump,
            "i(vsense_ph1)": plate_up if up == "v(ph1)" else plate_down,
            "i(vsense_ph2)": plate_up if up == "v(ph2)" else plate_down,
            "i(vsense_bk1)": np.zeros_like(t), "i(vsense_bk2)": np.zeros_like(t),
            "i(vsense_ready)": np.zeros_like(t),
        }
        for node in state:
            table[f"v(xpump.{node})"] = levels[node]
        for name in columns:
            columns[name].append(table[name])
        state = {node: float(levels[node][-1]) for node in state}

    return {name: np.concatenate(parts) for name, parts in columns.items()}


def synthetic_detector():
    """OUT ramped up, held at five levels and ramped down through a detector with known levels."""
    slope = 5e3
    points = [(0.0, 0.0), (0.9 / slope, 0.9)]
    for level in (0.9, 0.8, 0.7, 0.6, 0.5):
        time, value = points[-1]
        if value != level:
            points.append((time + 20e-6, level))
        points.append((points[-1][0] + 100e-6, level))
    points.append((points[-1][0] + 0.5 / slope, 0.0))
    t = np.arange(0, points[-1][0], 0.1e-6)
    out = np.interp(t, *zip(*points))
    ready = np.zeros_like(t)
    on = False
    for index, value in enumerate(out):
        rising = index > 0 and value > out[index - 1]
        falling = index > 0 and value < out[index - 1]
        if rising and value >= TRUE["v_ready_rise"]:
            on = True
        if falling and value <= TRUE["v_ready_fall"]:
            on = False
        ready[index] = value if on else 0.0
    current = TRUE["i_leak_out"] * np.exp((out - model_fit.LOAD_REFERENCE) / TRUE["v_leak_slope"])
    return {"time": t, "v(out)": out, "v(ready)": ready, "i(vout)": -current}


def synthetic_hold():
    """Pump nodes at the OUT level, each drooping at the rate its leak gives."""
    t = np.linspace(0, 20e-6, 201)
    table = {"time": t, "v(ph1)": np.full_like(t, VIN)}
    level = 2.2 * VIN
    for stage, ratio in (("p1", TRUE["ratio1"]), ("p2", TRUE["ratio2"])):
        rate = TRUE[f"g_leak{stage[1]}"] * (level - ratio * VIN) / (TRUE["c_pump"] / ratio)
        for branch in ("a", "b"):
            table[f"v(xpump.{stage}{branch})"] = level - rate * t
    return table


def synthetic_odd():
    """Free discharge of the odd switch from 0.24 V, P2A held."""
    t = np.linspace(0, 30e-6, 1501)
    difference = model_fit.odd_difference(0.24, t, TRUE["vd_odd"], TRUE["tau_odd"], TRUE["v_slope_odd"])
    return {"time": t, "v(xpump.p1a)": 0.6 + difference, "v(xpump.p2a)": np.full_like(t, 0.6)}


def synthetic_capacitor():
    t = np.linspace(0, 1e-6, 101)
    return {"time": t, "v(top)": t / 1e-6, "i(vramp)": np.full_like(t, -TRUE["c_pump"] / 1e-6)}


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def synthetic_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_runs")
    write_table(folder / "model_blocks.txt", synthetic_blocks())
    write_table(folder / "model_cap.txt", synthetic_capacitor())
    write_table(folder / "model_hold.txt", synthetic_hold())
    write_table(folder / "model_detector.txt", synthetic_detector())
    write_table(folder / "model_odd.txt", synthetic_odd())
    return folder


@pytest.fixture(scope="module")
def fitted(synthetic_folder):
    return model_fit.analyse(synthetic_folder)


def test_transfer_fit_known_answer():
    window = 4.7e-6
    start = np.array([0.15, 0.2, 0.3, 0.4])
    fraction = math.exp(-window / 1.5e-6)
    end = 0.08 + (start - 0.08) * fraction
    drop, tau = model_fit.transfer_fit(start, end, window)
    assert drop == pytest.approx(0.08, rel=1e-6)
    assert tau == pytest.approx(1.5e-6, rel=1e-6)


def test_transfer_fit_refuses_a_transfer_that_moves_nothing():
    with pytest.raises(MeasurementError):
        model_fit.transfer_fit([0.1, 0.2], [0.1, 0.05], 4.7e-6)


def test_odd_switch_drop_and_time_constant(fitted):
    params, _ = fitted
    assert params["vd_odd"] == pytest.approx(TRUE["vd_odd"], rel=0.02)
    assert params["tau_odd"] == pytest.approx(TRUE["tau_odd"], rel=0.02)
    assert params["v_slope_odd"] == pytest.approx(TRUE["v_slope_odd"], rel=0.02)


@pytest.mark.parametrize("start, slope", [(0.4, 0.025), (0.2, 0.025), (0.11, 0.025), (0.05, 0.025),
                                          (0.01, 0.025), (0.3, 0.0), (0.08, 0.0)])
def test_odd_difference_follows_its_current(start, slope):
    # Integrate the switch current in small explicit steps and compare with the closed form.
    drop, tau = 0.1, 1.5e-6
    knee = drop + slope
    step = 1e-10
    difference = start
    for _ in range(int(4.5e-6 / step)):
        if difference > knee:
            rate = (difference - drop) / tau
        elif slope > 0:
            floor = math.exp(-knee / slope)
            rate = slope / tau * (math.exp((difference - knee) / slope) - floor) / (1 - floor)
        else:
            rate = 0.0
        difference -= rate * step
    closed = float(model_fit.odd_difference(start, 4.5e-6, drop, tau, slope))
    assert closed == pytest.approx(difference, abs=2e-5)


def test_odd_difference_keeps_a_negative_start():
    assert float(model_fit.odd_difference(-0.05, 4.5e-6, 0.1, 1.5e-6, 0.025)) == -0.05


def test_odd_transfer_fit_known_answer():
    start = np.array([0.18, 0.24, 0.3, 0.36, 0.42])
    end = model_fit.odd_difference(start, 4.6e-6, 0.107, 1.44e-6, 0.026)
    drop, tau = model_fit.odd_transfer_fit(start, end, 4.6e-6, 0.026)
    assert drop == pytest.approx(0.107, abs=1e-4)
    assert tau == pytest.approx(1.44e-6, rel=1e-3)


def test_odd_slope_fit_refuses_a_rising_difference():
    table = synthetic_odd()
    table["v(xpump.p1a)"] = table["v(xpump.p1a)"][::-1]
    with pytest.raises(MeasurementError, match="odd switch run"):
        model_fit.odd_slope_fit(table, 5e-6)


def test_output_gate_drive(fitted):
    params, _ = fitted
    assert params["vg_out"] == pytest.approx(TRUE["vg_out"], abs=1e-3)
    assert params["vg_out_slope"] == 0.0


def test_gate_drive_refuses_a_level_that_out_stops():
    figures = {"out": 0.5, "p2a_middle": 0.2, "p2b_middle": 0.505, "p2a_stop": 0.51, "p2b_stop": 0.2}
    with pytest.raises(MeasurementError, match="does not stop it"):
        model_fit.gate_drive(figures)
    figures = dict(figures, out=0.3)
    assert model_fit.gate_drive(figures) == pytest.approx((0.3075, 0.0))


def test_gate_drive_follows_out_where_two_levels_stop_on_the_gate():
    low = {"out": 0.15, "p2a_middle": 0.2, "p2b_middle": 0.42, "p2a_stop": 0.42, "p2b_stop": 0.2}
    bound = {"out": 0.45, "p2a_middle": 0.3, "p2b_middle": 0.49, "p2a_stop": 0.49, "p2b_stop": 0.3}
    free = {"out": 0.51, "p2a_middle": 0.3, "p2b_middle": 0.515, "p2a_stop": 0.515, "p2b_stop": 0.3}
    assert model_fit.gate_drive(low, [free]) == pytest.approx((0.22, 0.0))
    # 0.22 V at OUT = 0.15 V and 0.19 V at 0.45 V
    assert model_fit.gate_drive(low, [bound, free]) == pytest.approx((0.235, -0.1))


def test_input_and_output_switches(fitted):
    params, _ = fitted
    assert params["vd_in"] == pytest.approx(TRUE["vd_in"], abs=0.5e-3)
    assert params["vd_out"] == pytest.approx(TRUE["vd_out"], abs=0.5e-3)
    assert params["tau_in"] == pytest.approx(TRUE["tau_in"], rel=0.1)
    assert params["tau_out"] == pytest.approx(TRUE["tau_out"], rel=0.1)


def test_coupling_window_and_swing(fitted):
    params, _ = fitted
    assert params["beta1"] == pytest.approx(1 / TRUE["ratio1"] - 1, rel=0.02)
    assert params["beta2"] == pytest.approx(1 / TRUE["ratio2"] - 1, rel=0.02)
    assert params["t_window"] == pytest.approx(HALF - WINDOW_START, rel=1e-3)
    assert params["swing_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert params["c_pump"] == pytest.approx(TRUE["c_pump"], rel=1e-3)


def test_supply_charges(fitted):
    params, _ = fitted
    assert params["c_plate"] == pytest.approx(TRUE["c_plate"], rel=0.05)
    for name in ("c_driver", "c_booster"):
        assert params[name] == pytest.approx(TRUE[name], rel=0.01), name
    assert abs(params["q_back0"]) < 1e-17
    assert abs(params["q_back1"]) < 1e-17


def test_leaks_load_and_detector(fitted):
    params, _ = fitted
    for name in ("g_leak1", "g_leak2", "i_leak_out", "v_leak_slope"):
        assert params[name] == pytest.approx(TRUE[name], rel=0.02), name
    assert params["v_ready_rise"] == pytest.approx(TRUE["v_ready_rise"], abs=2e-3)
    assert params["v_ready_fall"] == pytest.approx(TRUE["v_ready_fall"], abs=2e-3)


def test_phase_equations_match_the_synthetic_pump(fitted):
    params, levels = fitted
    assert [round(figures["out"], 3) for figures in levels] == list(LEVELS)
    unloaded = dict(params, i_leak_out=0.0)
    for figures in levels:
        pump_out = model_fit.steady_current(unloaded, figures["out"], VIN, r_gen=0.0)[0]
        assert pump_out == pytest.approx(figures["i_out"], rel=0.02)


def test_parameter_file_round_trip(fitted, tmp_path):
    params, _ = fitted
    path = tmp_path / "model.params"
    model_fit.write_params(path, params)
    again = model_fit.read_params(path)
    assert set(again) == set(model_fit.NAMES)
    for name in model_fit.NAMES:
        assert again[name] == pytest.approx(params[name], rel=1e-5, abs=1e-30)


@pytest.mark.parametrize("missing", ["model_detector.txt", "model_odd.txt"])
def test_missing_run_file(synthetic_folder, tmp_path, missing):
    for name in ("model_blocks.txt", "model_cap.txt", "model_hold.txt", "model_detector.txt", "model_odd.txt"):
        if name != missing:
            shutil.copy(synthetic_folder / name, tmp_path / name)
    with pytest.raises(MeasurementError, match=missing):
        model_fit.fit(tmp_path)


def test_garbled_run_file(synthetic_folder, tmp_path):
    for name in ("model_blocks.txt", "model_hold.txt", "model_detector.txt", "model_odd.txt"):
        shutil.copy(synthetic_folder / name, tmp_path / name)
    shutil.copy(CASES / "model_cap_garbled.txt", tmp_path / "model_cap.txt")
    with pytest.raises(MeasurementError, match="model_cap.txt"):
        model_fit.fit(tmp_path)


def test_odd_run_without_p2a_fails(synthetic_folder, tmp_path):
    for name in ("model_blocks.txt", "model_cap.txt", "model_hold.txt", "model_detector.txt"):
        shutil.copy(synthetic_folder / name, tmp_path / name)
    table = synthetic_odd()
    del table["v(xpump.p2a)"]
    write_table(tmp_path / "model_odd.txt", table)
    with pytest.raises(MeasurementError, match="model_odd.txt: no column 'v\\(xpump.p2a\\)'"):
        model_fit.fit(tmp_path)


def test_block_run_without_its_low_level_fails(synthetic_folder, tmp_path):
    for name in ("model_cap.txt", "model_hold.txt", "model_detector.txt", "model_odd.txt"):
        shutil.copy(synthetic_folder / name, tmp_path / name)
    table = synthetic_blocks()
    kept = table["time"] < HALF * 23
    write_table(tmp_path / "model_blocks.txt", {name: column[kept] for name, column in table.items()})
    with pytest.raises(MeasurementError, match="2 held OUT levels above the lowest"):
        model_fit.fit(tmp_path)


def test_parameter_out_of_range(fitted, tmp_path):
    params, _ = fitted
    path = tmp_path / "model.params"
    model_fit.write_params(path, dict(params, beta1=-0.2))
    with pytest.raises(MeasurementError, match="beta1"):
        model_fit.read_params(path)


def test_decks_carry_header_netlist_and_top_level(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=0.3\n")
    netlist.write_text("* cells\n")
    decks = model_fit.write_decks(tmp_path / "run", header, netlist)
    assert [deck.name for deck in decks] == list(model_fit.BODIES)
    for deck in decks:
        lines = deck.read_text().splitlines()
        assert lines[0].startswith("Firkick model")
        assert lines[1] == f".include {header.resolve()}"
        assert lines[2] == f".include {netlist.resolve()}"
        includes = [line for line in lines if line.lower().startswith(".include")]
        assert len(includes) == 2
        assert any(line.startswith(".subckt firkick_loads") for line in lines)
        assert lines[-1] == ".end"


def test_checked_keeps_a_heavy_driver_and_refuses_a_wrong_unit():
    params = {name: (low + high) / 2 for name, (low, high) in model_fit.RANGES.items()}
    for name in ("c_driver", "c_booster", "c_plate"):
        heavy = dict(params, **{name: 66e-12})
        assert model_fit.checked(heavy)[name] == 66e-12
        with pytest.raises(MeasurementError, match=name):
            model_fit.checked(dict(params, **{name: 66e-9}))
        with pytest.raises(MeasurementError, match=name):
            model_fit.checked(dict(params, **{name: -66e-12}))
    missing = dict(params)
    del missing["c_driver"]
    with pytest.raises(MeasurementError, match="c_driver: not fitted"):
        model_fit.checked(missing)
