import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import divider as div  # noqa: E402

T = 1.25e-9
T_REF = 20e-9


def square(t, period, high_from, high_to, level=1.5):
    phase = np.mod(t, period)
    return np.where((phase >= high_from) & (phase < high_to), level, 0.0)


# PULSES

def test_high_intervals_drops_partial_pulses():
    t = np.linspace(0, 10e-9, 10001)
    # high from 3 to 5 ns in every 4 ns, so the run starts high and ends high
    v = square(t + 1e-9, 4e-9, 0, 2e-9)
    pairs = div.high_intervals(t, v, 0.75)
    assert pairs.shape == (2, 2)
    assert pairs[:, 0] == pytest.approx([3e-9, 7e-9], abs=2e-12)
    assert pairs[:, 1] == pytest.approx([5e-9, 9e-9], abs=2e-12)


def test_high_intervals_of_flat_signal_is_empty():
    t = np.linspace(0, 1e-9, 11)
    assert div.high_intervals(t, np.zeros_like(t), 0.75).shape == (0, 2)


@pytest.mark.parametrize("pairs", [
    [[1.0, 0.5]],
    [[0.0, 2.0], [1.0, 3.0]],
    [[0.0, np.nan]],
    [0.0, 1.0],
])
def test_bad_windows_rejected(pairs):
    with pytest.raises(ValueError):
        div.window_margins([0.5], pairs)


# COUNTED EDGE

def clock_and_windows(delay=0.1e-9, count=5):
    clk = np.arange(100) * T
    centres = (2 + np.arange(count) * 16) * T
    windows = np.column_stack((centres - T / 2 + delay, centres + T / 2 + delay))
    return clk, windows, centres


def test_counted_edge_is_the_one_inside():
    clk, windows, centres = clock_and_windows()
    assert div.counted_edges(clk, windows) == pytest.approx(centres, abs=1e-15)


@pytest.mark.parametrize("width", [0.2 * T, 1.8 * T])
def test_window_with_none_or_two_edges_raises(width):
    clk = np.arange(10) * T
    windows = [[2.3 * T, 2.3 * T + width]]
    with pytest.raises(ValueError):
        div.counted_edges(clk, windows)


def test_landing_against_its_reference_edge():
    ref = np.arange(4) * T_REF
    edges = ref[1:] + np.array([0.6e-9, 0.6e-9, 1.85e-9])
    assert div.landings(ref, edges) == pytest.approx([0.6e-9, 0.6e-9, 1.85e-9], abs=1e-15)


def test_landing_before_the_first_reference_raises():
    with pytest.raises(ValueError):
        div.landings([1e-9, 21e-9], [0.5e-9])


# WINDOW MARGIN

@pytest.mark.parametrize("offset, expected", [
    (0.25 * T, 0.25 * T),        # nearer the fall
    (-0.375 * T, 0.125 * T),     # nearer the rise
    (0.0, 0.5 * T),
])
def test_window_margin_inside(offset, expected):
    windows = [[10e-9 - T / 2, 10e-9 + T / 2]]
    margin = div.window_margins([10e-9 + offset], windows)
    assert margin == pytest.approx([expected], abs=1e-16)


def test_window_margin_outside_is_negative():
    windows = [[10e-9, 10e-9 + T], [30e-9, 30e-9 + T]]
    strobes = [10e-9 + 0.5 * T, 10e-9 + T + 0.1e-9, 30e-9 - 0.3e-9]
    margins = div.window_margins(strobes, windows)
    assert margins == pytest.approx([0.5 * T, -0.1e-9, -0.3e-9], abs=1e-16)


def test_window_margin_without_windows_raises():
    with pytest.raises(ValueError):
        div.window_margins([1e-9], np.zeros((0, 2)))


# CAPTURE MARGIN

@pytest.mark.parametrize("launch, expected", [
    (0.2 * T, 0.2 * T),          # close to the capture before
    (0.9 * T, 0.1 * T),          # close to the capture after
])
def test_capture_margin_takes_the_nearer_side(launch, expected):
    captures = np.arange(5) * T
    assert div.capture_margins([T + launch], captures) == pytest.approx([expected], abs=1e-16)


@pytest.mark.parametrize("launch", [-0.1e-9, 10 * T])
def test_capture_margin_outside_the_captures_raises(launch):
    with pytest.raises(ValueError):
        div.capture_margins([launch], np.arange(5) * T)


# RESTARTS

def test_restarts_per_request_counts_each_interval():
    requests = [10e-9, 70e-9, 130e-9]
    restarts = [5e-9, 31e-9, 91e-9, 95e-9]
    assert div.restarts_per_request(requests, restarts).tolist() == [1, 2, 0]


def test_restarts_need_a_request():
    with pytest.raises(ValueError):
        div.restarts_per_request([], [1e-9])


def test_restarts_reject_unsorted_edges():
    with pytest.raises(ValueError):
        div.restarts_per_request([2e-9, 1e-9], [])


# EDGE LOOKUP

def test_nearest_picks_either_side():
    edges = np.array([0.0, 1.0, 2.0])
    assert div.nearest(edges, [0.4, 0.6, 1.9, 5.0, -3.0]).tolist() == [0, 1, 2, 2, 0]


def test_enclosing_marks_outside_as_minus_one():
    windows = [[1.0, 2.0], [5.0, 6.0]]
    assert div.enclosing(windows, [0.5, 1.5, 3.0, 5.5, 7.0]).tolist() == [-1, 0, -1, 1, -1]


def test_first_after_without_a_later_edge_raises():
    assert div.first_after([1.0, 2.0, 3.0], [0.5, 2.0]).tolist() == [0, 2]
    with pytest.raises(ValueError):
        div.first_after([1.0, 2.0], [2.5])
