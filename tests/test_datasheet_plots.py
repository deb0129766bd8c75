"""Datasheet plot inputs and the load plot."""

import shutil
from pathlib import Path

import pytest

from firkick import datasheet_plots
from firkick.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
RUN = CASES / "detector_run"


def copy_run(tmp_path, name="run"):
    folder = tmp_path / name
    shutil.copytree(RUN, folder)
    return folder


def test_figures_come_back_exactly():
    figures = datasheet_plots.read_figures(RUN, ["threshold_rise", "hysteresis_slow_mv", "idd_07",
                                                 "supply_12"])
    assert figures == {"threshold_rise": 0.393587, "hysteresis_slow_mv": 68.6725,
                       "idd_07": 0.564715, "supply_12": 4.240921e-09}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such run folder"):
        datasheet_plots.read_figures(tmp_path / "typical_temp_27", ["threshold_rise"])


def test_missing_log_fails(tmp_path):
    folder = copy_run(tmp_path)
    (folder / "post.log").unlink()
    with pytest.raises(MeasurementError, match="no such log"):
        datasheet_plots.read_figures(folder, ["threshold_rise"])


def test_missing_figure_fails():
    with pytest.raises(MeasurementError, match="no threshold_middle"):
        datasheet_plots.read_figures(RUN, ["threshold_rise", "threshold_middle"])


@pytest.mark.parametrize("garbled", [
    "threshold_fall = 0.31x",
    "threshold_fall = ",
    "threshold_fall = nan",
    "threshold_fall = 0.318413 V",
])
def test_garbled_line_fails(tmp_path, garbled):
    folder = copy_run(tmp_path)
    log = folder / "post.log"
    log.write_text(log.read_text().replace("threshold_fall = 0.318413", garbled))
    with pytest.raises(MeasurementError, match="garbled figure line"):
        datasheet_plots.read_figures(folder, ["threshold_rise"])


def test_figure_given_twice_fails(tmp_path):
    folder = copy_run(tmp_path)
    with (folder / "post.log").open("a") as log:
        log.write("threshold_fall = 0.3\n")
    with pytest.raises(MeasurementError, match="given twice"):
        datasheet_plots.read_figures(folder, ["threshold_rise"])


def test_partial_mismatch_samples_fail(tmp_path):
    detector = tmp_path / "firkick" / "spec" / "detector"
    for sample in range(1, datasheet_plots.SAMPLES):
        shutil.copytree(RUN, detector / f"typical_temp_27_sample_{sample}")
    with pytest.raises(MeasurementError, match=f"1 of {datasheet_plots.SAMPLES} mismatch samples"):
        datasheet_plots.mismatch_thresholds(tmp_path)


def test_load_plot_from_synthetic_sweep(tmp_path):
    sweep = datasheet_plots.read_load_sweep(CASES / "model_sweep.csv")
    assert sorted(sweep) == ["fast_hot", "slow_cold", "typical"]
    point = datasheet_plots.read_transistor_point(CASES / "transistor_pce.txt")
    assert point["r_load_ohm"] == 4.7e6
    output = tmp_path / "datasheet_load.png"
    datasheet_plots.plot_load(sweep, point, output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 80_000


def test_garbled_sweep_row_fails(tmp_path):
    sweep = tmp_path / "sweep.csv"
    text = (CASES / "model_sweep.csv").read_text().splitlines()
    text[3] = "typical,1e6,0.3x,12"
    sweep.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet_plots.read_load_sweep(sweep)


def test_missing_runs_folder_exits_non_zero(tmp_path, capsys):
    assert datasheet_plots.main(["--runs", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "no such runs folder" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))
