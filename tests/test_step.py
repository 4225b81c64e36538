import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from measure import step  # noqa: E402

F0 = 800e6
T_STEP = 40e-9


def ring_rises(change, delay, tau, stop=200e-9, dt=1e-12, direct=0.0):
    """Rising crossings of a ring whose frequency follows a delayed one-pole step."""
    t = np.arange(0, stop, dt)
    frequency = step.lagged_step(t, F0, change, T_STEP, delay, tau, direct)
    cycles = np.cumsum(frequency) * dt
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


def fit(rises):
    t, f = step.instantaneous_frequency(rises)
    keep = t > 10e-9
    return step.fit_lag(t[keep], f[keep], T_STEP, 40e-9)


def test_instantaneous_frequency_of_a_steady_ring():
    t, f = step.instantaneous_frequency(np.arange(10) * 1.25e-9)
    assert np.allclose(f, 800e6)
    assert t[0] == pytest.approx(0.625e-9)


def test_fit_recovers_delay_and_time_constant():
    before, change, delay, tau, direct, _ = fit(ring_rises(2.5e6, 3e-9, 50e-9))
    assert before == pytest.approx(F0, rel=1e-6)
    assert change == pytest.approx(2.5e6, rel=0.01)
    assert delay == pytest.approx(3e-9, abs=0.3e-9)
    assert tau == pytest.approx(50e-9, rel=0.02)
    assert direct == pytest.approx(0.0, abs=0.02)


def test_fit_recovers_a_direct_share():
    _, change, _, tau, direct, _ = fit(ring_rises(2.5e6, 0.0, 60e-9, direct=0.35))
    assert direct == pytest.approx(0.35, abs=0.02)
    assert tau == pytest.approx(60e-9, rel=0.03)
    assert change == pytest.approx(2.5e6, rel=0.02)


def test_fit_tells_twice_the_time_constant_and_a_falling_step():
    assert fit(ring_rises(2.5e6, 0.0, 100e-9))[3] == pytest.approx(100e-9, rel=0.03)
    assert fit(ring_rises(-2.5e6, 0.0, 50e-9))[1] == pytest.approx(-2.5e6, rel=0.01)


def test_fit_rejects_no_step_and_too_few_periods():
    with pytest.raises(ValueError, match="noise"):
        fit(ring_rises(0.0, 0.0, 50e-9))
    t, f = step.instantaneous_frequency(ring_rises(2.5e6, 0.0, 50e-9, stop=45e-9))
    with pytest.raises(ValueError, match="after the step"):
        step.fit_lag(t[t > 38e-9], f[t > 38e-9], T_STEP, 40e-9)
    with pytest.raises(ValueError):
        step.instantaneous_frequency([1e-9, 2e-9])
