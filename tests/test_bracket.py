import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import bracket  # noqa: E402

T_REF = 20e-9
N = 16
T0 = T_REF / N
SETTLE = 3.2 * T0
GUARD = 0.35 * T0


def locked_edges(phase, shift, cycles=12):
    """Crossings of a ring locked with each pulse phase after its crossing and moving it by shift."""
    free = (T_REF - shift) / N
    pulses = 5e-9 + T_REF * np.arange(cycles)
    rises, falls = [], []
    for k, pulse in enumerate(pulses):
        anchor = pulse - phase + shift
        end = pulses[k + 1] if k + 1 < cycles else pulse + T_REF
        count = int((end - anchor) / free) + 1
        rises += [anchor + j * free for j in range(count) if pulse <= anchor + j * free < end]
        falls += [anchor + (j + 0.5) * free for j in range(count) if pulse <= anchor + (j + 0.5) * free < end]
    return np.array(rises), np.array(falls), pulses


# SETTLED PHASE

@pytest.mark.parametrize("phase, shift", [(30e-12, 4e-12), (30e-12, -4e-12), (600e-12, 2e-12)])
def test_settled_pulses_recover_phase_and_shift(phase, shift):
    rises, falls, pulses = locked_edges(phase, shift)
    got_phase, got_shift, period, residual = bracket.settled_pulses(rises, falls, pulses, T0, SETTLE, GUARD)
    assert len(got_phase) == len(pulses) - 1
    assert got_phase == pytest.approx(np.full(len(pulses) - 1, phase), abs=1e-15)
    assert got_shift == pytest.approx(np.full(len(pulses) - 1, shift), abs=1e-15)
    assert period == pytest.approx((T_REF - shift) / N)
    assert residual < 1e-15


def test_settled_pulses_need_three_pulses():
    rises, falls, pulses = locked_edges(30e-12, 4e-12, cycles=2)
    with pytest.raises(ValueError):
        bracket.settled_pulses(rises, falls, pulses, T0, SETTLE, GUARD)


def test_settled_pulses_refuse_a_gap_without_crossings():
    rises, falls, pulses = locked_edges(30e-12, 4e-12)
    keep = (rises < pulses[4]) | (rises > pulses[5])
    with pytest.raises(ValueError):
        bracket.settled_pulses(rises[keep], falls[(falls < pulses[4]) | (falls > pulses[5])], pulses, T0, SETTLE,
                               GUARD)


def test_settled_pulses_refuse_garbled_pulses():
    rises, falls, pulses = locked_edges(30e-12, 4e-12)
    with pytest.raises(ValueError):
        bracket.settled_pulses(rises, falls, pulses[::-1], T0, SETTLE, GUARD)
    with pytest.raises(ValueError):
        bracket.settled_pulses(rises, falls, np.append(pulses, np.nan), T0, SETTLE, GUARD)


# DECISIONS

@pytest.mark.parametrize("early, late, sign", [(16, 0, 1), (0, 16, -1), (3, 13, 0), (13, 3, 0)])
def test_deck_sign(early, late, sign):
    assert bracket.deck_sign(early, late) == sign


@pytest.mark.parametrize("early, late", [(0, 0), (-1, 4)])
def test_deck_sign_without_decisions_fails(early, late):
    with pytest.raises(ValueError):
        bracket.deck_sign(early, late)


# DETECTOR ZERO

def deck(phase_ps, shift_ps, sign):
    return {"phase": phase_ps * 1e-12, "shift": shift_ps * 1e-12, "sign": sign}


def test_detector_zero_between_the_decks():
    zero = bracket.detector_zero(deck(26, 3, 1), deck(18, -1, -1))
    assert zero["lock_s"] == pytest.approx(20e-12)
    assert zero["beta"] == pytest.approx(0.5)
    assert zero["zero_s"] == pytest.approx(2e-12)
    assert zero["side"] == bracket.BETWEEN


@pytest.mark.parametrize("signs, zero_ps, side", [
    ((1, 1), -2, bracket.BELOW_BOTH),
    ((-1, -1), 6, bracket.ABOVE_BOTH),
    ((-1, 1), 2, bracket.REVERSED),
    ((0, -1), 6, bracket.BETWEEN),
    ((1, 0), -2, bracket.BETWEEN),
])
def test_detector_zero_bounds(signs, zero_ps, side):
    zero = bracket.detector_zero(deck(26, 3, signs[0]), deck(18, -1, signs[1]))
    assert zero["zero_s"] == pytest.approx(zero_ps * 1e-12)
    assert zero["side"] == side


@pytest.mark.parametrize("fast, slow", [
    (deck(18, -1, 1), deck(26, 3, -1)),           # decks swapped
    (deck(26, -1, 1), deck(18, 3, -1)),           # shift falling with phase
    (deck(26, 3, 1), deck(26, -1, -1)),           # one phase for both
])
def test_detector_zero_refuses_decks_out_of_order(fast, slow):
    with pytest.raises(ValueError):
        bracket.detector_zero(fast, slow)


# SLOW NODES

def test_cycle_means_and_drift_of_a_ramp_with_ripple():
    t = np.linspace(0, 20 * T_REF, 20001)
    v = 0.9 + 2e-6 * t / T_REF + 1e-3 * np.sin(2 * np.pi * t / T_REF)
    edges = 5e-9 + T_REF * np.arange(17)
    means = bracket.cycle_means(t, v, edges)
    assert len(means) == 16
    # the ripple averages out over whole cycles
    assert means == pytest.approx(0.9 + 2e-6 * ((edges[:-1] + edges[1:]) / 2) / T_REF, abs=1e-9)
    change, departure = bracket.drift(means)
    assert change == pytest.approx(30e-6, rel=1e-3)
    assert departure < 1e-9
    assert bracket.drift(means[::-1])[0] == pytest.approx(-30e-6, rel=1e-3)


def test_cycle_means_refuse_edges_outside_the_data():
    t = np.linspace(0, 5 * T_REF, 501)
    with pytest.raises(ValueError):
        bracket.cycle_means(t, np.ones_like(t), [T_REF, 6 * T_REF])
    with pytest.raises(ValueError):
        bracket.cycle_means(t, np.ones_like(t), [T_REF])


def test_drift_needs_finite_means():
    with pytest.raises(ValueError):
        bracket.drift([0.9, np.nan, 0.9])
    with pytest.raises(ValueError):
        bracket.drift([0.9, 0.9])


# PHASE SWEEP

@pytest.mark.parametrize("kick", [6e-12, -6e-12, 0.0])
def test_decision_kick_of_a_known_step(kick):
    phase = np.linspace(-40e-12, 40e-12, 33)
    early = (phase > 5e-12).astype(int)
    shift = 0.4 * (phase - 2e-12) + kick * early
    beta, lock, got = bracket.decision_kick(phase, shift, early)
    assert beta == pytest.approx(0.4)
    assert lock == pytest.approx(2e-12)
    assert got == pytest.approx(kick, abs=1e-18)


@pytest.mark.parametrize("early", [np.zeros(9, int), np.array([0, 0, 0, 0, 0, 0, 0, 0, 1]), np.full(9, 2)])
def test_decision_kick_needs_both_decisions(early):
    phase = np.linspace(-40e-12, 40e-12, 9)
    with pytest.raises(ValueError):
        bracket.decision_kick(phase, 0.4 * phase, early)


def test_decision_kick_refuses_a_falling_pull():
    phase = np.linspace(-40e-12, 40e-12, 9)
    with pytest.raises(ValueError):
        bracket.decision_kick(phase, -0.4 * phase, (phase > 0).astype(int))


def test_settled_pulses_keep_phases_near_the_crossing_on_one_side():
    rises, falls, pulses = locked_edges(-3e-12, -2e-12)
    phase, _, _, _ = bracket.settled_pulses(rises, falls, pulses, T0, SETTLE, GUARD)
    assert phase == pytest.approx(np.full(len(pulses) - 1, -3e-12), abs=1e-15)
