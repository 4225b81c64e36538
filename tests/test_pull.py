import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from measure import pull  # noqa: E402

N = 16
F_REF = 50e6
T = 1 / (N * F_REF)
PS = 1e-12


# SYNTHETIC RING

def ring(pulses, shifts, fall_offset=0.48 * T, start=0.0, stop=None):
    """Crossings of a ring that steps by shifts[k] at pulses[k], with its rises on a grid."""
    stop = stop if stop is not None else pulses[-1] + 8 * T
    rises = np.arange(start, stop, T)
    delay = np.zeros_like(rises)
    for when, step in zip(pulses, shifts):
        delay[rises > when] += step
    rises = rises + delay
    return rises, rises + fall_offset


def test_segment_phases_recover_period_and_shifts():
    pulses = 10 * T + 6 * T * np.arange(5) + 0.3 * T
    steps = np.array([20, -35, 0, 5, -12]) * PS
    rises, falls = ring(pulses, steps)
    anchors, period, fall_offset, residual = pull.segment_phases(
        rises, falls, pulses, T * 1.001, 1.5 * T, 0.3 * T, 0.0)
    assert period == pytest.approx(T, abs=1e-16)
    assert fall_offset == pytest.approx(0.48 * T, abs=1e-16)
    assert residual < 1e-16
    phase, shift = pull.pull_points(anchors, pulses, period)
    assert np.allclose(shift, steps, atol=1e-16)
    # each pulse sits 0.3 T after a rise, less the shifts that came before it
    expected = (0.3 * T - np.concatenate(([0], np.cumsum(steps)[:-1]))) % T
    assert np.allclose(phase, expected, atol=1e-16)


def test_segment_phases_sign_of_a_delay():
    pulses = np.array([5.5 * T])
    rises, falls = ring(pulses, [30 * PS])
    anchors, period, _, _ = pull.segment_phases(rises, falls, pulses, T, 1.5 * T, 0.3 * T, 0.0)
    _, shift = pull.pull_points(anchors, pulses, period)
    assert shift[0] == pytest.approx(30 * PS, abs=1e-16)


def test_segment_phases_empty_gap_fails():
    pulses = np.array([5.5 * T, 6.0 * T])
    rises, falls = ring(pulses, [0, 0])
    with pytest.raises(ValueError, match="gap 1"):
        pull.segment_phases(rises, falls, pulses, T, 1.5 * T, 0.3 * T, 0.0)


def test_segment_phases_garbled_input_fails():
    pulses = np.array([5.5 * T])
    rises, falls = ring(pulses, [0])
    rises[3] = np.nan
    with pytest.raises(ValueError):
        pull.segment_phases(rises, falls, pulses, T, 1.5 * T, 0.3 * T, 0.0)
    with pytest.raises(ValueError):
        pull.pull_points(np.zeros(3), pulses, T)


# PULL CURVE

def sine_pull(amplitude, lock, bias=0.0, count=40):
    phase = (np.arange(count) + 0.37) * T / count
    shift = amplitude * np.sin(2 * np.pi * (phase - lock) / T) + bias
    shift += 0.1 * amplitude * np.sin(4 * np.pi * (phase - lock) / T)
    return phase, shift


def test_lock_point_and_beta_of_a_sine():
    amplitude, lock = 60 * PS, 0.27 * T
    phase, shift = sine_pull(amplitude, lock)
    found, beta, points = pull.lock_point(phase, shift, T)
    slope = 2 * np.pi * amplitude / T * 1.2      # first and second harmonic together
    assert found == pytest.approx(lock, abs=0.5 * PS)
    assert beta == pytest.approx(slope, rel=0.05)
    assert points >= 3


def test_lock_point_takes_the_stable_zero():
    # the negated pull is stable half a period away
    amplitude, lock = 60 * PS, 0.27 * T
    phase, shift = sine_pull(amplitude, lock)
    found, beta, _ = pull.lock_point(phase, -shift, T)
    assert found == pytest.approx(lock + T / 2, abs=0.5 * PS)
    assert beta > 0


def test_lock_point_without_a_zero_fails():
    phase, shift = sine_pull(10 * PS, 0.2 * T, bias=30 * PS)
    with pytest.raises(ValueError, match="never crosses zero"):
        pull.lock_point(phase, shift, T)


@pytest.mark.parametrize("bias", [8 * PS, -8 * PS])
def test_lock_range_takes_the_smaller_extreme(bias):
    amplitude = 60 * PS
    phase, shift = sine_pull(amplitude, 0.3 * T, bias=bias, count=48)
    fraction, delay, advance = pull.lock_range(phase, shift, T, N)
    curve = shift - bias
    peak = np.max(curve)     # sampled peak, just under the true one
    smaller = min(delay, advance)
    assert abs(delay - advance) == pytest.approx(2 * abs(bias), abs=1 * PS)
    assert (delay > advance) == (bias > 0)
    assert smaller == pytest.approx(peak - abs(bias), abs=1 * PS)
    assert fraction == pytest.approx(smaller / (N * T), rel=1e-12)


def test_lock_range_of_one_sign_fails():
    phase, shift = sine_pull(10 * PS, 0.2 * T, bias=30 * PS)
    with pytest.raises(ValueError, match="both signs"):
        pull.lock_range(phase, shift, T, N)


def test_fourier_fit_needs_points():
    with pytest.raises(ValueError, match="points"):
        pull.fourier_fit(np.arange(5) * PS, np.zeros(5), T)
    with pytest.raises(ValueError):
        pull.fourier_fit(np.arange(10) * PS, np.zeros(9), T)


# DETECTOR

def test_decision_flip_at_a_known_offset():
    lock = 0.25 * T
    offsets = np.arange(-40, 41, 6) * PS
    early = (offsets > 7 * PS).astype(int)
    flip, wrong = pull.decision_flip(lock + offsets, early, lock, T)
    assert flip == pytest.approx(8 * PS, abs=3.1 * PS)
    assert wrong == 0


def test_decision_flip_across_the_period_boundary():
    lock = 0.01 * T
    offsets = np.arange(-40, 41, 6) * PS
    early = (offsets > -13 * PS).astype(int)
    flip, _ = pull.decision_flip((lock + offsets) % T, early, lock, T)
    assert flip == pytest.approx(-13 * PS, abs=3.1 * PS)


def test_decision_flip_of_a_swapped_sign_fails():
    lock = 0.25 * T
    offsets = np.arange(-40, 41, 6) * PS
    early = (offsets < 7 * PS).astype(int)
    with pytest.raises(ValueError, match="out of order"):
        pull.decision_flip(lock + offsets, early, lock, T)


def test_decision_flip_of_one_sign_fails():
    offsets = np.arange(-40, 41, 6) * PS
    with pytest.raises(ValueError, match="both signs"):
        pull.decision_flip(0.25 * T + offsets, np.ones(len(offsets), int), 0.25 * T, T)
    with pytest.raises(ValueError, match="0 and 1"):
        pull.decision_flip(0.25 * T + offsets, np.full(len(offsets), 2), 0.25 * T, T)


# SPUR FROM THE PULSE

def test_pulse_spur_of_a_known_modulation():
    amplitude = 1 * PS
    k = np.arange(N)
    rises = 3e-9 + k * T + amplitude * np.cos(2 * np.pi * k / N)
    expected = 20 * np.log10(np.pi / T * amplitude)
    assert pull.pulse_spur_dbc(rises, 3e-9, 3e-9 + 0.4 * T, 0.0, T, N, F_REF) == pytest.approx(expected, abs=0.05)
    # twice the modulation is 6 dB more
    rises2 = 3e-9 + k * T + 2 * amplitude * np.cos(2 * np.pi * k / N)
    assert pull.pulse_spur_dbc(rises2, 3e-9, 3e-9 + 0.4 * T, 0.0, T, N, F_REF) == pytest.approx(expected + 6.02, abs=0.05)


def test_pulse_spur_removes_the_net_shift():
    # a clean step of the phase is the offset's part, not the pulse's
    k = np.arange(N)
    rises = 3e-9 + k * T + np.where(k >= 3, 20 * PS, 0.0)
    assert pull.pulse_spur_dbc(rises, 3e-9, 3e-9 + 2.4 * T, 20 * PS, T, N, F_REF) < -100
    # left in, the step costs about f0 times its height
    kept = pull.pulse_spur_dbc(rises, 3e-9, 3e-9 + 2.4 * T, 0.0, T, N, F_REF)
    assert kept == pytest.approx(20 * np.log10(20 * PS / T), abs=1.5)


def test_pulse_spur_with_a_missing_crossing_fails():
    k = np.delete(np.arange(N), 5)
    with pytest.raises(ValueError, match="one a period"):
        pull.pulse_spur_dbc(3e-9 + k * T, 3e-9, 4e-9, 0.0, T, N, F_REF)
    with pytest.raises(ValueError, match="not near"):
        pull.pulse_spur_dbc(3e-9 + np.arange(N) * 2 * T, 3e-9, 4e-9, 0.0, 2 * T, N, F_REF)
    with pytest.raises(ValueError, match="inside"):
        pull.pulse_spur_dbc(3e-9 + np.arange(N) * T, 3e-9, 1e-9, 0.0, T, N, F_REF)
