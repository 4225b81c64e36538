import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from measure import recovery  # noqa: E402

STEP = 100.0
CYCLES = 12


def geometric(first, decay):
    """The first pulse corrects the share first of the step, and the remaining error then falls by
    exp(-1 / decay) a cycle."""
    remaining = (1 - first) * np.exp(-np.arange(CYCLES) / decay)
    return STEP * (1 - remaining)


HALVING = geometric(0.5, 1 / math.log(2))


# RECOVERY

FLOOR = 0.01


def test_halving_recovery():
    found = recovery.recovery(HALVING, STEP, FLOOR)
    assert found["first"] == pytest.approx(0.5)
    assert found["decay_cycles"] == pytest.approx(1 / math.log(2))
    # 50, 25 and 12.5 % remain above a tenth of the step, 6.25 % does not
    assert found["fitted"] == 3
    # 0.5, 0.25, 0.125 and 0.0625 and then eight cycles at the floor
    assert found["residual"] == pytest.approx(0.5 + 0.25 + 0.125 + 0.0625 + 0.03125 + 0.015625 + 6 * FLOOR)
    assert found["overshoot"] == 0


def test_recovery_of_a_negative_step():
    found = recovery.recovery(-0.5 * HALVING, -0.5 * STEP, FLOOR)
    assert found["first"] == pytest.approx(0.5)
    assert found["decay_cycles"] == pytest.approx(1 / math.log(2))


def test_decay_fit_stops_a_tenth_of_the_step_down():
    # a tail that stalls below a tenth of the step does not enter the fit
    response = HALVING.copy()
    response[4:] = STEP * 0.95
    assert recovery.recovery(response, STEP, FLOOR)["decay_cycles"] == pytest.approx(1 / math.log(2))


def test_recovery_of_one_pulse_has_a_residual_and_no_decay():
    found = recovery.recovery(geometric(0.85, 1.0), STEP, FLOOR)
    assert found["first"] == pytest.approx(0.85)
    assert found["decay_cycles"] is None and found["fitted"] == 1
    assert found["residual"] == pytest.approx(0.15 + 0.15 / math.e + 10 * FLOOR + (0.15 / math.e ** 2 - FLOOR), rel=1e-6)


def test_overshoot_adds_to_the_residual():
    # 20 % left, then 10 % past the step, then settled
    found = recovery.recovery(STEP * np.array([0.8, 1.1, 1.0, 1.0]), STEP, FLOOR)
    assert found["overshoot"] == pytest.approx(0.1)
    assert found["residual"] == pytest.approx(0.2 + 0.1 + 2 * FLOOR)


def test_recovery_refuses_a_swapped_sign():
    with pytest.raises(ValueError, match="no correction"):
        recovery.recovery(-HALVING, STEP, FLOOR)


def test_recovery_refuses_a_growing_error():
    response = STEP * (1 - 0.5 * 1.2 ** np.arange(CYCLES))
    with pytest.raises(ValueError, match="does not decay"):
        recovery.recovery(response, STEP, FLOOR)


@pytest.mark.parametrize("response, step, floor", [
    (HALVING[:1], STEP, FLOOR),
    (np.array([]), STEP, FLOOR),
    (np.stack([HALVING, HALVING]), STEP, FLOOR),
    (np.where(np.arange(CYCLES) == 2, np.nan, HALVING), STEP, FLOOR),
    (HALVING, 0.0, FLOOR),
    (HALVING, math.inf, FLOOR),
    (HALVING, STEP, -0.01),
    (HALVING, STEP, math.nan),
    (HALVING, STEP, 1.0),
])
def test_recovery_refuses_garbled_input(response, step, floor):
    with pytest.raises(ValueError):
        recovery.recovery(response, step, floor)


# COMPARISON

def test_equal_recoveries_agree():
    result = recovery.compare(HALVING, HALVING, STEP, FLOOR)
    assert result["agreement_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_decay_twice_or_half_as_long_is_caught(factor):
    decay = 2.5
    result = recovery.compare(geometric(0.35, factor * decay), geometric(0.35, decay), STEP, FLOOR)
    assert result["decay_pct"] == pytest.approx(100 * (factor - 1), rel=1e-6)
    assert result["first_pct"] == pytest.approx(0, abs=1e-9)
    assert result["agreement_pct"] > 20


@pytest.mark.parametrize("model, transistors", [(0.6, 0.3), (0.3, 0.6), (0.5, 0.4), (0.375, 0.5)])
def test_first_correction_off_by_a_quarter_or_more_is_caught(model, transistors):
    result = recovery.compare(geometric(model, 2.0), geometric(transistors, 2.0), STEP, FLOOR)
    assert result["first_pct"] == pytest.approx(100 * (model / transistors - 1), rel=1e-6)
    assert result["agreement_pct"] > 20


@pytest.mark.parametrize("beta", [0.3, 0.6, 0.9])
def test_a_pull_twice_as_strong_is_caught(beta):
    # a linear pull of slope beta leaves (1 - beta) of the error at every pulse, and half of beta less
    def linear(slope):
        return STEP * (1 - (1 - slope) ** np.arange(1, 6))
    result = recovery.compare(linear(beta / 2), linear(beta), STEP, FLOOR)
    assert result["agreement_pct"] > 20


def test_one_pulse_recoveries_are_compared_on_the_residual():
    # the transistors finish in one pulse and overshoot, the model leaves a third after the first
    transistors = STEP * np.array([0.75, 0.98, 1.02, 1.0, 1.0])
    model = STEP * np.array([0.68, 0.95, 0.99, 1.0, 1.0])
    result = recovery.compare(model, transistors, STEP, FLOOR)
    assert "decay_pct" not in result
    assert result["residual_pct"] == pytest.approx(100 * ((0.32 + 0.05 + 3 * FLOOR) / (0.25 + 0.02 + 0.02 + 2 * FLOOR) - 1))
    assert result["agreement_pct"] > 20


def test_overshoot_against_none_is_caught():
    transistors = STEP * np.array([0.8, 1.15, 0.97, 1.0, 1.0])
    model = STEP * np.array([0.8, 0.97, 1.0, 1.0, 1.0])
    result = recovery.compare(model, transistors, STEP, FLOOR)
    assert result["first_pct"] == pytest.approx(0, abs=1e-9)
    assert result["agreement_pct"] > 20


def test_differences_inside_the_drift_floor_agree():
    transistors = STEP * np.array([0.8, 0.97, 1.01, 0.995, 1.0])
    model = STEP * np.array([0.8, 0.97, 0.99, 1.0, 1.005])
    assert recovery.compare(model, transistors, STEP, 0.02)["agreement_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, decay", [(1.1, 0.7), (0.7, 1.1)])
def test_agreement_is_the_largest_part_in_both_orders(first, decay):
    result = recovery.compare(geometric(0.4 * first, 2.0 * decay), geometric(0.4, 2.0), STEP, FLOOR)
    parts = [abs(result[name]) for name in ("first_pct", "residual_pct", "decay_pct")]
    assert result["agreement_pct"] == pytest.approx(max(parts))
    assert result["agreement_pct"] == pytest.approx(30, rel=1e-6)


def test_comparison_says_which_side_failed():
    with pytest.raises(ValueError, match="model"):
        recovery.compare(-HALVING, HALVING, STEP, FLOOR)
    with pytest.raises(ValueError, match="transistors"):
        recovery.compare(HALVING, -HALVING, STEP, FLOOR)
