"""Clock-period window from the clock_window run logs."""

import pytest

from firkick import clock_window
from firkick.waveform import MeasurementError

GOOD = {
    "period_us": 10, "t_start_us": 105, "vout_1ms": 0.78, "ga_high": 1.85, "q_back": 0.03,
    "margin_ga": 0.02, "margin_gb": 0.3, "margin_gb_off": 0.02, "margin_ga_on": 0.3,
    "change_to_phase1": 1.2, "refill_left_phase1": 1.3, "change_to_phase2": 1.3,
    "refill_left_phase2": 1.2,
}


def write_run(folder, figures, tail="Total analysis time (seconds) = 450\nTransient timepoints = 95783\n"):
    folder.mkdir(parents=True)
    meas = "level               =  3.000000e-01\n"
    echoes = "".join(f"{name} = {value}\n" for name, value in figures.items())
    (folder / "run.log").write_text(meas + echoes + tail)


def write_grid(root, figures_at):
    for point in clock_window.POINTS:
        for period in clock_window.PERIODS:
            write_run(root / f"{point}_clk_period_{period}", figures_at(point, period))


def test_run_reads_figures_and_cost(tmp_path):
    write_run(tmp_path / "run", GOOD)
    run = clock_window.read_run(tmp_path / "run")
    assert run["figures"]["vout_1ms"] == pytest.approx(0.78)
    assert run["cpu_s"] == pytest.approx(450)
    assert run["points"] == 95783
    assert "level" not in run["figures"]
    assert clock_window.judge(run) == []


def test_missing_edge_and_low_output_are_misses(tmp_path):
    figures = dict(GOOD, vout_1ms=0.59)
    del figures["margin_ga"]
    write_run(tmp_path / "run", figures)
    misses = clock_window.judge(clock_window.read_run(tmp_path / "run"))
    assert misses == ["vout_1ms", "margin_ga missing"]


def test_timestep_stop_is_recorded(tmp_path):
    write_run(tmp_path / "run", {"period_us": 5, "ga_high": ""},
              tail="doAnalyses: TRAN:  Timestep too small; time = 3.1e-04, timestep = 6.25e-20: trouble with node \"vin\"\nTotal analysis time (seconds) = 90\n")
    run = clock_window.read_run(tmp_path / "run")
    assert clock_window.judge(run) == ["timestep too small at 310 us"]
    assert run["stop_time"] == pytest.approx(3.1e-4)


def test_window_known_answer():
    periods = [20e-6, 14.2857e-6, 10e-6, 7.14286e-6, 5e-6]
    result = clock_window.window(periods, [False, True, True, True, False])
    assert result["shortest_half_us"] == pytest.approx(3.57143)
    assert result["half_bracket"] == pytest.approx(2.5)
    assert result["longest_us"] == pytest.approx(14.2857)
    assert result["long_bracket"] == pytest.approx(20)
    assert not result["split"]


def test_window_split_and_empty():
    periods = [20e-6, 10e-6, 5e-6]
    assert clock_window.window(periods, [True, False, True])["split"]
    assert clock_window.window(periods, [False] * 3)["shortest_half_us"] is None


def test_grid_window_from_runs(tmp_path):
    def figures_at(point, period):
        if period == "5u":
            return dict(GOOD, refill_left_phase1=-0.4)
        if period == "20u" and point == "slow_cold":
            return dict(GOOD, vout_1ms=0.58)
        return GOOD
    write_grid(tmp_path, figures_at)
    lines = clock_window.window_table(clock_window.collect(tmp_path))
    slow = lines.index("   * - slow_cold")
    assert lines[slow + 1] == "     - 70, 100, 140"
    assert lines[slow + 2] == "     - 3.57 (fails at 2.50)"
    assert lines[slow + 3] == "     - 14.3 (fails at 20.0)"
    typical = lines.index("   * - typical")
    assert lines[typical + 3] == "     - 20.0 or more (longest measured)"


def test_missing_run_fails(tmp_path):
    write_grid(tmp_path, lambda point, period: GOOD)
    (tmp_path / "fs_hot_clk_period_5u" / "run.log").unlink()
    with pytest.raises(MeasurementError, match="no such run log"):
        clock_window.collect(tmp_path)
    grid = clock_window.collect(tmp_path, partial=True)
    assert grid["fs_hot", "5u"] is None


def test_garbled_run_fails(tmp_path):
    write_run(tmp_path / "run", dict(GOOD, q_back="0.0x3"))
    with pytest.raises(MeasurementError, match="q_back is not a number"):
        clock_window.read_run(tmp_path / "run")


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path / "run", {}, tail="")
    with pytest.raises(MeasurementError, match="did not finish"):
        clock_window.read_run(tmp_path / "run")


def test_log_cut_short_is_a_crash_once_the_run_is_over(tmp_path):
    write_run(tmp_path / "run", {"period_us": 5}, tail="")
    assert clock_window.judge(clock_window.read_run(tmp_path / "run", over=True)) == ["crashed"]


def test_main_fails_on_missing_folder(tmp_path, capsys):
    assert clock_window.main([str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_stalled_driver_is_flagged(tmp_path):
    write_run(tmp_path / "run", dict(GOOD, ga_high=-7e-6, vout_1ms=0.012))
    misses = clock_window.judge(clock_window.read_run(tmp_path / "run"))
    assert misses == ["stalled, GA never lifted", "vout_1ms"]


def test_later_folder_replaces_runs(tmp_path):
    write_grid(tmp_path / "first", lambda point, period: dict(GOOD, vout_1ms=0.5))
    write_run(tmp_path / "second" / "fs_hot_clk_period_10u", GOOD)
    grid = clock_window.collect([tmp_path / "first", tmp_path / "second"])
    assert grid["fs_hot", "10u"]["figures"]["vout_1ms"] == pytest.approx(0.78)
    assert grid["fs_hot", "5u"]["figures"]["vout_1ms"] == pytest.approx(0.5)


def test_stopped_run_leaves_the_window_incomplete(tmp_path):
    write_grid(tmp_path, lambda point, period: GOOD)
    write_run(tmp_path / "again" / "fs_hot_clk_period_20u", {"period_us": 20},
              tail="doAnalyses: TRAN:  Timestep too small\nTotal analysis time (seconds) = 90\n")
    lines = clock_window.window_table(clock_window.collect([tmp_path, tmp_path / "again"]))
    fs = lines.index("   * - fs_hot")
    assert lines[fs + 1] == "     - incomplete, 1 runs stopped"
