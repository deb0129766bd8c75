"""CPU minutes of each testbench from run logs."""

import pytest

from firkick import cpu_table
from firkick.waveform import MeasurementError

def write_log(root, path, text, name="run.log"):
    log = root / path / name
    log.parent.mkdir(parents=True)
    log.write_text(text)

def test_cpu_minutes_summed_by_testbench(tmp_path):
    write_log(tmp_path, "firkick/spec/startup/typical_temp_27", "vout_1ms = 0.78\ncpu_seconds = 420.0\n")
    write_log(tmp_path, "firkick/spec/startup/slow_cold_temp_0", "cpu_seconds = 60.0\n")
    write_log(tmp_path, "firkick/spec/detector/typical_sample_1", "cpu_seconds = 3.0\n")
    totals = cpu_table.collect(tmp_path)
    assert totals == {("firkick", "rows", "startup"): (2, 480.0), ("firkick", "rows", "detector"): (1, 3.0)}
    lines = cpu_table.table(totals)
    assert "| firkick | rows | startup | 2 | 8.0 |" in lines
    assert lines[-1] == "| all | | | 3 | 8.1 |"

def test_command_testbench_counted_from_its_log(tmp_path):
    write_log(tmp_path, "firkick/spec/model/typical_vdd_0.3", "pce_best = 37.8\ncpu_seconds = 540.0\n",
              name="command.log")
    write_log(tmp_path, "firkick/spec/startup/typical_temp_27", "cpu_seconds = 420.0\n")
    totals = cpu_table.collect(tmp_path)
    assert totals[("firkick", "rows", "model")] == (1, 540.0)
    assert totals[("firkick", "rows", "startup")] == (1, 420.0)


def test_fault_runs_counted_apart(tmp_path):
    write_log(tmp_path, "firkick/spec/spread/typical", "cpu_seconds = 90.0\n")
    write_log(tmp_path, "firkick/faults/swapped_gate_phases/run/spec/spread/typical",
              "cpu_seconds = 30.0\n")
    totals = cpu_table.collect(tmp_path)
    assert totals[("firkick", "rows", "spread")] == (1, 90.0)
    assert totals[("firkick", "faults", "spread")] == (1, 30.0)

@pytest.mark.parametrize("text", ["vout_1ms = 0.78\n", "cpu_seconds = fast\n", "cpu_seconds = -4\n", ""])
def test_log_without_a_good_figure_fails(tmp_path, text):
    write_log(tmp_path, "firkick/spec/idle/typical", text)
    with pytest.raises(MeasurementError):
        cpu_table.collect(tmp_path)

def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasurementError):
        cpu_table.collect(tmp_path)
