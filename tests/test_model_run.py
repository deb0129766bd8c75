"""Real-number model against answers worked from its equations."""

import math
from pathlib import Path

import pytest

from firkick import model_fit, model_run
from firkick.model_run import ModelError

CASE = Path(__file__).parent / "cases" / "model_params.txt"
PHASE = 5e-6
R_GEN = 1e3
SETTLED = 10e-3

# no strays, no drops, no leakage and no detector load
IDEAL = {"beta1": 0, "beta2": 0, "swing_ratio": 1, "vd_in": 0, "vd_odd": 0, "vd_out": 0,
         "tau_in": 1e-9, "tau_odd": 1e-9, "tau_out": 1e-9, "i_leak_out": 0, "c_plate": 0,
         "c_driver": 0, "c_booster": 0}


def read_case():
    values = {}
    for line in CASE.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def write_params(folder, name, overrides=(), drop=()):
    values = {**read_case(), **dict(overrides)}
    path = folder / f"{name}.txt"
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in values.items() if key not in drop))
    return path


def settled_by_hand(values, vgen):
    """Unloaded settled OUT, VIN and input power, with no charge moving through the switches."""
    a1 = 1 / (1 + values["beta1"])
    a2 = 1 / (1 + values["beta2"])
    # each phase lifts one stage 1 and one stage 2 plate and one plate line
    charge_per_vin = (values["swing_ratio"] * (values["c_pump"] * ((1 - a1) + (1 - a2)) + values["c_plate"])
                      + (values["c_driver"] + values["c_booster"]) / 2)
    vin = vgen / (1 + R_GEN * charge_per_vin / PHASE)
    out = (vin - values["vd_in"] + values["swing_ratio"] * vin * (a1 + a2)
           - values["vd_odd"] - values["vd_out"])
    return out, vin, vin * charge_per_vin * vin / PHASE


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    print(f"compiling the model into {folder}")
    model_run.compile_model(folder)
    return folder


def test_ideal_pump_triples_vin(build, tmp_path):
    params = write_params(tmp_path, "ideal", IDEAL)
    result = model_run.startup(params, 0.30, math.inf, SETTLED, folder=build)
    assert result["vout_1ms"] == pytest.approx(0.90, abs=1e-5)

    result = model_run.efficiency(params, 1e15, 0.30, folder=build)
    assert result["p_in"] == pytest.approx(0, abs=1e-12)


def test_doubled_stray_ratio(build, tmp_path):
    outputs = []
    expected = []
    for beta in (0.05, 0.10):
        overrides = {**IDEAL, "beta1": beta, "beta2": beta}
        params = write_params(tmp_path, f"beta_{beta}", overrides)
        outputs.append(model_run.startup(params, 0.30, math.inf, SETTLED, folder=build)["vout_1ms"])
        out, vin, _ = settled_by_hand({**read_case(), **overrides}, 0.30)
        assert out == pytest.approx(vin * (1 + 2 / (1 + beta)), abs=1e-9)
        expected.append(out)
    assert outputs == pytest.approx(expected, abs=1e-5)
    assert outputs[0] - outputs[1] == pytest.approx(expected[0] - expected[1], abs=1e-5)


def unloaded_errors(params, build):
    """Settled OUT, VIN and input power, unloaded, against the hand answer, each within its bound."""
    result = model_run.startup(params, 0.30, math.inf, SETTLED, folder=build)
    power = model_run.efficiency(params, 1e15, 0.30, folder=build)
    out, vin, p_in = settled_by_hand(read_case() | {"i_leak_out": 0}, 0.30)
    errors = (result["vout_1ms"] - out, power["vin_terminal"] - vin, power["p_in"] - p_in)
    print(f"errors: OUT {errors[0]:.3g} V, VIN {errors[1]:.3g} V, input power {errors[2]:.3g} W")
    return [abs(error) < bound for error, bound in zip(errors, (1e-5, 1e-6, 1e-11))]


def test_unloaded_with_drops_and_strays(build, tmp_path):
    params = write_params(tmp_path, "unloaded", {"i_leak_out": 0})
    assert unloaded_errors(params, build) == [True, True, True]


@pytest.mark.parametrize("original, mutant", [
    ("linear = vd_odd + (start - vd_odd)", "linear = -vd_odd + (start + vd_odd)"),
    ("vin_terminal / 2.0)", "vin_terminal)"),
    ("a1 = 1.0 / (1.0 + beta1);", "a1 = 1.0 - beta1;"),
])
def test_unloaded_check_catches_a_slip(tmp_path, original, mutant):
    source = model_run.SOURCES[0].read_text()
    assert source.count(original) == 1
    slipped = tmp_path / "firkick.sv"
    slipped.write_text(source.replace(original, mutant))
    build = tmp_path / "slipped"
    # The runs below reuse this build, because it is newer than the model's own sources.
    model_run.compile_model(build, (slipped, model_run.SOURCES[1]))
    params = write_params(tmp_path, "unloaded", {"i_leak_out": 0})
    assert not all(unloaded_errors(params, build))


def test_odd_tail_lifts_the_unloaded_output(build, tmp_path):
    # Below its knee the odd switch still conducts, so with no load its difference falls
    # towards zero, and the output towards the answer without the odd drop.
    overrides = {"i_leak_out": 0}
    plain = model_run.startup(write_params(tmp_path, "plain", overrides), 0.30, math.inf, SETTLED,
                              folder=build)["vout_1ms"]
    tail = model_run.startup(write_params(tmp_path, "tail", {**overrides, "v_slope_odd": 0.025}), 0.30,
                             math.inf, SETTLED, folder=build)["vout_1ms"]
    with_drop, _, _ = settled_by_hand(read_case() | overrides, 0.30)
    without_drop, _, _ = settled_by_hand(read_case() | overrides | {"vd_odd": 0}, 0.30)
    assert plain == pytest.approx(with_drop, abs=1e-5)
    assert without_drop - 0.01 < tail < without_drop


def test_gate_drive_slows_the_start(build, tmp_path):
    times = [model_run.startup(write_params(tmp_path, f"gate_{drive}", {"vg_out": drive}), 0.30,
                               folder=build)["time_to_055v"] for drive in (0.0, 0.1, 0.2)]
    assert times[0] < times[1] < times[2]
    # a drive that falls with OUT speeds the start
    falling = write_params(tmp_path, "gate_falling", {"vg_out": 0.2, "vg_out_slope": -0.2})
    assert model_run.startup(falling, 0.30, folder=build)["time_to_055v"] < times[2]


@pytest.mark.parametrize("load", [0.5e6, 5e6, 50e6])
def test_model_and_phase_equations_agree_under_load(build, tmp_path, load):
    # A 2 nF output makes the ripple negligible, so the settled OUT of the model is where the
    # phase equations of the fit, with OUT held there, deliver exactly the load current.
    overrides = {"v_slope_odd": 0.025, "vd_odd": 0.1, "tau_odd": 1.5e-6}
    params = write_params(tmp_path, "tail", overrides)
    result = model_run.run(params, ("vout",), build, mode="efficiency", vgen=0.3, r_load=load, c_out=2e-9)
    values = model_fit.read_params(params)
    pump, _ = model_fit.steady_current(values, result["vout"], 0.3, r_gen=R_GEN)
    assert pump == pytest.approx(result["vout"] / load, rel=0.01)


def test_loaded_input_charge_is_three_times_output_charge(build, tmp_path):
    # Without strays every phase draws the refill, the odd and the output charge, which are
    # equal once settled, so pce is the mean OUT over three times VIN.
    load = 10e6
    overrides = {"beta1": 0, "beta2": 0, "c_plate": 0, "c_driver": 0, "c_booster": 0, "i_leak_out": 0}
    params = write_params(tmp_path, "loaded", overrides)
    result = model_run.efficiency(params, load, 0.30, folder=build)
    decay = math.exp(-PHASE / (load * 50e-12))
    mean_out = result["vout"] * (1 + decay) / (2 * decay)
    assert result["pce"] == pytest.approx(100 * mean_out / (3 * result["vin_terminal"]), rel=1e-4)
    assert result["p_out"] == pytest.approx(mean_out**2 / load, rel=2e-3)


def test_ready_follows_the_rising_level(build):
    assert model_run.startup(CASE, 0.30, folder=build)["ready_1ms"] == 1
    assert model_run.startup(CASE, 0.15, folder=build)["ready_1ms"] == 0


def test_startup_figures(build):
    result = model_run.startup(CASE, 0.30, folder=build)
    assert 0.7 < result["vout_1ms"] < 0.82
    assert 0.05 < result["time_to_055v"] < 1
    heavy = model_run.startup(CASE, 0.30, r_load=0.3e6, folder=build)
    assert heavy["time_to_055v"] == math.inf


def test_best_efficiency_beats_its_grid(build):
    best = model_run.best_efficiency(CASE, folder=build)
    grid = max(point["pce"] for load, point in best["points"] if load in model_run.LOADS)
    assert best["pce_best"] >= grid
    assert not best["at_edge"]
    assert model_run.LOADS[0] < best["r_best"] < model_run.LOADS[-1]


def test_missing_file_fails(build, tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        model_run.startup(tmp_path / "absent.txt", folder=build)


def test_missing_parameter_fails(build, tmp_path):
    params = write_params(tmp_path, "short", drop=("beta2",))
    with pytest.raises(ModelError, match="beta2 is missing"):
        model_run.startup(params, folder=build)


@pytest.mark.parametrize("line", ["beta2 0.08", "beta2 = 0.08 V", "beta2 = ", "beta 2 = 0.08",
                                  "beta2 = 0.08.1"])
def test_garbled_line_fails(build, tmp_path, line):
    params = write_params(tmp_path, "garbled", drop=("beta2",))
    params.write_text(params.read_text() + line + "\n")
    with pytest.raises(ModelError, match="not a name = value line"):
        model_run.startup(params, folder=build)


def test_unknown_or_repeated_name_fails(build, tmp_path):
    params = write_params(tmp_path, "unknown")
    params.write_text(params.read_text() + "beta3 = 0.1\n")
    with pytest.raises(ModelError, match="beta3"):
        model_run.startup(params, folder=build)
    params.write_text(params.read_text() + "beta1 = 0.1\n")
    with pytest.raises(ModelError, match="second time"):
        model_run.startup(params, folder=build)


def test_run_without_a_figure_fails(build):
    with pytest.raises(ModelError, match="no pce"):
        model_run.run(CASE, ("pce",), build, mode="startup")
