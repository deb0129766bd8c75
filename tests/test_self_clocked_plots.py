"""Window and start-up plots of the self-clocked mode."""

from pathlib import Path

import numpy as np
import pytest

from firkick import self_clocked_plots as plots
from firkick.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
CORNERS = CASES / "self_clocked_corners.rst"
VALUES = CASES / "self_clocked_values.csv"


def test_window_from_the_corners_table():
    window = plots.read_window(CORNERS)
    assert window["slow_cold"] == (5.0, 20.0)
    assert window["typical"] == (3.57, 20.0)
    assert window["fs_hot"] == (None, None)
    assert len(window) == 7


def test_window_missing_section_fails(tmp_path):
    path = tmp_path / "corners.rst"
    path.write_text("Corners\n=======\n\nNo window here.\n")
    with pytest.raises(MeasurementError, match="no section Window"):
        plots.read_window(path)


def test_window_garbled_row_fails(tmp_path):
    path = tmp_path / "corners.rst"
    path.write_text(CORNERS.read_text().replace("     - 3.57 (fails at 2.50)\n", "", 1))
    with pytest.raises(MeasurementError, match="cells"):
        plots.read_window(path)


def test_oscillator_worst_pick_at_the_point_temperature():
    figures = plots.read_oscillator([VALUES], ["osc_half_period", "skew_osc_half_period"],
                                    ["osc_period", "skew_osc_period"])
    # the 0 C and 70 C runs of typical are not the window's typical point
    assert figures["typical"] == (4.6, 9.9)
    assert figures["slow_cold"] == (6.25, 12.5)
    assert figures["ss_cold_bcs"] == (5.2, 10.5)


def test_oscillator_worst_pick_in_both_orders(tmp_path):
    lines = VALUES.read_text().splitlines()
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert plots.read_oscillator([reordered], ["osc_half_period"], ["osc_period"])["typical"] == (4.6, 9.9)


def test_oscillator_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("6.25", "six"))
    with pytest.raises(MeasurementError, match="not a number"):
        plots.read_oscillator([path], ["osc_half_period"], ["osc_period"])


def test_oscillator_missing_rows_fail(tmp_path):
    with pytest.raises(MeasurementError):
        plots.read_oscillator([VALUES], ["no_such_row"], ["nor_this"])
    with pytest.raises(MeasurementError):
        plots.read_oscillator([tmp_path / "absent.csv"], ["osc_half_period"], ["osc_period"])


def test_window_plot_is_written(tmp_path):
    output = tmp_path / "window.png"
    assert plots.main(["window", "--corners", str(CORNERS), "--values", str(VALUES),
                       "--half-period-rows", "osc_half_period", "skew_osc_half_period",
                       "--period-rows", "osc_period", "skew_osc_period",
                       "--output", str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_startup_plot_is_written_and_a_missing_run_fails(tmp_path):
    t = np.linspace(0, 1e-3, 101)
    out = 0.75 * (1 - np.exp(-t / 0.2e-3))
    run = tmp_path / "startup.txt"
    run.write_text("time v(out) v(ready)\n" + "".join(f"{a:e} {b:e} {b:e}\n" for a, b in zip(t, out)))
    output = tmp_path / "startup.png"
    assert plots.main(["startup", f"typical={run}", f"slow_cold={run}", "--output", str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"
    assert plots.main(["startup", f"typical={tmp_path / 'absent.txt'}", "--output", str(output)]) == 1


def test_run_named_by_its_folder_or_its_prefix():
    assert plots.corner_run("a/slow_cold_temp_0.0_vdd_0.3/startup.txt")[0] == "slow_cold"
    assert plots.corner_run("fast_hot=b/startup.txt") == ("fast_hot", Path("b/startup.txt"))
