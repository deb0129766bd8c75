"""Dickson terms from a synthetic settled period."""

import numpy as np
import pytest

from firkick import budget
from firkick.waveform import MeasurementError


def settled_period(coupling=0.9, vd1=0.02, vd2=0.05, vd3=0.03, vin=0.3, swing=0.28):
    t = np.linspace(594.9e-6, 605.5e-6, 10601)
    phase1 = (t >= 595.1e-6) & (t < 600.1e-6)
    ph1 = np.where(phase1, swing, 0.0)
    ph2 = np.where(phase1, 0.0, swing)
    p1_low = vin - vd1
    p1_high = p1_low + coupling * swing
    p2_low = p1_high - vd2
    p2_high = p2_low + coupling * swing
    out = np.full_like(t, p2_high - vd3)
    p1a = np.where(phase1, p1_high, p1_low)
    p2a = np.where(phase1, p2_low, p2_high)
    table = {"time": t, "vin": np.full_like(t, vin), "out": out, "xtop.ph1": ph1, "xtop.ph2": ph2,
             "xtop.xpump.p1a": p1a, "xtop.xpump.p2a": p2a}
    return table, p2_high - vd3


def test_terms_known_answer():
    table, out = settled_period()
    values = budget.terms(table, phase1_end=600e-6, phase2_end=595e-6)
    assert values["input_switch_drop"] == pytest.approx(0.02, abs=1e-6)
    assert values["odd_switch_drop"] == pytest.approx(0.05, abs=1e-6)
    assert values["output_switch_drop"] == pytest.approx(0.03, abs=1e-6)
    assert values["stage1_coupling_loss"] == pytest.approx(0.028, abs=1e-6)
    assert values["plate_swing"] == pytest.approx(0.28, abs=1e-6)
    assert budget.predicted_output(values) == pytest.approx(out, abs=1e-6)


def test_swapped_phase_ends_fail():
    table, _ = settled_period()
    with pytest.raises(MeasurementError):
        budget.terms(table, phase1_end=595e-6, phase2_end=600e-6)


def test_slow_change_is_read_at_its_top():
    table, out = settled_period()
    t = table["time"]
    # Let P2A climb to its top over 1.5 us after the change, as at slow_cold.
    climb = np.clip((t - 600.1e-6) / 1.5e-6, 0, 1)
    phase2 = (t >= 600.1e-6)
    top = table["xtop.xpump.p2a"].max()
    low = table["xtop.xpump.p2a"].min()
    table["xtop.xpump.p2a"] = np.where(phase2, low + climb * (top - low), table["xtop.xpump.p2a"])
    values = budget.terms(table, phase1_end=600e-6, phase2_end=595e-6)
    assert values["output_switch_drop"] == pytest.approx(0.03, abs=1e-6)
    assert values["stage2_coupling_loss"] == pytest.approx(0.028, abs=1e-6)
