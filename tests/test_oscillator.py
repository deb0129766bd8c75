"""Oscillator figures from synthetic CLK waveforms."""

from pathlib import Path

import numpy as np
import pytest

from firkick import oscillator
from firkick.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
VIN = 0.3


def square(edges, stop, edge=0.4e-6, low=0.0, high=VIN, step=10e-9):
    """CLK with straight edges of the given 0 to 100 % time, each edge centred on its instant.

    edges is a list of (instant, rising).
    """
    t = np.arange(0, stop, step)
    clk = np.full_like(t, low)
    for instant, rising in edges:
        ramp = np.clip((t - instant) / edge + 0.5, 0, 1)
        level_from, level_to = (low, high) if rising else (high, low)
        after = t >= instant - edge / 2
        clk[after] = level_from + (level_to - level_from) * ramp[after]
    return t, clk


def train(high_time, low_time, count, first=2e-6):
    """Alternating edges, rising first, with the given high and low times."""
    edges = []
    instant = first
    for _ in range(count):
        edges.append((instant, True))
        edges.append((instant + high_time, False))
        instant += high_time + low_time
    return edges


def test_duty_and_half_periods_of_a_40_60_wave():
    t, clk = square(train(4e-6, 6e-6, 5), 50e-6)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["period_us"] == pytest.approx(10.0, abs=0.02)
    assert figures["half_period_min_us"] == pytest.approx(4.0, abs=0.02)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.2)
    assert figures["extra_edges"] == 0
    assert figures["full_swing_periods"] == 4
    # 0.8 of a 0.4 us straight edge lies between 10 and 90 %
    assert figures["edge_us"] == pytest.approx(0.32, abs=0.02)
    # end of the first full-swing period, 12 us, from the start at 1 us
    assert figures["startup_us"] == pytest.approx(11.0, abs=0.02)


def test_duty_of_a_60_40_wave():
    t, clk = square(train(6e-6, 4e-6, 5), 50e-6)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.2)
    assert figures["half_period_min_us"] == pytest.approx(4.0, abs=0.02)


def test_thresholds_follow_vin():
    # CLK swings 0 to 0.2 V: full swing on a 0.2 V supply, none on 0.3 V
    t, clk = square(train(5e-6, 5e-6, 5), 55e-6, high=0.2)
    assert oscillator.measure(t, clk, np.full_like(t, 0.2), 1e-6)["full_swing_periods"] == 4
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["full_swing_periods"] == 0
    # no edge at all after the start at 1 us, so the bound runs to the end of the record
    assert figures["period_us"] == pytest.approx(54.0, abs=0.02)
    assert "half_period_min_us" not in figures


def test_extra_edge_inside_a_half_period_counts():
    edges = train(5e-6, 5e-6, 5)
    # dip to 0.4 VIN in the middle of the second high phase, two crossings that are no edge
    t, clk = square(edges, 50e-6)
    dip = (t > 14e-6) & (t < 14.5e-6)
    clk[dip] = 0.4 * VIN
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["extra_edges"] == 2
    assert figures["period_us"] == pytest.approx(10.0, abs=0.02)


def test_glitch_that_reaches_the_far_level_is_two_short_half_periods():
    edges = train(5e-6, 5e-6, 5)
    edges[3:3] = [(14e-6, False), (15e-6, True)]
    t, clk = square(sorted(edges), 50e-6)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["half_period_min_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["extra_edges"] == 0
    # periods 12 to 15 us (2 us high) and 15 to 22 us (2 us high)
    assert figures["duty_pct"] == pytest.approx(200 / 7, abs=0.2)


def test_one_rising_edge_bounds_the_period():
    t, clk = square([(2e-6, True), (7e-6, False)], 50e-6)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures == pytest.approx({"period_us": 48.0, "full_swing_periods": 0.0}, abs=0.02)


def test_edge_cut_by_the_end_is_not_extra():
    t, clk = square(train(5e-6, 5e-6, 5), 42.1e-6)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["extra_edges"] == 0


def test_swing_before_the_first_full_one_is_left_out():
    t, clk = square(train(5e-6, 5e-6, 6), 65e-6)
    # the first period reaches only 0.6 VIN
    early = t < 12e-6
    clk[early] = np.minimum(clk[early], 0.6 * VIN)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["full_swing_periods"] == 4
    assert figures["startup_us"] == pytest.approx(21.0, abs=0.02)
    assert figures["extra_edges"] == 0


def test_stalled_clock_is_a_long_period():
    t, clk = square(train(5e-6, 5e-6, 4), 80e-6)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    # last rising edge at 32 us, record ends at 80 us
    assert figures["period_us"] == pytest.approx(48.0, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_period_and_duty_in_both_orders(order):
    # one 12 us period at 40 %, one 8 us period at 50 %, then 10 us periods at 50 %
    shapes = [(4.8e-6, 7.2e-6), (4e-6, 4e-6)][::order] + [(5e-6, 5e-6)] * 3
    edges = []
    instant = 2e-6
    for high, low in shapes:
        edges += [(instant, True), (instant + high, False)]
        instant += high + low
    t, clk = square(edges, instant + 1e-6)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["period_us"] == pytest.approx(12.0, abs=0.02)
    assert figures["half_period_min_us"] == pytest.approx(4.0, abs=0.02)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_edge_in_both_orders(order):
    edges = train(5e-6, 5e-6, 5)
    t, fast = square(edges, 55e-6, edge=0.2e-6)
    _, slow = square(edges, 55e-6, edge=0.6e-6)
    clk = np.where(t < 20e-6, fast, slow) if order > 0 else np.where(t < 20e-6, slow, fast)
    figures = oscillator.measure(t, clk, np.full_like(t, VIN), 1e-6)
    assert figures["edge_us"] == pytest.approx(0.48, abs=0.02)


def test_power_over_the_last_whole_periods():
    t, clk = square(train(5e-6, 5e-6, 6), 65e-6, high=0.4)
    vin = np.full_like(t, 0.4)
    # 1 uA before 30 us and 100 nA after it
    current = np.full_like(t, 100e-9)
    current[t < 30e-6] = 1e-6
    figures = oscillator.measure(t, clk, vin, 1e-6, current)
    # the last two whole periods run from 32 to 52 us and see only 100 nA
    assert figures["power_nw"] == pytest.approx(40.0, rel=1e-3)


def test_power_sign():
    t, clk = square(train(5e-6, 5e-6, 6), 65e-6, high=0.4)
    figures = oscillator.measure(t, clk, np.full_like(t, 0.4), 1e-6, np.full_like(t, -50e-9))
    assert figures["power_nw"] == pytest.approx(-20.0, rel=1e-3)


@pytest.mark.parametrize("break_it", ["length", "nan", "backwards", "short"])
def test_garbled_signals_fail(break_it):
    t, clk = square(train(5e-6, 5e-6, 5), 50e-6)
    vin = np.full_like(t, VIN)
    if break_it == "length":
        vin = vin[:-3]
    elif break_it == "nan":
        clk[100] = np.nan
    elif break_it == "backwards":
        t[200] = t[198]
    elif break_it == "short":
        t, clk, vin = t[:1], clk[:1], vin[:1]
    with pytest.raises(MeasurementError):
        oscillator.measure(t, clk, vin, 1e-6)


def test_start_outside_the_record_fails():
    t, clk = square(train(5e-6, 5e-6, 5), 50e-6)
    with pytest.raises(MeasurementError):
        oscillator.measure(t, clk, np.full_like(t, VIN), 60e-6)


def write_run(folder, t, gen, clk, vin, current):
    lines = [" ".join(["time", *oscillator.COLUMNS])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(t, gen, vin, clk, current)]
    (folder / "oscillator.txt").write_text("\n".join(lines) + "\n")


def test_bench_reads_the_run_folder(tmp_path):
    t, clk = square(train(5e-6, 5e-6, 5), 50e-6)
    gen = np.minimum(t / 10e-6, 1) * VIN
    write_run(tmp_path, t, gen, clk, np.full_like(t, VIN), np.full_like(t, 100e-9))
    values = dict(line.split(" = ") for line in oscillator.bench(tmp_path))
    assert float(values["period_us"]) == pytest.approx(10.0, abs=0.02)
    # generator at 0.25 V at 8.33 us, first full-swing period from 12 to 22 us
    assert float(values["startup_us"]) == pytest.approx(22 - 25 / 3, abs=0.02)
    assert float(values["power_nw"]) == pytest.approx(30.0, rel=1e-3)


def test_bench_below_025v_has_no_startup_time(tmp_path):
    t, clk = square(train(5e-6, 5e-6, 5), 55e-6, high=0.2)
    gen = np.minimum(t / 10e-6, 1) * 0.2
    write_run(tmp_path, t, gen, clk, np.full_like(t, 0.2), np.full_like(t, 100e-9))
    values = dict(line.split(" = ") for line in oscillator.bench(tmp_path))
    assert "startup_us" not in values
    assert float(values["full_swing_periods"]) == 3


@pytest.mark.parametrize("case", ["oscillator_empty", "oscillator_garbled", "oscillator_no_clk"])
def test_bad_run_folders_fail(case):
    with pytest.raises(MeasurementError):
        oscillator.bench(CASES / case)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        oscillator.bench(tmp_path / "nothing")


def test_main_fails_without_figures(tmp_path):
    assert oscillator.main([str(tmp_path)]) != 0
