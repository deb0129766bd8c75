"""Measurement functions against signals with known answers."""

import numpy as np
import pytest

from firkick.waveform import (
    MeasurementError,
    figure_line,
    first_rise_through,
    period_average,
    read_wrdata,
    ready_threshold_fall,
    ready_threshold_rise,
    reverse_charge,
    settled_change,
    value_at,
)


def ramp_up_down(rise_at, fall_at, slope=5e3, peak=0.8, step=1e-7):
    """OUT ramps up to a peak and back; READY follows OUT between its two thresholds."""
    t_top = peak / slope
    t = np.arange(0, 2 * t_top + step / 2, step)
    out = np.where(t <= t_top, slope * t, peak - slope * (t - t_top))
    rising = t <= t_top
    high = np.where(rising, out >= rise_at, out >= fall_at)
    ready = np.where(high, out, 0.02 * out)
    return t, out, ready, t_top


def test_rising_threshold_known_answer():
    t, out, ready, _ = ramp_up_down(0.40, 0.34)
    assert ready_threshold_rise(t, out, ready) == pytest.approx(0.40, abs=1e-3)


def test_falling_threshold_is_not_the_rising_one():
    t, out, ready, t_top = ramp_up_down(0.42, 0.35)
    assert ready_threshold_fall(t, out, ready, after=t_top) == pytest.approx(0.35, abs=1e-3)
    assert ready_threshold_rise(t, out, ready) == pytest.approx(0.42, abs=1e-3)


def test_ready_high_at_power_up_reads_near_zero():
    t, out, ready, _ = ramp_up_down(0.40, 0.34)
    ready = np.where(out < 0.05, 0.8 * out, ready)
    assert ready_threshold_rise(t, out, ready) < 0.01


def test_ready_that_never_rises_gives_none():
    t, out, _, _ = ramp_up_down(0.40, 0.34)
    assert ready_threshold_rise(t, out, 0.1 * out) is None


def test_first_rise_through_level():
    t = np.linspace(0, 1e-3, 1001)
    out = 0.8 * (1 - np.exp(-t / 0.2e-3))
    expected = -0.2e-3 * np.log(1 - 0.55 / 0.8)
    assert first_rise_through(t, out, 0.55) == pytest.approx(expected, rel=1e-3)
    assert first_rise_through(t, out, 0.9) is None


def test_value_at_outside_record_fails():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasurementError):
        value_at(t, t, 2e-3)


def test_period_average_of_offset_sine():
    t = np.linspace(0, 100e-6, 20001)
    x = 2.0 + np.sin(2 * np.pi * t / 10e-6)
    assert period_average(t, x, 100e-6, 10e-6, 3) == pytest.approx(2.0, rel=1e-4)


def test_period_average_window_must_fit():
    t = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasurementError):
        period_average(t, t, 20e-6, 10e-6, 3)


def test_reverse_charge_counts_only_negative_part():
    t = np.linspace(0, 10e-6, 100001)
    current = np.where((t > 2e-6) & (t < 4e-6), -1e-6, 3e-6)
    assert reverse_charge(t, current, 0, 10e-6) == pytest.approx(2e-12, rel=1e-3)
    assert reverse_charge(t, -current, 0, 10e-6) == pytest.approx(24e-12, rel=1e-3)


def test_reverse_charge_of_triangle_crossing_zero():
    t = np.array([0.0, 1.0, 2.0])
    current = np.array([1.0, -1.0, 1.0])
    assert reverse_charge(t, current, 0, 2) == pytest.approx(0.5)


def test_settled_change_ignores_ripple():
    t = np.linspace(0, 1e-3, 100001)
    ripple = 0.07 * np.sin(2 * np.pi * t / 10e-6)
    out = 1.0 + ripple + 2e-3 * np.minimum(t, 0.8e-3) / 0.8e-3
    assert settled_change(t, out, 0.1e-3, 10e-6) == pytest.approx(0.0, abs=1e-6)


def test_settled_change_sees_drift_in_last_span():
    t = np.linspace(0, 1e-3, 100001)
    out = 1.0 + 0.07 * np.sin(2 * np.pi * t / 10e-6) + 10.0 * t
    assert settled_change(t, out, 0.1e-3, 10e-6) == pytest.approx(1e-3, rel=1e-3)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out) v(ready)\n 0 0 0\n 1e-6 0.1 0.02\n 2e-6 0.2 0.04\n")
    table = read_wrdata(path, ["v(out)", "V(READY)"])
    assert table["v(out)"][2] == pytest.approx(0.2)
    assert table["time"][1] == pytest.approx(1e-6)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0 0\n 1e-6 0.1x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_read_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0 0\n 1e-6\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_read_wrdata_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0 0\n 1e-6 0.1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(ready)"])


def test_figure_line_refuses_missing_value():
    assert figure_line("vout_1ms", 0.712345) == "vout_1ms = 0.712345"
    with pytest.raises(MeasurementError):
        figure_line("vout_1ms", None)
    with pytest.raises(MeasurementError):
        figure_line("vout_1ms", float("nan"))
