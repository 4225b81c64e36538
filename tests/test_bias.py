import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bias  # noqa: E402
from deck import BenchError  # noqa: E402

T_STEP = 100e-9
T_END = 500e-9
TAU = 40e-9


def first_order(change, tau=TAU, start=0.5):
    t = np.arange(0, T_END + 1e-9, 0.1e-9)
    v = start + change * np.where(t >= T_STEP, 1 - np.exp(-(t - T_STEP) / tau), 0.0)
    return t, v


def second_order(change, damping, natural=2 * math.pi * 20e6):
    t = np.arange(0, T_END + 1e-9, 0.1e-9)
    elapsed = np.maximum(t - T_STEP, 0.0)
    damped = natural * math.sqrt(1 - damping ** 2)
    shape = 1 - np.exp(-damping * natural * elapsed) * (np.cos(damped * elapsed)
                                                       + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * elapsed))
    return t, 0.5 + change * np.where(t >= T_STEP, shape, 0.0)


# STEP RESPONSE

def test_first_order_settles_in_its_log_of_a_hundred_time_constants():
    t, v = first_order(5e-3)
    result = bias.step_response(t, v, T_STEP, T_END)
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["settle_cycles"] == pytest.approx(TAU * math.log(100) / bias.T_REF, rel=0.01)
    assert result["change"] == pytest.approx(5e-3, rel=1e-4)
    assert result["settled"]


def test_a_falling_step_gives_the_same_figures():
    rising = bias.step_response(*first_order(5e-3), T_STEP, T_END)
    falling = bias.step_response(*first_order(-5e-3), T_STEP, T_END)
    assert falling["change"] == pytest.approx(-rising["change"])
    assert falling["settle_cycles"] == pytest.approx(rising["settle_cycles"])
    assert falling["overshoot_pct"] == pytest.approx(rising["overshoot_pct"], abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_of_an_underdamped_step(sign):
    damping = 0.3
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    result = bias.step_response(*second_order(sign * 4e-3, damping), T_STEP, T_END)
    assert result["overshoot_pct"] == pytest.approx(expected, rel=0.01)


def test_an_undershoot_is_not_an_overshoot():
    # a step that first runs the wrong way and then creeps up to its final value
    t, v = first_order(5e-3)
    v = v - 3e-3 * np.where(t >= T_STEP, np.exp(-(t - T_STEP) / 30e-9) * (t - T_STEP) / 30e-9, 0.0)
    result = bias.step_response(t, v, T_STEP, T_END)
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["settle_cycles"] > TAU * math.log(100) / bias.T_REF


def test_a_node_still_moving_at_the_end_is_not_settled():
    t, v = first_order(5e-3, tau=400e-9)
    result = bias.step_response(t, v, T_STEP, T_END)
    assert not result["settled"]
    assert result["tail_drift_pct"] > 1


def test_a_step_too_small_to_judge_raises():
    with pytest.raises(BenchError, match="too little"):
        bias.step_response(*first_order(5e-6), T_STEP, T_END)


def test_a_window_outside_the_run_raises():
    t, v = first_order(5e-3)
    with pytest.raises(BenchError, match="no room"):
        bias.step_response(t, v, T_STEP, T_END + 100e-9)
    with pytest.raises(BenchError, match="no room"):
        bias.step_response(t, v, 10e-9, T_END)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_garbled_samples_raise(garble):
    t, v = first_order(5e-3)
    if garble == "nan":
        v[len(v) // 2] = math.nan
    elif garble == "short":
        v = v[:-1]
    else:
        t = t[::-1]
    with pytest.raises(BenchError):
        bias.step_response(t, v, T_STEP, T_END)


# NOISE

def test_white_noise_over_the_budget_band():
    frequency = np.geomspace(1e4, 1e8, 17)
    density = np.full_like(frequency, 1e-8)
    low, high = bias.NOISE_BAND
    assert bias.band_noise(frequency, density) == pytest.approx(1e-8 * math.sqrt(high - low), rel=1e-3)


def test_contributors_are_the_largest_first_and_of_the_block_only():
    frequency = np.geomspace(1e4, 1e8, 17)
    totals = {"m.xbias.xmsw.m": np.full_like(frequency, 2e-8), "m.xbias.xmla1.m": np.full_like(frequency, 3e-8),
              "m.xring.x1.xm1.m": np.full_like(frequency, 9e-8)}
    ranked = bias.contributors(frequency, totals)
    assert [device for _, device in ranked] == ["m.xbias.xmla1.m", "m.xbias.xmsw.m"]
    reordered = dict(reversed(list(totals.items())))
    assert bias.contributors(frequency, reordered) == ranked


def test_contributors_without_the_block_raise():
    frequency = np.geomspace(1e4, 1e8, 17)
    with pytest.raises(BenchError, match="no device"):
        bias.contributors(frequency, {"m.xring.x1.xm1.m": np.full_like(frequency, 1e-8)})


# PARTS

def test_parts_default_to_all(monkeypatch):
    monkeypatch.delenv("BIAS_PARTS", raising=False)
    assert bias.parts() == list(bias.PARTS)


@pytest.mark.parametrize("text", ["noise,step", "", " , "])
def test_unknown_or_empty_parts_raise(monkeypatch, text):
    monkeypatch.setenv("BIAS_PARTS", text)
    with pytest.raises(BenchError, match="BIAS_PARTS"):
        bias.parts()
