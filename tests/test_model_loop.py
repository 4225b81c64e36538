import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from model import lock, loop  # noqa: E402

N = 16
T16 = 1 / (N * loop.F_REF)
PS = 1e-12
LOCK = 10 * PS


# SYNTHETIC PLANTS

def linear_pull(beta, points=64):
    """Shift = beta x the phase from the lock point, over the whole period."""
    phase = (np.arange(points) + 0.5) / points * T16
    offset = (phase - LOCK + T16 / 2) % T16 - T16 / 2
    return phase, beta * offset


def sine_pull(amplitude, points=64):
    phase = (np.arange(points) + 0.5) / points * T16
    return phase, amplitude * T16 * np.sin(2 * np.pi * (phase - LOCK) / T16)


def parameters(phase, shift, offset=0.0, delay=0.0, tau=1e-3, slope=0.005, direct=0.0):
    """Bands 3 % apart, band 16's line through N x 50 MHz at code 512, slope in percent a code."""
    bands = {}
    for band in range(loop.BANDS):
        centre = N * loop.F_REF * (1 + 0.03 * (band - 16))
        bands[band] = [(0, centre * (1 - 512 * slope / 100)), (1023, centre * (1 + 511 * slope / 100))]
    pull = {"phase_s": list(phase), "shift_s": list(shift), "period_s": T16, "lock_s": LOCK, "offset_s": offset,
            "beta": 0.3}
    settle = {N: {"band": 16, "code": 512.0, "lsb_pct": slope}}
    return loop.PlantParameters("tt", pull, {"delay_cycles": delay, "tau_cycles": tau, "direct_share": direct},
                                0.07, bands, settle)


def plant_at(params, error=0.0, phase=None):
    plant = loop.Plant(params, N)
    plant.offset = error
    if phase is not None:
        plant.next_phase = phase
    return plant


# PULL

def test_linear_pull_decays_geometrically():
    beta = 0.3
    params = parameters(*linear_pull(beta))
    assert params.curve.beta == pytest.approx(beta, rel=1e-3)
    plant = plant_at(params, phase=(LOCK + 40 * PS) / T16)
    errors = []
    for _ in range(6):
        plant.step(16, 512, 1, 0)
        errors.append(plant.phase_s)
    assert errors[0] == pytest.approx(40 * PS, abs=0.01 * PS)
    ratios = np.array(errors[1:]) / np.array(errors[:-1])
    assert np.allclose(ratios, 1 - beta, atol=1e-3)


def test_fast_ring_settles_ahead_and_slow_behind():
    beta = 0.3
    params = parameters(*linear_pull(beta))
    share = 5e-4
    drift = share * loop.T_REF
    for sign in (1, -1):
        plant = plant_at(params, error=sign * share, phase=LOCK / T16)
        for _ in range(80):
            plant.step(16, 512, 1, 0)
        assert plant.phase_s == pytest.approx(sign * drift / beta, rel=1e-3)


def test_pull_curve_keeps_the_measured_extremes():
    phase, shift = sine_pull(0.1)
    curve = loop.PullCurve(phase, shift, T16, LOCK, 0.0)
    delay, advance = curve.extremes()
    assert delay == pytest.approx(0.1, rel=1e-3)
    assert advance == pytest.approx(0.1, rel=1e-3)
    assert curve.shift(LOCK / T16) == pytest.approx(0.0, abs=1e-4)
    assert curve.beta == pytest.approx(2 * np.pi * 0.1, rel=0.02)


def test_pull_curve_keeps_a_knee_beyond_the_lock_point():
    # steep to a tenth of a period, flat beyond it, as the pull at ff: the table passes through the
    # measured points past the local fit, where a few harmonics would round the knee off
    phase = (np.arange(32) + 0.5) / 32 * T16
    offset = (phase - LOCK + T16 / 2) % T16 - T16 / 2
    shift = np.where(np.abs(offset) < 0.08 * T16, 0.85 * offset, np.sign(offset) * 0.068 * T16)
    curve = loop.PullCurve(phase, shift, T16, LOCK, 0.0)
    far = np.flatnonzero(np.abs(offset) > 0.1 * T16)
    for k in far:
        assert curve.shift(phase[k] / T16) == pytest.approx(shift[k] / T16, abs=1e-6)
    assert curve.beta == pytest.approx(0.85, rel=0.05)


def test_pull_curve_refuses_too_few_points():
    with pytest.raises(loop.ParameterError):
        loop.PullCurve([LOCK], [0.0], T16, LOCK, 0.0)


def test_lopsided_pull_extremes_in_both_orders():
    phase, shift = sine_pull(0.1)
    lopsided = np.where(shift > 0, shift, 0.4 * shift)
    curve = loop.PullCurve(phase, lopsided, T16, LOCK, 0.0)
    delay, advance = curve.extremes()
    assert delay > 2 * advance
    mirrored = loop.PullCurve(phase, np.where(shift < 0, shift, 0.4 * shift), T16, LOCK, 0.0)
    assert mirrored.extremes()[1] > 2 * mirrored.extremes()[0]


def test_pull_scales_with_the_ring_period():
    params = parameters(*sine_pull(0.05))
    plants = {n: loop.Plant(params, n) for n in (12, 16)}
    assert plants[12].lock_share() == pytest.approx(plants[16].lock_share())
    # the detector offset is a time, so its share of a longer period is smaller
    params = parameters(*sine_pull(0.05), offset=20 * PS)
    assert loop.Plant(params, 12).zero_share() - loop.Plant(params, 12).lock_share() == pytest.approx(20 * PS * 12 * 50e6)


# DETECTOR AND DIVIDER

def test_decision_flips_at_the_detector_zero():
    params = parameters(*linear_pull(0.3), offset=15 * PS)
    for away, early in ((10 * PS, 0), (20 * PS, 1), (-5 * PS, 0)):
        plant = plant_at(params, phase=(LOCK + away) / T16)
        plant.counted = 0
        result = plant.step(16, 512, 1, 0)
        assert result[:2] == (early, 1)


def test_slip_when_the_drift_exceeds_the_largest_pull():
    amplitude = 0.02
    params = parameters(*sine_pull(amplitude))

    def valid_after_alignment(drift_share_of_period):
        plant = plant_at(params, error=drift_share_of_period / N, phase=LOCK / T16)
        seen = []
        for cycle in range(60):
            _, valid, _ = plant.step(16, 512, 1, int(cycle == 7))
            seen.append(valid)
        return seen[10:]

    assert all(valid_after_alignment(0.5 * amplitude))
    assert not all(valid_after_alignment(1.5 * amplitude))


def test_neighbouring_harmonic_decides_once_in_n_cycles():
    params = parameters(*sine_pull(0.05))
    plant = plant_at(params, phase=LOCK / T16)
    plant.harmonic = 1
    seen = []
    for cycle in range(10 + 3 * N):
        _, valid, edges = plant.step(16, 512, 1, int(cycle == 7))
        seen.append(valid)
    assert sum(seen[10:]) == 3
    assert len(edges) in (4, 5)


def test_div4_edges_at_n_times_the_reference():
    params = parameters(*sine_pull(0.05))
    plant = plant_at(params)
    for _ in range(3):
        _, _, edges = plant.step(16, 512, 0, 0)
    assert len(edges) == 4
    assert np.allclose(np.diff(edges), 4 * T16, rtol=1e-9)


def test_stopped_ring_and_stopped_reference():
    params = parameters(*sine_pull(0.05))
    plant = plant_at(params)
    assert plant.step(16, 512, 1, 0, ldo_en=False)[1:] == (0, [])
    _, valid, edges = plant.step(16, 512, 1, 0, reference=False)
    assert valid == 0 and not plant.pulsed and len(edges) == 4


# DAC LAG

def test_dac_lag_step_response():
    delay, tau = 0.5, 2.0
    lag = loop.DacLag(delay, tau, code=0)
    means = [lag.step(100) for _ in range(4)]

    def rise(t):
        return np.where(t > delay, 100 * (1 - np.exp(-(t - delay) / tau)), 0.0)

    for k, mean in enumerate(means):
        t = np.linspace(k, k + 1, 20001)
        assert mean == pytest.approx(np.trapezoid(rise(t), t), rel=1e-6)
    assert lag.output == pytest.approx(rise(np.array(4.0)), rel=1e-9)


def test_dac_lag_direct_share():
    lag = loop.DacLag(0.0, 2.0, code=0, direct=0.4)
    first = lag.step(100)
    assert first == pytest.approx(40 + 60 * (1 - 2.0 * (1 - np.exp(-0.5))), rel=1e-9)
    assert loop.DacLag(0.0, 2.0, code=0).step(100) < first


def test_dac_lag_time_constant_matters():
    slow, fast = loop.DacLag(0.0, 4.0, 0), loop.DacLag(0.0, 2.0, 0)
    assert slow.step(100) < 0.6 * fast.step(100)
    with pytest.raises(loop.ParameterError):
        loop.DacLag(0.0, 0.0)


# RING TABLE

def test_ring_table_interpolates_codes_and_bands():
    table = loop.RingTable({4: [(0, 500e6), (1023, 540e6)], 6: [(0, 550e6), (1023, 590e6)]})
    assert table.frequency(4, 511.5) == pytest.approx(520e6)
    assert table.frequency(5, 0) == pytest.approx(525e6)
    assert table.frequency(7, 1023) == pytest.approx(615e6)


def test_ring_table_measures_what_a_band_needs():
    asked = []

    def measure(band, code):
        asked.append((band, code))
        return 500e6 + band * 25e6 + code * 40e3

    table = loop.RingTable(measure=measure)
    table.require(4, 512)
    table.require(4, 300)
    table.require(4, 0)
    assert asked == [(4, 512), (4, 0), (4, 1023)]


# PARAMETER FILE

def test_parameters_round_trip(tmp_path):
    params = parameters(*sine_pull(0.05), offset=12 * PS, delay=0.2, tau=2.4, direct=0.3)
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(params.to_json("test")))
    again = loop.PlantParameters.load(path)
    assert again.dac_lag == {"delay_cycles": 0.2, "tau_cycles": 2.4, "direct_share": 0.3}
    assert again.curve.offset == pytest.approx(12 * PS)
    assert again.table.frequency(16, 512) == pytest.approx(params.table.frequency(16, 512))


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(loop.ParameterError, match="no such file"):
        loop.PlantParameters.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(loop.ParameterError, match="not JSON"):
        loop.PlantParameters.load(bad)
    good = parameters(*sine_pull(0.05)).to_json("test")
    for change in ({"format": "other"}, {"generated": ""}, {"kvreg_per_v": "0.07"},
                   {"dac_lag": {"delay_cycles": 0.1, "tau_cycles": 2.0}}, {"bands": {"x": [[0, 1e9]]}}):
        bad.write_text(json.dumps({**good, **change}))
        with pytest.raises(loop.ParameterError):
            loop.PlantParameters.load(bad)
    broken = json.loads(json.dumps(good))
    broken["pull"]["shift_s"][3] = float("nan")
    bad.write_text(json.dumps(broken))
    with pytest.raises(loop.ParameterError, match="shift_s"):
        loop.PlantParameters.load(bad)
    del broken["pull"]["lock_s"]
    bad.write_text(json.dumps(broken))
    with pytest.raises(loop.ParameterError):
        loop.PlantParameters.load(bad)


def test_plant_refuses_a_bad_n_and_a_code_out_of_range():
    params = parameters(*sine_pull(0.05))
    with pytest.raises(loop.ParameterError):
        loop.Plant(params, 17)
    with pytest.raises(loop.ParameterError):
        loop.Plant(params, N).step(16, 1024, 0, 0)


def test_impose_residual_sets_counts_of_frequency():
    params = parameters(*sine_pull(0.05))
    plant = loop.Plant(params, N)
    plant.impose_residual(-1, 16, 512)
    # one count of the 112-cycle count at N = 16 is 1 / 448 of the frequency
    assert plant.free_running(16, 512) == pytest.approx(N * loop.F_REF * (1 - 1 / 448))


# LOCK FIGURES

def test_track_bandwidth_known_answer():
    # 16 units (one eighth of an LSB) of 0.005 % at 20 ns is 0.125 ps a decision
    expected = 0.125e-12 * math.sqrt(2 / math.pi) / 4e-12 / 0.5 * 50e6 / (2 * math.pi)
    assert expected == pytest.approx(396.8e3, rel=1e-3)
    assert lock.track_bandwidth(0.005, 0.5, 16, 4e-12) == pytest.approx(expected)
    assert lock.track_bandwidth(0.005, 0.5, 8, 4e-12) == pytest.approx(expected / 2)
    assert lock.track_bandwidth(0.005, 0.5, 16, 8e-12) == pytest.approx(expected / 2)
    assert lock.track_bandwidth(0.005, 0.25, 16, 4e-12) == pytest.approx(2 * expected)
    for bad in ((0.005, -0.5, 16), (0.005, 0.5, 0), (0.0, 0.5, 16)):
        with pytest.raises(ValueError):
            lock.track_bandwidth(*bad)


def test_pull_in_limits_of_a_sine():
    amplitude = 0.02
    params = parameters(*sine_pull(amplitude))
    slow, fast = lock.pull_in_limits(params, N, resolution=2e-6)
    assert slow == pytest.approx(amplitude / N, rel=0.06)
    assert fast == pytest.approx(amplitude / N, rel=0.06)


def test_pull_in_limits_of_a_lopsided_pull_in_both_orders():
    phase, shift = sine_pull(0.02)
    fast_side = parameters(phase, np.where(shift > 0, shift, 0.5 * shift))
    slow, fast = lock.pull_in_limits(fast_side, N, resolution=2e-6)
    assert fast > 1.6 * slow
    slow_side = parameters(phase, np.where(shift < 0, shift, 0.5 * shift))
    slow, fast = lock.pull_in_limits(slow_side, N, resolution=2e-6)
    assert slow > 1.6 * fast


def test_settled_cycle_is_the_last_excursion():
    run = lock.Run(N, 0, 0.0, period=T16)
    run.phases = [np.nan] * 5 + [100 * PS, 30 * PS, 14 * PS, 9 * PS, -8 * PS] + [2 * PS] * 70
    run.times = list(np.arange(len(run.phases)) * loop.T_REF)
    run.flag_cycle = 8
    assert lock.settled_cycle(run) == 8
    run.flag_cycle = None
    assert lock.settled_cycle(run) is None
    assert run.lock_us == lock.NO_LOCK_US


def test_closed_loop_locks_from_both_residuals():
    params = parameters(*sine_pull(0.1), offset=5 * PS, delay=0.1, tau=2.0)
    constants = lock.Constants(acq=8)
    for residual in (-1, 1):
        result = lock.run(params, N, residual, 0.25, constants)
        assert result.flag_cycle is not None
        assert result.lock_us < result.lock_flag_us < 15
        # half a count of the 112-cycle count is about 22 codes here
        assert abs(result.codes[-1] - result.track_entry[1]) > 20
    assert (lock.run(params, N, 1, 0.25, constants).codes[-1]
            < lock.run(params, N, -1, 0.25, constants).codes[-1])


def test_closed_loop_without_pull_in_gives_no_flag():
    params = parameters(*sine_pull(0.002), delay=0.1, tau=2.0)
    result = lock.run(params, N, 1, 0.0, lock.Constants(acq=8), limit=1200)
    assert result.flag_cycle is None
    assert result.lock_flag_us == lock.NO_LOCK_US


# EXPORT

def test_export_writes_the_corner_file_with_its_note(tmp_path):
    from model import export

    run = tmp_path / "run"
    run.mkdir()
    (run / "plant.json").write_text(json.dumps(parameters(*sine_pull(0.05)).to_json("model bench")))
    path = export.export(run, tmp_path)
    assert path.name == "plant_tt.json"
    data = json.loads(path.read_text())
    assert "make plant-json" in data["generated"]
    assert loop.PlantParameters.load(path).corner == "tt"
    with pytest.raises(loop.ParameterError):
        export.export(tmp_path / "none", tmp_path)
    assert export.main([str(tmp_path / "none")]) == 1


def test_milestones_follow_the_sequence():
    params = parameters(*sine_pull(0.1), offset=5 * PS, delay=0.1, tau=2.0)
    result = lock.run(params, N, 1, 0.25, lock.Constants(acq=8))
    steps = lock.milestones(result)
    order = [steps[name] for name in ("band", "fine", "track", "final_gear", "flag")]
    assert all(a < b for a, b in zip(order, order[1:]))
    # reset, its synchroniser and the 50-cycle regulator wait come first
    assert 50 < steps["band"] < 60
