"""Self-clocked figures from small waveform files."""

from pathlib import Path

import numpy as np
import pytest

from firkick import post, self_clocked
from firkick.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def square(t, vin, first_rise, period, high, edge=0.5e-6, swing=1.0):
    """CLK at VIN amplitude, rising at first_rise and every period after, high for high seconds
    between the middles of its edges, with linear edges."""
    phase = np.where(t >= first_rise - edge / 2, (t - first_rise + edge / 2) % period, -1.0)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    shape = np.where(phase < 0, 0.0, up - down)
    return swing * vin * shape


def test_clock_rises_at_the_middle_of_each_edge():
    t = np.linspace(0, 100e-6, 100001)
    vin = np.full_like(t, 0.3)
    rises = self_clocked.clock_rises(t, square(t, vin, 20e-6, 10e-6, 4e-6), vin)
    assert rises == pytest.approx(20e-6 + 10e-6 * np.arange(8), abs=2e-9)


def test_clock_rises_skip_falling_edges_and_part_swings():
    t = np.linspace(0, 100e-6, 100001)
    vin = np.full_like(t, 0.3)
    inverted = vin - square(t, vin, 20e-6, 10e-6, 4e-6)
    assert self_clocked.clock_rises(t, inverted, vin)[0] == pytest.approx(24e-6, abs=2e-9)
    partial = 0.2 * vin + square(t, vin, 20e-6, 10e-6, 4e-6, swing=0.6)
    assert self_clocked.clock_rises(t, partial, vin).size == 0


def startup_tables(folder, clock_start=20e-6, with_clock=True):
    t = np.linspace(0, 1e-3, 50001)
    out = 0.75 * (1 - np.exp(-t / 0.2e-3))
    columns = {"time": t, "v(out)": out, "v(ready)": np.where(out > 0.4, out, 0.0),
               "i(vsense_out)": np.full_like(t, -5e-9), "i(vsense_substrate)": np.zeros_like(t)}
    for name in post.INNER_NODES:
        columns.setdefault(name, np.full_like(t, 0.3))
    write_table(folder / "startup.txt", columns)
    gen = np.minimum(t / 10e-6, 1) * 0.3
    vin = 0.95 * gen
    if with_clock:
        write_table(folder / "clock.txt", {"time": t, "v(gen)": gen, "v(vin)": vin,
                                           "v(xtop.clk)": square(t, vin, clock_start, 10e-6, 5e-6)})


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_startup_times_the_oscillator_from_the_generator_at_025_v(tmp_path):
    startup_tables(tmp_path)
    values = figures(self_clocked.startup(tmp_path))
    # generator at 0.25 V at 8.333 us; the first full-swing period ends at the second rise, 30 us
    assert values["startup_us"] == pytest.approx(30 - 25 / 3, abs=0.02)
    assert values["period_us"] == pytest.approx(10, abs=0.01)
    assert values["half_period_min_us"] == pytest.approx(5, abs=0.01)
    assert values["duty_pct"] == pytest.approx(50, abs=0.2)
    assert values["extra_edges"] == 0
    assert values["vout_1ms"] == pytest.approx(0.75 * (1 - np.exp(-5)), abs=1e-4)
    assert values["ready_1ms"] == pytest.approx(1.0)


def test_startup_late_clock_moves_the_figure(tmp_path):
    startup_tables(tmp_path, clock_start=60e-6)
    assert figures(self_clocked.startup(tmp_path))["startup_us"] == pytest.approx(70 - 25 / 3, abs=0.02)


def test_startup_without_clock_file_fails(tmp_path):
    startup_tables(tmp_path, with_clock=False)
    with pytest.raises(MeasurementError):
        self_clocked.startup(tmp_path)


def test_startup_garbled_clock_file_fails(tmp_path):
    startup_tables(tmp_path, with_clock=False)
    (tmp_path / "clock.txt").write_text((CASES / "self_clocked_garbled_clock.txt").read_text())
    with pytest.raises(MeasurementError):
        self_clocked.startup(tmp_path)


def idle_columns(drift=0.0, period=8e-6):
    t = np.linspace(0, 0.6e-3, 60001)
    vin = np.full_like(t, 0.4)
    ripple = np.sin(2 * np.pi * (t - 3e-6) / period)
    columns = {"time": t, "v(vin)": vin, "i(vgen)": -(1e-6 + 0.9e-6 * ripple),
               "v(out)": 1.0 + drift * t / t[-1], "v(clk)": square(t, vin, 3e-6, period, period / 2)}
    for share, column in zip((0.02e-6, 0.2e-6, 0.3e-6, 0.48e-6), self_clocked.BLOCK_SUPPLIES.values()):
        columns[column] = share + 0.1e-6 * ripple
    return columns


def test_idle_power_over_whole_periods_of_its_own_clock(tmp_path):
    write_table(tmp_path / "idle.txt", idle_columns())
    values = figures(self_clocked.idle(tmp_path))
    assert values["input_power"] == pytest.approx(0.4, rel=1e-3)
    assert values["clock_period_us"] == pytest.approx(8, rel=1e-4)
    assert values["power_oscillator_nw"] == pytest.approx(8.0, rel=1e-2)
    assert values["power_pump_nw"] == pytest.approx(192.0, rel=1e-3)
    assert values["out_drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_idle_unsettled_output_fails(tmp_path):
    write_table(tmp_path / "idle.txt", idle_columns(drift=10e-3))
    with pytest.raises(MeasurementError, match="OUT still moves"):
        self_clocked.idle(tmp_path)


def test_idle_without_clock_fails(tmp_path):
    columns = idle_columns()
    columns["v(clk)"] = np.zeros_like(columns["time"])
    write_table(tmp_path / "idle.txt", columns)
    with pytest.raises(MeasurementError, match="rising edges"):
        self_clocked.idle(tmp_path)


def ramp_columns(ramp_time, clock_start, swing=1.0):
    t = np.linspace(0, ramp_time + 50e-6, 42001)
    gen = np.minimum(t / ramp_time, 1) * 0.3
    vin = 0.97 * gen
    return {"time": t, "v(gen)": gen, "v(vin)": vin,
            "v(xtop.clk)": square(t, vin, clock_start, 10e-6, 5e-6, swing=swing)}


def test_ramp_start_inside_the_ramp(tmp_path):
    write_table(tmp_path / "ramp.txt", ramp_columns(1e-3, 0.7e-3))
    values = figures(self_clocked.ramp(tmp_path))
    assert values["ramp_ms"] == pytest.approx(1.0, rel=1e-3)
    assert values["start_ms"] == pytest.approx(0.71, abs=2e-4)
    assert values["start_share"] == pytest.approx(0.71, abs=2e-4)
    assert values["start_vgen"] == pytest.approx(0.213, abs=1e-3)


def test_ramp_start_after_the_ramp_is_timed_beyond_one(tmp_path):
    write_table(tmp_path / "ramp.txt", ramp_columns(1e-3, 1.02e-3))
    assert figures(self_clocked.ramp(tmp_path))["start_share"] == pytest.approx(1.03, abs=2e-4)


def test_ramp_without_full_swing_prints_no_start(tmp_path):
    write_table(tmp_path / "ramp.txt", ramp_columns(1e-3, 0.7e-3, swing=0.6))
    values = figures(self_clocked.ramp(tmp_path))
    assert "start_share" not in values and values["full_swing_periods"] == 0


def test_ramp_missing_column_fails(tmp_path):
    columns = ramp_columns(1e-3, 0.7e-3)
    del columns["v(xtop.clk)"]
    write_table(tmp_path / "ramp.txt", columns)
    with pytest.raises(MeasurementError):
        self_clocked.ramp(tmp_path)
