"""Decks of the model testbench."""

import math
import subprocess
import time
from pathlib import Path

import pytest

from firkick import model_bench
from firkick.waveform import MeasurementError


def test_transistor_deck_keeps_the_circuit_and_saves_out_and_ready(tmp_path):
    deck = model_bench.transistor_deck(tmp_path, "/corner/header.spice", "/corner/cells.spice")
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /corner/cells.spice"
    assert ".save v(out) v(ready)" in lines
    assert "wrdata transistor.txt v(out) v(ready)" in lines
    # signoff alone fills in $ROOT, so the testbench's own CPU report stays out
    assert "$ROOT" not in text and "cpu_seconds.sh" not in text
    # the same 1 ms transient as the startup testbench
    startup = (Path(__file__).parent.parent / "benches" / "startup.sp").read_text().splitlines()
    transient = [line for line in startup if line.startswith("tran ")]
    assert len(transient) == 1 and transient[0].endswith(" 1m uic")
    assert transient[0] in lines
    # the startup testbench's sources, load and substrate probes stay
    for element in ("Vgen gen 0 PWL(0 0 10u {vdd})", "Rgen gen vin 1k", "Cout out 0 50p",
                    "xtop vin clk out_pin ready 0 firkick", "xenable enable ready out 0 sg13g2_inv_1"):
        assert element in lines
    assert sum(line.startswith("xpnp_") for line in lines) == 4
    # the block files come from the netlist, so no project include is left
    assert not [line for line in lines if line.lower().startswith(".include") and "corner" not in line]
    assert "startup.txt" not in text


def test_top_level_text_drops_the_block_files():
    text = model_bench.top_level_text()
    assert ".subckt firkick VIN CLK OUT READY VSS" in text
    assert ".include" not in text.lower()


def test_transistor_deck_fails_without_its_save_line(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "spice" / "firkick.spice").write_text(".subckt firkick VIN CLK OUT READY VSS\n.ends\n")
    (root / "benches" / "startup.sp").write_text("title\n.control\ntran 50n 1m uic\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        model_bench.transistor_deck(tmp_path, "h", "n", root=root)


def started_run(tmp_path, name, code, log):
    deck = tmp_path / f"{name}.sp"
    deck.write_text("title\n.end\n")
    deck.with_suffix(".log").write_text(log)
    return deck, subprocess.Popen(["sh", "-c", f"exit {code}"]), time.monotonic()


def test_finish_gives_each_run_time(tmp_path):
    runs = [started_run(tmp_path, "a", 0, "No. of Data Rows : 10\n"),
            started_run(tmp_path, "b", 0, "No. of Data Rows : 12\n")]
    assert set(model_bench.finish(runs)) == {"a.sp", "b.sp"}


@pytest.mark.parametrize("code, log", [(1, "fine\n"),
                                       (0, "doAnalyses: TRAN:  Timestep too small; time = 4e-05\n"),
                                       (0, "Error: incomplete or empty netlist\n")])
def test_finish_fails_on_a_failed_run(tmp_path, code, log):
    runs = [started_run(tmp_path, "good", 0, "No. of Data Rows : 10\n"),
            started_run(tmp_path, "bad", code, log)]
    with pytest.raises(MeasurementError):
        model_bench.finish(runs)


def test_comparison_names_and_errors():
    model = {0.2e-3: 0.61, 0.5e-3: 0.75, 1e-3: 0.76, "time_to_055v": 0.16}
    transistor = {0.2e-3: 0.56, 0.5e-3: 0.74, 1e-3: 0.78, "time_to_055v": 0.19}
    lines = dict(line.split(" = ") for line in model_bench.comparison_lines(model, transistor))
    assert float(lines["vout_error_02ms"]) == pytest.approx(50.0)
    assert float(lines["vout_error_05ms"]) == pytest.approx(10.0)
    assert float(lines["vout_error"]) == pytest.approx(20.0)
    assert float(lines["vout_transistor"]) == 0.78 and float(lines["vout_model"]) == 0.76
    assert float(lines["time_to_055v_transistor"]) == 0.19 and float(lines["time_to_055v_model"]) == 0.16


def test_a_start_that_never_reaches_the_level_prints_no_time(capsys):
    model = {0.2e-3: 0.3, 0.5e-3: 0.4, 1e-3: 0.5, "time_to_055v": math.inf}
    assert model_bench.time_lines(model) == []
    assert "never reaches" in capsys.readouterr().err


def test_blocks_only_runs_no_transistor_deck(tmp_path, monkeypatch):
    started = []

    def refuse(deck):
        started.append(deck.name)
        raise MeasurementError("stop after the decks are written")

    monkeypatch.setattr(model_bench, "start", refuse)
    monkeypatch.setattr(model_bench.probes, "check_probes", lambda deck: 0)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.3\n")
    netlist.write_text("* cells\n")
    code = model_bench.main(["--folder", str(tmp_path / "run"), "--header", str(header),
                             "--netlist", str(netlist), "--vdd", "0.3", "--blocks-only"])
    assert code == 1
    assert not (tmp_path / "run" / "transistor.sp").exists()
    assert started == ["model_blocks.sp"]


def test_cpu_seconds_grow_with_a_waited_run():
    before = model_bench.cpu_seconds()
    subprocess.run(["sh", "-c", "i=0; while [ $i -lt 200000 ]; do i=$((i+1)); done"], check=True)
    after = model_bench.cpu_seconds()
    assert after - before > 0.05
