import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from model import loop, step  # noqa: E402

N = 16
T16 = 1 / (N * loop.F_REF)
PS = 1e-12
LOCK = 30 * PS
BAND, CODE = 16, 458


def sine_pull(amplitude, points=64):
    """Shift = amplitude x T0 x sin(2 pi (phase - lock) / T0), which three harmonics fit exactly."""
    phase = (np.arange(points) + 0.5) / points * T16
    shift = amplitude * T16 * np.sin(2 * np.pi * (phase - LOCK) / T16)
    return {"phase_s": phase, "shift_s": shift, "period_s": T16, "lock_s": LOCK, "offset_s": 0.0,
            "beta": 2 * np.pi * amplitude}


def iterated(amplitude, delay, cycles):
    """The same recovery worked by hand: the pulse sees the ring ahead by the step, and each pulse
    moves it back by the pull at its phase from the lock point."""
    x = delay / T16
    response = []
    for _ in range(cycles):
        x -= amplitude * np.sin(2 * np.pi * x)
        response.append(delay - x * T16)
    return np.array(response)


def response(amplitude, cycles=12, **options):
    params = step.parameters(sine_pull(amplitude), BAND, CODE)
    return step.step_response(params, BAND, CODE, cycles, **options)


@pytest.mark.parametrize("amplitude", [0.04, 0.08])
def test_recovery_follows_the_pull(amplitude):
    assert response(amplitude) == pytest.approx(iterated(amplitude, step.STEP_S, 12), abs=0.05 * PS)


def test_first_correction_is_the_pull_at_the_step():
    first = response(0.08, cycles=1)[0]
    assert first == pytest.approx(0.08 * T16 * np.sin(2 * np.pi * step.STEP_S / T16), rel=1e-3)
    assert 0.4 * step.STEP_S < first < 0.5 * step.STEP_S


def test_recovery_ends_at_the_step():
    assert response(0.08)[-1] == pytest.approx(step.STEP_S, abs=0.05 * PS)


def test_an_earlier_reference_moves_the_ring_earlier():
    early = response(0.08, step=-step.STEP_S)
    assert early == pytest.approx(iterated(0.08, -step.STEP_S, 12), abs=0.05 * PS)
    assert np.all(early < 0)


def test_free_running_error_moves_the_settled_phase_but_not_the_end():
    # a ring 500 ppm fast settles 10 ps a cycle of drift over the pull ahead of the lock point, and
    # the step takes it on along a steeper stretch of a sine pull's slope
    fast = response(0.08, error=5e-4)
    assert fast[-1] == pytest.approx(step.STEP_S, abs=0.1 * PS)
    assert fast[0] != pytest.approx(response(0.08)[0], abs=0.2 * PS)


def test_response_scales_with_the_step():
    small = response(0.08, step=10 * PS)
    ratio = 1 - np.exp(np.log(1 - 2 * np.pi * 0.08) * np.arange(1, 13))
    assert small == pytest.approx(10 * PS * ratio, rel=0.01)


@pytest.mark.parametrize("options, message", [
    ({"cycles": 0}, "at least 1"),
    ({"step": 0.6 * T16}, "half a ring period"),
])
def test_bad_input_is_refused(options, message):
    params = step.parameters(sine_pull(0.08), BAND, CODE)
    cycles = options.pop("cycles", 12)
    with pytest.raises(loop.ParameterError, match=message):
        step.step_response(params, BAND, CODE, cycles, **options)


def test_no_pull_curve_is_refused():
    params = step.parameters(None, BAND, CODE)
    with pytest.raises(loop.ParameterError, match="no pull curve"):
        step.step_response(params, BAND, CODE, 12)


def test_code_outside_the_dac_is_refused():
    with pytest.raises(loop.ParameterError):
        step.parameters(sine_pull(0.08), BAND, 1024)
