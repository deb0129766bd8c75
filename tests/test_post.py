"""Bench figures from small waveform files, and the settled-voltage file."""

import numpy as np
import pytest

from firkick import post, settle
from firkick.waveform import MeasurementError


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def startup_columns(p2a_peak, p2b_peak):
    t = np.linspace(0, 1e-3, 20001)
    out = 0.75 * (1 - np.exp(-t / 0.2e-3))
    ready = np.where(out > 0.4, out, 0.0)
    columns = {"time": t, "v(out)": out, "v(ready)": ready,
               "i(vsense_out)": np.full_like(t, -5e-9), "i(vsense_substrate)": np.zeros_like(t)}
    for name in post.INNER_NODES:
        columns.setdefault(name, np.full_like(t, 0.3))
    columns["v(xtop.xpump.p2a)"] = np.full_like(t, p2a_peak)
    columns["v(xtop.xpump.p2b)"] = np.full_like(t, p2b_peak)
    columns["v(xtop.xpump.wa)"] = np.full_like(t, p2a_peak)
    columns["v(xtop.xpump.wb)"] = np.full_like(t, p2b_peak)
    columns["v(xtop.xpump.va)"] = np.full_like(t, p2a_peak)
    columns["v(xtop.xpump.vb)"] = np.full_like(t, p2b_peak)
    return columns


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


@pytest.mark.parametrize("p2a, p2b", [(1.1, 0.9), (0.9, 1.1)])
def test_startup_inner_peak_in_both_orders(tmp_path, p2a, p2b):
    write_table(tmp_path / "startup.txt", startup_columns(p2a, p2b))
    values = figures(post.startup(tmp_path))
    assert values["vmax_inner"] == pytest.approx(1.1)
    assert values["vout_1ms"] == pytest.approx(0.75 * (1 - np.exp(-5)), abs=1e-4)
    assert values["time_to_055v"] == pytest.approx(-0.2 * np.log(1 - 0.55 / 0.75), rel=1e-3)
    assert values["ready_1ms"] == pytest.approx(1.0)
    assert values["threshold_first"] == pytest.approx(0.4, abs=1e-3)
    assert values["q_back_out_fc"] == pytest.approx(0.0)


def test_startup_back_charge_sign(tmp_path):
    columns = startup_columns(1.0, 1.0)
    columns["i(vsense_out)"] = np.full_like(columns["time"], 2e-9)
    write_table(tmp_path / "startup.txt", columns)
    assert figures(post.startup(tmp_path))["q_back_out_fc"] == pytest.approx(20.0, rel=1e-3)


def test_startup_missing_column_fails(tmp_path):
    columns = startup_columns(1.0, 1.0)
    del columns["v(ready)"]
    write_table(tmp_path / "startup.txt", columns)
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


def idle_columns(drift):
    t = np.linspace(0, 0.6e-3, 60001)
    vin = np.full_like(t, 0.39)
    ripple = np.sin(2 * np.pi * t / 10e-6)
    columns = {"time": t, "v(vin)": vin, "i(vgen)": -(1e-6 + 0.5e-6 * ripple),
               "v(out)": 0.9 + drift * t / t[-1]}
    for share, column in zip((0.2e-6, 0.3e-6, 0.5e-6), post.BLOCK_SUPPLIES.values()):
        columns[column] = share + 0.1e-6 * ripple
    return columns


def test_idle_power_over_whole_periods(tmp_path):
    write_table(tmp_path / "idle.txt", idle_columns(0.0))
    values = figures(post.idle(tmp_path))
    assert values["input_power"] == pytest.approx(0.39, rel=1e-3)
    assert values["power_pump_nw"] == pytest.approx(195.0, rel=1e-3)
    assert values["power_clock_driver_nw"] == pytest.approx(78.0, rel=1e-3)


def test_idle_unsettled_output_fails(tmp_path):
    write_table(tmp_path / "idle.txt", idle_columns(10e-3))
    with pytest.raises(MeasurementError):
        post.idle(tmp_path)


def test_detector_thresholds_both_ramps(tmp_path):
    for name, rise, fall, slope in (("ramp_fast.txt", 0.41, 0.35, 5e3), ("ramp_slow.txt", 0.39, 0.33, 0.5e3)):
        t_top = 0.8 / slope
        t = np.linspace(0, 2 * t_top, 4001)
        out = np.where(t <= t_top, slope * t, 0.8 - slope * (t - t_top))
        high = np.where(t <= t_top, out >= rise, out >= fall)
        write_table(tmp_path / name, {"time": t, "v(out)": out, "v(ready)": np.where(high, out, 0.0)})
    values = figures(post.detector(tmp_path))
    assert values["threshold_rise"] == pytest.approx(0.41, abs=1e-3)
    assert values["threshold_rise_slow"] == pytest.approx(0.39, abs=1e-3)
    assert values["threshold_fall_slow"] == pytest.approx(0.33, abs=1e-3)
    assert values["hysteresis_mv"] == pytest.approx(60, abs=1.5)


def test_detector_without_release_prints_no_falling_figure(tmp_path):
    t = np.linspace(0, 0.32e-3, 4001)
    out = np.where(t <= 0.16e-3, 5e3 * t, 0.8 - 5e3 * (t - 0.16e-3))
    ready = np.where(t > 0.08e-3, out, 0.0)
    for name in ("ramp_fast.txt", "ramp_slow.txt"):
        write_table(tmp_path / name, {"time": t, "v(out)": out, "v(ready)": ready})
    values = figures(post.detector(tmp_path))
    assert values["threshold_rise"] == pytest.approx(0.4, abs=1e-3)
    assert "threshold_fall" not in values and "hysteresis_mv" not in values


def test_detector_missing_ramp_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.detector(tmp_path)


def static_columns(set_level, pulse=False):
    t = np.linspace(0, 50.05e-3, 20021)
    out = np.where(t < 50e-6, 5e3 * t, 0.25 + 5 * (t - 50e-6))
    ready = np.where(out >= set_level, out, 0.0)
    if pulse:
        ready = np.where((t > 0.1e-3) & (t < 0.2e-3), out, ready)
    return {"time": t, "v(out)": out, "v(ready)": ready}


def test_detector_static_threshold_known_answer(tmp_path):
    write_table(tmp_path / "ramp_static.txt", static_columns(0.37))
    values = figures(post.detector_static(tmp_path))
    assert values["threshold_rise_static"] == pytest.approx(0.37, abs=0.5e-3)


def test_detector_static_reads_a_pulse_at_the_start(tmp_path):
    write_table(tmp_path / "ramp_static.txt", static_columns(0.37, pulse=True))
    values = figures(post.detector_static(tmp_path))
    assert values["threshold_rise_static"] == pytest.approx(0.25, abs=1e-3)


def test_detector_static_ready_high_from_the_start_reads_low(tmp_path):
    columns = static_columns(0.37)
    columns["v(ready)"] = columns["v(out)"].copy()
    write_table(tmp_path / "ramp_static.txt", columns)
    values = figures(post.detector_static(tmp_path))
    assert values["threshold_rise_static"] < 0.01


def test_detector_static_without_a_set_fails(tmp_path):
    write_table(tmp_path / "ramp_static.txt", static_columns(0.6))
    with pytest.raises(MeasurementError):
        post.detector_static(tmp_path)


def test_detector_static_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.detector_static(tmp_path)
    (tmp_path / "ramp_static.txt").write_text("time v(out) v(ready)\n0 0.25 x\n")
    with pytest.raises(MeasurementError):
        post.detector_static(tmp_path)


def test_settle_round_trip_and_node_check(tmp_path):
    t = np.array([0.0, 5e-6, 6e-6])
    table = {"time": t, "out": np.array([0.0, 0.71, 0.72]), "xtop.xpump.p1a": np.array([0, 0.3, 0.31]),
             "vgen#branch": np.zeros(3)}
    lines = settle.ic_lines(table, 5e-6)
    values = settle.read_ic("\n".join(lines))
    assert values == {"out": pytest.approx(0.71), "xtop.xpump.p1a": pytest.approx(0.3)}
    settle.check_ic(values, ["out", "xtop.xpump.p1a"])


def test_settled_node_missing_from_netlist_fails():
    values = settle.read_ic(".ic v(out)=0.7\n.ic v(xtop.xpump.p9a)=0.3\n")
    with pytest.raises(MeasurementError, match="p9a"):
        settle.check_ic(values, ["out", "xtop.xpump.p1a"])


def test_netlist_node_missing_from_settled_file_fails():
    values = settle.read_ic(".ic v(out)=0.7\n")
    with pytest.raises(MeasurementError, match="p1a"):
        settle.check_ic(values, ["out", "xtop.xpump.p1a"])


def test_garbled_settled_file_fails():
    with pytest.raises(MeasurementError):
        settle.read_ic(".ic v(out)=abc\n")
    with pytest.raises(MeasurementError):
        settle.read_ic("")


def clock_state_tables():
    t = np.array([0.0, 95e-6, 96e-6])
    first = {"time": t, "out": np.array([0.0, 0.31, 0.32]), "ga": np.array([0.0, 0.55, 0.0]),
             "xpump.x6.dt": np.zeros(3)}
    second = {"time": t, "out": np.array([0.0, 0.41, 0.42]), "ga": np.array([0.0, 0.75, 0.0]),
              "xpump.x6.dt": np.zeros(3)}
    return [("typical", first), ("fast_hot", second)]


def test_clock_states_round_trip_in_corner_order():
    lines = settle.state_lines(clock_state_tables(), 95e-6)
    names, values = settle.read_states("\n".join(lines))
    assert names == {1: "typical", 2: "fast_hot"}
    assert values["out"] == {1: pytest.approx(0.31), 2: pytest.approx(0.41)}
    assert values["ga"] == {1: pytest.approx(0.55), 2: pytest.approx(0.75)}
    assert "xpump.x6.dt" not in values


def test_clock_states_with_other_nodes_fail():
    tables = clock_state_tables()
    del tables[1][1]["ga"]
    with pytest.raises(MeasurementError, match="fast_hot"):
        settle.state_lines(tables, 95e-6)


def test_garbled_clock_states_fail():
    good = "\n".join(settle.state_lines(clock_state_tables(), 95e-6))
    with pytest.raises(MeasurementError):
        settle.read_states(good.replace("0.410000", "abc"))
    with pytest.raises(MeasurementError):
        settle.read_states(good.replace("* clock_state 2 = fast_hot\n", ""))
    with pytest.raises(MeasurementError):
        settle.read_states(".ic v(out)=0.3\n")
    with pytest.raises(MeasurementError):
        settle.read_states("")


def write_clock_run(tmp_path, nodes):
    states = tmp_path / "states.ic"
    states.write_text("\n".join(settle.state_lines(clock_state_tables(), 95e-6)) + "\n")
    write_table(tmp_path / "nodes.txt", {"time": np.zeros(2), **{node: np.zeros(2) for node in nodes}})
    return states


@pytest.mark.parametrize("corner, state", [("typical", "1"), ("fast_hot", "2")])
def test_clock_run_from_its_own_corner_state(tmp_path, corner, state):
    states = write_clock_run(tmp_path, ["out", "ga", "xpump.x6.dt"])
    lines = post.clock(tmp_path, states, corner=corner, state=state)
    assert figures(lines) == {"ic_nodes": 2}


@pytest.mark.parametrize("corner, state", [("typical", "2"), ("fast_hot", "1"), ("typical", "3"), ("typical", None)])
def test_clock_run_from_another_corner_state_fails(tmp_path, monkeypatch, corner, state):
    monkeypatch.delenv("SIGNOFF_CLOCK_STATE", raising=False)
    states = write_clock_run(tmp_path, ["out", "ga"])
    with pytest.raises(MeasurementError):
        post.clock(tmp_path, states, corner=corner, state=state)


def test_clock_run_with_an_unset_node_fails(tmp_path):
    states = write_clock_run(tmp_path, ["out", "ga", "gb"])
    with pytest.raises(MeasurementError, match="gb"):
        post.clock(tmp_path, states, corner="typical", state="1")


def test_circuit_nodes_drop_currents_and_device_nodes():
    names = ["time", "out", "vgen#branch", "n.xtop.xm1.nsg13_lv_nmos#gp", "xtop.xpump.p1a", "time"]
    assert settle.circuit_nodes(names) == ["out", "xtop.xpump.p1a"]


@pytest.mark.parametrize("branch, other", [("a", "b"), ("b", "a")])
def test_startup_well_forward_bias_in_both_branches(tmp_path, branch, other):
    columns = startup_columns(1.0, 1.0)
    t = columns["time"]
    # Let one output well sag 80 mV below P2 in the last period only, and one odd-switch
    # well 30 mV below P1 earlier, which must not count.
    columns[f"v(xtop.xpump.w{branch})"] = np.where(t > 0.995e-3, 0.92, 1.0)
    columns[f"v(xtop.xpump.p1{other})"] = np.where(t < 0.5e-3, 1.03, 0.3)
    write_table(tmp_path / "startup.txt", columns)
    values = figures(post.startup(tmp_path))
    assert values["output_well_forward_mv"] == pytest.approx(80.0, abs=0.01)
    assert values["odd_well_forward_mv"] == pytest.approx(0.0, abs=0.01)


def change_table(ga_fall, ph1_rise, ph2_fall, gb_rise):
    """One phase-2 to phase-1 change and its mirror, 0.3 V input, 10 ns edges."""
    t = np.linspace(0, 20e-6, 20001)

    def edge(at, rising, high):
        ramp = np.clip((t - at) / 10e-9, 0, 1)
        return high * (ramp if rising else 1 - ramp)

    return {
        "time": t, "v(vin)": np.full_like(t, 0.3),
        "v(xtop.ga)": edge(ga_fall, False, 0.55) + edge(15.3e-6, True, 0.55),
        "v(xtop.ph1)": edge(ph1_rise, True, 0.3) - edge(15.1e-6, True, 0.3),
        "v(xtop.ph2)": edge(ph2_fall, False, 0.3) + edge(15.0e-6, True, 0.3),
        "v(xtop.gb)": edge(gb_rise, True, 0.55) - edge(14.9e-6, True, 0.55),
    }


def test_gate_margins_known_answer():
    table = change_table(ga_fall=5.0e-6, ph1_rise=5.2e-6, ph2_fall=5.5e-6, gb_rise=5.9e-6)
    values = figures(post.gate_margins(table, 0.3, 4e-6))
    # Each gap runs between the crossings of 0.03 V, 9.45 ns or 1 ns into a 10 ns edge of
    # 0.55 V, and 9 ns or 0.55 ns into one of 0.3 V.
    assert values["margin_ga_settled"] == pytest.approx(0.2 + 0.001 - 0.00945, abs=1e-4)
    assert values["margin_gb_settled"] == pytest.approx(0.4 + 0.00055 - 0.009, abs=1e-4)
    assert values["margin_gb_off_settled"] == pytest.approx(0.1 + 0.001 - 0.00945, abs=1e-4)
    assert values["margin_ga_on_settled"] == pytest.approx(0.2 + 0.00055 - 0.009, abs=1e-4)


def test_gate_margin_negative_when_the_plate_leads():
    table = change_table(ga_fall=5.0e-6, ph1_rise=4.9e-6, ph2_fall=5.5e-6, gb_rise=5.9e-6)
    values = figures(post.gate_margins(table, 0.3, 4e-6))
    assert values["margin_ga_settled"] == pytest.approx(-0.1 + 0.001 - 0.00945, abs=1e-4)


def test_gate_margins_fail_without_a_change():
    table = change_table(5.0e-6, 5.2e-6, 5.5e-6, 5.9e-6)
    table["v(xtop.ga)"] = np.full_like(table["time"], 0.55)
    with pytest.raises(MeasurementError, match="margin_ga"):
        post.gate_margins(table, 0.3, 4e-6)


def pce_columns(drift, input_current=1e-6, load_current=0.1e-6):
    t = np.linspace(0, 1.2e-3, 120001)
    ripple = np.sin(2 * np.pi * t / 10e-6)
    out = 0.5 + drift * t / t[-1] + 0.002 * ripple
    return {"time": t, "v(vin)": np.full_like(t, 0.3), "i(vgen)": -(input_current + 0.3e-6 * ripple),
            "v(out)": out, "i(vsense_load)": load_current * out / 0.5}


def test_pce_known_answer(tmp_path):
    write_table(tmp_path / "pce.txt", pce_columns(0.0))
    values = figures(post.pce(tmp_path))
    assert values["p_in_nw"] == pytest.approx(300.0, rel=1e-3)
    assert values["p_out_nw"] == pytest.approx(50.0, rel=1e-3)
    assert values["pce_pct"] == pytest.approx(100 * 50 / 300, rel=1e-3)
    assert values["r_load_ohm"] == pytest.approx(5e6, rel=1e-3)


def test_pce_output_over_input_not_swapped(tmp_path):
    write_table(tmp_path / "pce.txt", pce_columns(0.0, input_current=2e-6))
    assert figures(post.pce(tmp_path))["pce_pct"] == pytest.approx(100 * 50 / 600, rel=1e-3)


def test_pce_unsettled_output_fails(tmp_path):
    write_table(tmp_path / "pce.txt", pce_columns(30e-3))
    with pytest.raises(MeasurementError):
        post.pce(tmp_path)


def test_pce_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        post.pce(tmp_path)
