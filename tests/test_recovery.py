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

def test_halving_recovery():
    found = recovery.recovery(HALVING, STEP)
    assert found["first"] == pytest.approx(0.5)
    assert found["decay_cycles"] == pytest.approx(1 / math.log(2))
    # 50, 25 and 12.5 % remain above the floor, 6.25 % does not
    assert found["fitted"] == 3


def test_recovery_of_a_negative_step():
    found = recovery.recovery(-0.5 * HALVING, -0.5 * STEP)
    assert found["first"] == pytest.approx(0.5)
    assert found["decay_cycles"] == pytest.approx(1 / math.log(2))


def test_decay_fit_stops_at_the_floor():
    # a tail that stalls below the floor does not enter the fit
    response = HALVING.copy()
    response[4:] = STEP * 0.95
    assert recovery.recovery(response, STEP)["decay_cycles"] == pytest.approx(1 / math.log(2))


def test_recovery_refuses_a_swapped_sign():
    with pytest.raises(ValueError, match="no correction"):
        recovery.recovery(-HALVING, STEP)


def test_recovery_refuses_a_growing_error():
    response = STEP * (1 - 0.5 * 1.2 ** np.arange(CYCLES))
    with pytest.raises(ValueError, match="does not decay"):
        recovery.recovery(response, STEP)


def test_recovery_refuses_one_cycle_above_the_floor():
    with pytest.raises(ValueError, match="1 cycles"):
        recovery.recovery(geometric(0.85, 1.0), STEP)


@pytest.mark.parametrize("response, step", [
    (HALVING[:1], STEP),
    (np.array([]), STEP),
    (np.stack([HALVING, HALVING]), STEP),
    (np.where(np.arange(CYCLES) == 2, np.nan, HALVING), STEP),
    (HALVING, 0.0),
    (HALVING, math.inf),
])
def test_recovery_refuses_garbled_input(response, step):
    with pytest.raises(ValueError):
        recovery.recovery(response, step)


# COMPARISON

def test_equal_recoveries_agree():
    result = recovery.compare(HALVING, HALVING, STEP)
    assert result["agreement_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("factor, expected", [(2.0, 100.0), (0.5, -50.0)])
def test_decay_twice_or_half_as_long_is_caught(factor, expected):
    decay = 2.5
    result = recovery.compare(geometric(0.35, factor * decay), geometric(0.35, decay), STEP)
    assert result["decay_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["first_pct"] == pytest.approx(0, abs=1e-9)
    assert result["agreement_pct"] > 20


@pytest.mark.parametrize("model, transistors, expected", [(0.6, 0.3, 100.0), (0.3, 0.6, -50.0)])
def test_first_correction_twice_or_half_as_large_is_caught(model, transistors, expected):
    result = recovery.compare(geometric(model, 2.0), geometric(transistors, 2.0), STEP)
    assert result["first_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["agreement_pct"] > 20


@pytest.mark.parametrize("first, decay", [(1.1, 0.7), (0.7, 1.1)])
def test_agreement_is_the_larger_part_in_both_orders(first, decay):
    result = recovery.compare(geometric(0.4 * first, 2.0 * decay), geometric(0.4, 2.0), STEP)
    assert result["agreement_pct"] == pytest.approx(30, rel=1e-6)


def test_comparison_says_which_side_failed():
    with pytest.raises(ValueError, match="model"):
        recovery.compare(-HALVING, HALVING, STEP)
    with pytest.raises(ValueError, match="transistors"):
        recovery.compare(HALVING, -HALVING, STEP)
