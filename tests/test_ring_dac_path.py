import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from deck import BenchError  # noqa: E402
from measure import step  # noqa: E402

F0 = 800e6
T_REF = ring.T_REF
T_STEP = 100e-9


def rises_of(frequency, stop, dt=2e-12):
    """Rising crossings of a ring whose frequency follows frequency(t)."""
    t = np.arange(0, stop, dt)
    cycles = np.cumsum(frequency(t)) * dt
    return np.interp(np.arange(1, int(cycles[-1])), cycles, t)


def stepped(change, delay, tau, direct, stop=T_STEP + 8 * T_REF):
    rises = rises_of(lambda t: step.lagged_step(t, F0, change, T_STEP, delay, tau, direct), stop)
    return step.instantaneous_frequency(rises)


# START-UP
def test_cycle_frequency_of_a_steady_ring():
    rises = np.arange(400) / F0
    assert ring.cycle_frequency(rises, 1e-9, 10) == pytest.approx(np.full(10, F0), rel=1e-9)


def test_cycle_frequency_beyond_the_run_fails():
    with pytest.raises(BenchError):
        ring.cycle_frequency(np.arange(100) / F0, 1e-9, 10)


def test_startup_end_of_a_decaying_drift():
    # the drift from one cycle to the next is 0.01 (1 - exp(-T/tau)) exp(-t/tau)
    tau = 30e-9
    rises = rises_of(lambda t: F0 * (1 + 0.01 * np.exp(-t / tau)), 600e-9)
    end = ring.startup_end(rises)
    start = rises[0]
    k = np.arange(1, 40)
    drift = 0.01 * (1 - np.exp(-T_REF / tau)) * np.exp(-(start + k * T_REF) / tau)
    first = k[np.argmax(drift < ring.DRIFT_BOUND)]
    expected = start + (first + ring.DRIFT_CYCLES) * T_REF
    assert end == pytest.approx(expected, abs=1.01 * T_REF)
    # a slower drift ends later
    slower = ring.startup_end(rises_of(lambda t: F0 * (1 + 0.01 * np.exp(-t / (2 * tau))), 600e-9))
    assert slower > end + 3 * T_REF


def test_startup_end_none_while_the_ring_drifts():
    rises = rises_of(lambda t: F0 * (1 + 0.002 * t / 100e-9), 300e-9)
    assert ring.startup_end(rises) is None


# CODE STEP
# Past the glitch a delay D and a first share a only show together, as (1 - a) exp(D / tau)
def lagging(first, delay, tau):
    return (1 - first) * np.exp(delay / tau)


def test_fit_path_right_way():
    t, f = stepped(2.5e6, 2e-9, 50e-9, 0.1)
    level, change, delay, tau, first, _ = ring.fit_path(t, f, T_STEP)
    assert level == pytest.approx(F0, rel=1e-6)
    assert change == pytest.approx(2.5e6, rel=0.02)
    assert tau == pytest.approx(50e-9, rel=0.05)
    assert lagging(first, delay, tau) == pytest.approx(lagging(0.1, 2e-9, 50e-9), abs=0.03)


@pytest.mark.parametrize("change", [2.5e6, -2.5e6])
def test_fit_path_wrong_way_first_share(change):
    t, f = stepped(change, 0.0, 40e-9, -0.3)
    _, fitted, delay, tau, first, _ = ring.fit_path(t, f, T_STEP)
    assert fitted == pytest.approx(change, rel=0.02)
    assert first == pytest.approx(-0.3, abs=0.03)
    assert delay == pytest.approx(0.0, abs=0.5e-9)
    assert tau == pytest.approx(40e-9, rel=0.05)


def test_fit_path_delay_alone():
    t, f = stepped(2.5e6, 12e-9, 30e-9, 0.0)
    _, _, delay, tau, first, _ = ring.fit_path(t, f, T_STEP)
    assert delay == pytest.approx(12e-9, abs=1e-9)
    assert first == pytest.approx(0.0, abs=0.03)


def test_fit_path_time_constant_not_halved():
    t, f = stepped(2.5e6, 0.0, 60e-9, 0.0)
    assert ring.fit_path(t, f, T_STEP)[3] == pytest.approx(60e-9, rel=0.05)


def test_fit_path_step_within_noise_fails():
    t, f = stepped(0.2e6, 0.0, 40e-9, 0.0)
    noisy = f + np.random.default_rng(3).normal(0, 1e5, len(f))
    with pytest.raises(ValueError):
        ring.fit_path(t, noisy, T_STEP)


def test_fit_path_garbled_input_fails():
    t, f = stepped(2.5e6, 0.0, 40e-9, 0.0)
    with pytest.raises(ValueError):
        ring.fit_path(t[:-1], f, T_STEP)
    with pytest.raises(ValueError):
        ring.fit_path(t[t > T_STEP], f[t > T_STEP], T_STEP)


def test_wrong_way_share_matches_the_binned_response():
    change, tau, direct = 2.5e6, 40e-9, -0.3
    t, f = stepped(change, 0.0, tau, direct)
    share = ring.wrong_way_share(t, f, T_STEP, F0, change)
    start = T_STEP + ring.PATH_GLITCH
    x = np.linspace(start, start + T_REF / 4, 2001) - T_STEP
    expected = np.mean(direct + (1 - direct) * (1 - np.exp(-x / tau)))
    assert share == pytest.approx(expected, abs=0.02)
    assert share < -0.1


def test_wrong_way_share_zero_for_a_right_way_step():
    t, f = stepped(-2.5e6, 0.0, 40e-9, 0.2)
    assert ring.wrong_way_share(t, f, T_STEP, F0, -2.5e6) == 0.0


# BAND STEP
def band_wave(shape, stop=T_STEP + 8 * T_REF, ripple=5e-3):
    t = np.arange(0, stop, 5e-12)
    rises = np.arange(1, int(stop * F0)) / F0
    vbp = 0.5 + shape(t - T_STEP) + ripple * np.sin(2 * np.pi * F0 * t)
    return t, vbp, rises


def test_band_settling_of_one_pole():
    tau = 10e-9
    t, vbp, rises = band_wave(lambda x: np.where(x > 0, -0.04 * (1 - np.exp(-np.maximum(x, 0) / tau)), 0.0))
    cycles, overshoot, moved, settled = ring.band_settling(t, vbp, rises, T_STEP, t[-1])
    assert cycles == pytest.approx(tau * np.log(100) / T_REF, abs=0.1)
    assert overshoot == pytest.approx(0.0, abs=0.5)
    assert moved == pytest.approx(-0.04, rel=0.01)
    assert settled


def test_band_settling_overshoot():
    # 20 % beyond the final value for 10 ns
    t, vbp, rises = band_wave(lambda x: np.where(x > 0, 0.04, 0.0) + np.where((x > 0) & (x < 10e-9), 0.008, 0.0))
    cycles, overshoot, moved, settled = ring.band_settling(t, vbp, rises, T_STEP, t[-1])
    assert overshoot == pytest.approx(20.0, abs=0.5)
    assert cycles == pytest.approx(0.5, abs=0.1)
    assert moved == pytest.approx(0.04, rel=0.01)


def test_band_settling_not_settled_at_the_end():
    t, vbp, rises = band_wave(lambda x: np.where(x > 0, 0.04 * (1 - np.exp(-np.maximum(x, 0) / 100e-9)), 0.0))
    assert not ring.band_settling(t, vbp, rises, T_STEP, t[-1])[3]


def test_band_settling_needs_a_step():
    t, vbp, rises = band_wave(lambda x: 0 * x)
    with pytest.raises(BenchError):
        ring.band_settling(t, vbp, rises, T_STEP, t[-1])
    with pytest.raises(BenchError):
        ring.band_settling(t, vbp, rises[:5], T_STEP, t[-1])


# DECKS AND FIGURES
def test_code_sources_hold_the_inverse_level():
    lines = ring.code_sources("d", 2, [(0, 0b01), (20e-9, 0b10)], 1.8)
    assert lines[0] == "vd0_a d0_a 0 pwl(0 0 2.0000e-08 0 2.0030e-08 1.8)"
    assert lines[2] == "vd1_a d1_a 0 pwl(0 1.8 2.0000e-08 1.8 2.0030e-08 0)"
    assert lines[1].startswith("xid0 d0_a 0 0 vreg vreg d0 ")


def test_hold_vbp_parts_the_replica_from_the_ring():
    cfg = {"header": "h", "netlist": "n", "dir": Path("/nonexistent"), "vdd": 1.8}
    ring.deck.kit_inverter = lambda cfg: "kit_inv.spice"
    held = ring.netlist(cfg, False, hold_vbp=True)
    assert any(" vbn vbp_bias ring_bias" in line for line in held)
    assert "vhold vbp 0 0.5" in held
    assert not any(line.startswith("vhold") for line in ring.netlist(cfg, False))


def test_signed_share_keeps_the_sign():
    assert ring.signed_share(800e6, 799.2e6, 16) == pytest.approx(-0.1 / 16 * 800 / 799.6, rel=1e-9)
    assert ring.signed_share(799.2e6, 800e6, 16) == pytest.approx(0.1 / 16 * 800 / 799.6, rel=1e-9)
    with pytest.raises(BenchError):
        ring.signed_share(800e6, 801e6, 0)
    with pytest.raises(BenchError):
        ring.lsb_share(800e6, 799e6, 16)


def test_dac_path_figures_keep_both_signs():
    path = {"step_pct_per_code": 0.0049, "delay_cycles": 0.3, "tau_cycles": 2.7, "direct_share": -0.1,
            "wrong_way_share": -0.05, "step_at_ns": 120.0, "codes": (448, 511), "band_settle_cycles": 1.5,
            "band_overshoot_pct": 3.0, "band_step_mv": -38.0, "band_settled": 1}
    figures = ring.dac_path_figures(path, -0.0023, 0.0050, 16, 458, 0.52)
    assert figures["dac_fixed_vbp_pct"] == -0.0023
    assert figures["dac_through_vbp_pct"] == 0.0050
    assert figures["dac_first_share"] == -0.1
    assert figures["vbp_band_step_mv"] == -38.0
    swapped = ring.dac_path_figures(path, 0.0050, -0.0023, 16, 458, 0.52)
    assert (swapped["dac_fixed_vbp_pct"], swapped["dac_through_vbp_pct"]) == (0.0050, -0.0023)


# THE WHOLE PATH ON A SYNTHETIC RING
def fake_runs(monkeypatch, drift_tau):
    calls = []

    def fake(cfg, name, bands, codes, stop):
        calls.append((name, bands, codes, stop))
        code_at = codes[1][0] if len(codes) > 1 else np.inf
        band_at = bands[1][0] if len(bands) > 1 else np.inf

        def frequency(t):
            drift = F0 * (1 + 0.01 * np.exp(-t / drift_tau))
            code = step.lagged_step(t, 0.0, 2.4e6, code_at, 0.0, 50e-9, -0.3) if np.isfinite(code_at) else 0.0
            glitch = np.where((t > band_at) & (t < band_at + 1e-9), 0.1 * F0, 0.0)
            return drift + code + np.where(t > band_at, 0.03 * F0, 0.0) + glitch

        t = np.arange(0, stop, 5e-12)
        vbp = 0.5 - np.where(t > band_at, 0.04 * (1 - np.exp(-np.maximum(t - band_at, 0) / 10e-9)), 0.0)
        return {"time": t, "v(vbp)": vbp}, rises_of(frequency, stop)

    monkeypatch.setattr(ring, "path_run", fake)
    return calls


@pytest.mark.parametrize("guess", [200e-9, 200.3e-9, 200.6e-9, 200.9e-9])
def test_dac_path_steps_at_the_guess_once_the_drift_has_ended(monkeypatch, guess):
    monkeypatch.setattr(ring, "STEP_GUESS", guess)
    calls = fake_runs(monkeypatch, 20e-9)
    path = ring.dac_path({}, 16, 458, band_step=True)
    assert [name for name, *_ in calls] == ["path_step"]
    assert calls[0][2] == [(0, 448), (ring.STEP_GUESS, 511)]
    assert path["step_at_ns"] == pytest.approx(ring.STEP_GUESS * 1e9)
    # the band step 8 cycles later must not reach the fit
    assert path["tau_cycles"] == pytest.approx(50e-9 / T_REF, rel=0.01)
    assert path["direct_share"] == pytest.approx(-0.3, abs=0.05)
    assert -0.3 < path["wrong_way_share"] < -0.1
    assert path["step_pct_per_code"] == pytest.approx(2.4e6 / F0 / 63 * 100, rel=0.05)
    assert path["band_settle_cycles"] == pytest.approx(10e-9 * np.log(100) / T_REF, abs=0.1)
    assert path["band_settled"] == 1


def test_dac_path_waits_for_a_slow_drift(monkeypatch):
    calls = fake_runs(monkeypatch, 80e-9)
    path = ring.dac_path({}, 16, 458)
    assert [name for name, *_ in calls] == ["path_step", "path_plain", "path_step"]
    assert path["step_at_ns"] > ring.STEP_GUESS * 1e9 + 20
    assert calls[-1][2][1][0] * 1e9 == pytest.approx(path["step_at_ns"])
    assert path["tau_cycles"] == pytest.approx(50e-9 / T_REF, rel=0.1)
    assert "band_settle_cycles" not in path


def test_dac_path_fails_when_the_drift_never_ends(monkeypatch):
    fake_runs(monkeypatch, 2e-6)
    with pytest.raises(BenchError, match="did not end"):
        ring.dac_path({}, 16, 458)
