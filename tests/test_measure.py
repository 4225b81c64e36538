import sys
from pathlib import Path

import numpy as np
import pytest

# Put the project root on the path so that a bare `pytest` run finds the
# package as well as `python3 -m pytest`.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import (counts_per_reference, crossings, decisions, drift, frequency,  # noqa: E402
                     jitter_pp, lock_verdict, phase_errors, power_mw, read_wrdata,
                     spur_dbc)

CASES = ROOT / "tests" / "cases" / "measure"
RC_FILE = CASES / "rc_wrdata.txt"

F_REF = 50e6
T_REF = 1 / F_REF
N = 16
T0 = T_REF / N


def uneven_time(stop, mean_step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * mean_step, 1.5 * mean_step, int(1.2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop + mean_step * 2]


# NGSPICE FILES

def test_read_wrdata_columns():
    data = read_wrdata(RC_FILE)
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(data["time"]) == 94
    assert np.all(np.diff(data["time"]) > 0)
    assert data["time"][-1] == pytest.approx(4e-9)
    assert data["v(in)"][-1] == pytest.approx(1.0)


def rc_response(t):
    # 1 V step with a 100 ps ramp at 1 ns into 1 kOhm and 1 pF
    tau, start, ramp = 1e-9, 1e-9, 100e-12
    local = np.clip(t - start, 0, None)
    v_in = np.clip(local / ramp, 0, 1)
    during = (local - tau * (1 - np.exp(-local / tau))) / ramp
    after = 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-local / tau)
    return v_in, np.where(local < ramp, during, after)


def test_read_wrdata_values_match_rc_answer():
    data = read_wrdata(RC_FILE)
    t = data["time"]

    # ngspice puts the source current into its + node, so it reads negative
    assert np.allclose(data["i(v1)"], -(data["v(in)"] - data["v(out)"]) / 1e3,
                       rtol=0, atol=1e-9)

    half = crossings(t, data["v(out)"], 0.5, "rise")
    assert len(half) == 1
    assert half[0] == pytest.approx(1.74356e-9, abs=3e-12)


def test_power_of_ngspice_source_is_positive():
    data = read_wrdata(RC_FILE)
    measured = power_mw(data["time"], data["v(in)"], data["i(v1)"], 0, 4e-9)

    fine = np.linspace(0, 4e-9, 400001)
    v_in, v_out = rc_response(fine)
    watts = v_in * (v_in - v_out) / 1e3
    expected = 1e3 * np.sum(np.diff(fine) * (watts[1:] + watts[:-1]) / 2) / 4e-9
    assert expected > 0.1
    assert measured == pytest.approx(expected, rel=0.01)


def rc_lines():
    return RC_FILE.read_text().splitlines()


def write_lines(folder, lines):
    path = folder / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


BAD_FILES = {
    "empty": lambda lines: [],
    "blank lines only": lambda lines: ["", "   "],
    "header only": lambda lines: lines[:1],
    "one row": lambda lines: lines[:2],
    "garbled row": lambda lines: lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:],
    "short row": lambda lines: lines[:10] + [" ".join(lines[10].split()[:-1])] + lines[11:],
    "long row": lambda lines: lines[:10] + [lines[10] + " 1.0"] + lines[11:],
    "truncated last row": lambda lines: lines[:-1] + [lines[-1][:30]],
    "time going back": lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:],
    "no header": lambda lines: lines[1:],
    "extra column name": lambda lines: [lines[0] + " v(x)"] + lines[1:],
    "missing column name": lambda lines: [" ".join(lines[0].split()[:-1])] + lines[1:],
    "no single scale": lambda lines: ["time v(in) time v(out)"]
                                     + [" ".join(line.split()[:2] * 2) for line in lines[1:]],
    "nan value": lambda lines: lines[:10] + [lines[10].replace(lines[10].split()[2], "nan")]
                               + lines[11:],
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_wrdata_rejects_bad_file(tmp_path, case):
    path = write_lines(tmp_path, BAD_FILES[case](rc_lines()))
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_read_wrdata_keeps_later_row_of_equal_time(tmp_path):
    lines = rc_lines()
    fields = lines[10].split()
    repeated = " ".join([fields[0]] + ["7.5"] * (len(fields) - 1))
    data = read_wrdata(write_lines(tmp_path, lines[:11] + [repeated] + lines[11:]))
    reference = read_wrdata(RC_FILE)
    assert len(data["time"]) == len(reference["time"])
    assert data["v(out)"][9] == 7.5
    assert np.all(np.diff(data["time"]) > 0)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path)


# CROSSINGS AND FREQUENCY

def square_wave(period, duty, edge, cycles, high=1.8, step=1e-12):
    corners_t, corners_v = [], []
    for k in range(cycles):
        start = k * period
        corners_t += [start - edge / 2, start + edge / 2,
                      start + duty * period - edge / 2, start + duty * period + edge / 2]
        corners_v += [0, high, high, 0]
    t = np.arange(-period / 2, cycles * period, step)
    return t, np.interp(t, corners_t, corners_v)


def test_crossings_rise_and_fall_of_square():
    period = 1 / 800e6
    t, v = square_wave(period, 0.3, 20e-12, 10)
    rises = crossings(t, v, 0.9, "rise")
    falls = crossings(t, v, 0.9, edge="fall")

    assert len(rises) == 10 and len(falls) == 10
    assert np.allclose(rises, period * np.arange(10), rtol=0, atol=1e-15)
    assert np.allclose(falls - rises, 0.3 * period, rtol=0, atol=1e-15)
    assert np.allclose(crossings(t, v, 0.9), rises, rtol=0, atol=0)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 1.0, -1.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25e-9], rtol=1e-12)
    assert np.allclose(crossings(t, v, 0.25, "fall"), [2.375e-9], rtol=1e-12)


@pytest.mark.parametrize("edge", ["rising", "Rise", "both", "", None])
def test_crossings_rejects_edge_name(edge):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        crossings(t, np.sin(2e10 * t), 0.0, edge)


def test_frequency_of_sine():
    t = uneven_time(200e-9, 3e-12, seed=1)
    v = np.sin(2 * np.pi * 750e6 * t + 0.4)
    measured = frequency(t, v, 0.0, 10e-9, 190e-9)
    assert measured == pytest.approx(750e6, rel=1e-6)


def test_frequency_uses_only_the_window():
    t = uneven_time(200e-9, 3e-12, seed=2)
    phase = np.where(t < 100e-9, 750e6 * t, 750e6 * 100e-9 + 600e6 * (t - 100e-9))
    v = np.sin(2 * np.pi * phase)
    assert frequency(t, v, 0.0, 5e-9, 95e-9) == pytest.approx(750e6, rel=1e-6)
    assert frequency(t, v, 0.0, 105e-9, 195e-9) == pytest.approx(600e6, rel=1e-6)


def test_frequency_rejects_short_window_and_uncovered_window():
    t = uneven_time(20e-9, 3e-12, seed=3)
    v = np.sin(2 * np.pi * 750e6 * t)
    with pytest.raises(ValueError):
        frequency(t, v, 0.0, 1.0e-9, 2.0e-9)
    with pytest.raises(ValueError):
        frequency(t, v, 0.0, 1e-9, 30e-9)
    with pytest.raises(ValueError):
        frequency(t, v, 5.0, 1e-9, 19e-9)


def test_waveform_inputs_rejected():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        crossings(t[:1], t[:1], 0.5)
    with pytest.raises(ValueError):
        crossings(t, t[:-1], 0.5)
    with pytest.raises(ValueError):
        crossings(t[::-1], t, 0.5)
    with pytest.raises(ValueError):
        crossings(t, np.full(11, np.nan), 0.5)


# COUNTS, PHASE AND DRIFT

def edge_train(cycles, offset=0.3 * T0, phase=None, before=2, after=2):
    """Output edges for reference edges at k * T_REF, with phase(j / N) added."""
    index = np.arange(-before * N, (cycles + after) * N)
    edges = offset + index * T0
    if phase is not None:
        edges = edges + phase(index / N)
    return edges


def reference_edges(cycles):
    return T_REF * np.arange(cycles + 1)


def test_counts_exactly_n():
    counts = counts_per_reference(reference_edges(20), edge_train(20))
    assert counts.tolist() == [16] * 20


def test_counts_extra_edge():
    out = np.sort(np.append(edge_train(20), 7 * T_REF + 5.8 * T0))
    counts = counts_per_reference(reference_edges(20), out)
    assert counts.tolist() == [16] * 7 + [17] + [16] * 12


def test_counts_edge_on_reference_edge_goes_to_later_cycle():
    ref = np.array([0.0, 1e-9, 2e-9])
    out = np.array([0.5e-9, 1e-9, 1.5e-9])
    assert counts_per_reference(ref, out).tolist() == [1, 2]


@pytest.mark.parametrize("slope", [0.03 * T0, -0.03 * T0])
def test_phase_errors_ramp_across_period_boundary(slope):
    start = 0.4 * T0 if slope > 0 else -0.4 * T0
    cycles = 30
    out = edge_train(cycles, offset=start, phase=lambda k: slope * k)
    errors = phase_errors(reference_edges(cycles), out, T0)

    assert np.allclose(errors, start + slope * np.arange(cycles + 1), rtol=0, atol=1e-16)
    assert abs(errors[-1]) > T0 / 2
    assert drift(errors) == pytest.approx(slope * cycles, rel=1e-9)


@pytest.mark.parametrize("extra", [1, -1])
def test_phase_errors_slip_is_one_period(extra):
    train = edge_train(20)
    if extra > 0:
        out = np.sort(np.append(train, 9 * T_REF + 6.8 * T0))
    else:
        out = np.delete(train, np.argmin(np.abs(train - (9 * T_REF + 6.3 * T0))))
    errors = phase_errors(reference_edges(20), out, T0)

    assert np.allclose(errors[:10], 0.3 * T0, rtol=0, atol=1e-16)
    assert np.allclose(errors[10:], 0.3 * T0 - extra * T0, rtol=0, atol=1e-16)


def test_phase_error_of_single_reference_edge():
    out = edge_train(4, offset=-0.2 * T0)
    assert phase_errors([2 * T_REF + 0.1 * T0], out, T0) == pytest.approx([-0.3 * T0],
                                                                          rel=1e-9)


def test_phase_errors_reject_bad_inputs():
    with pytest.raises(ValueError):
        phase_errors(reference_edges(4), edge_train(4), T0 * 16 / 15.5)
    with pytest.raises(ValueError):
        phase_errors(reference_edges(4), edge_train(2, after=0), T0)
    with pytest.raises(ValueError):
        phase_errors(reference_edges(4), [], T0)
    with pytest.raises(ValueError):
        phase_errors(reference_edges(4)[::-1], edge_train(4), T0)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_is_fitted_change_with_sign(sign):
    errors = sign * 2e-12 * np.arange(9) + np.tile([1e-12, -1e-12, 0.0], 3)
    assert drift(errors) == pytest.approx(sign * 16e-12, abs=0.5e-12)
    assert drift(sign * np.array([0.0, 3e-12])) == pytest.approx(sign * 3e-12, rel=1e-12)


def test_drift_rejects_short_sequence():
    with pytest.raises(ValueError):
        drift([1e-12])
    with pytest.raises(ValueError):
        drift([1e-12, np.nan])


# SPUR

def pm_clock(t, f0, m, am=0.0, shape=None):
    phase = 2 * np.pi * f0 * t + m * np.sin(2 * np.pi * F_REF * t)
    carrier = np.cos(phase) if shape is None else shape(np.cos(phase))
    return (1 + am * np.cos(2 * np.pi * F_REF * t)) * carrier


def test_spur_of_phase_modulated_sine():
    t = uneven_time(400e-9, 4e-12, seed=4)
    v = pm_clock(t, N * F_REF, 0.02)
    assert spur_dbc(t, v, F_REF, N, 30e-9) == pytest.approx(-40.0, abs=0.2)


def test_spur_of_phase_modulated_square_at_n12():
    t = uneven_time(400e-9, 3e-12, seed=5)
    v = 0.9 + 0.9 * pm_clock(t, 12 * F_REF, 0.02, shape=lambda x: np.tanh(8 * x))
    assert spur_dbc(t, v, F_REF, 12, 41.3e-9) == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("am", [0.01, -0.01])
def test_spur_picks_larger_sideband(am):
    # PM sidebands are -m/2 below and +m/2 above, AM adds am/2 to both. With
    # m = 0.02 and am = +/-0.01 one side is 0.015 (-36.48 dBc) and the
    # other 0.005 (-46.02 dBc).
    t = uneven_time(400e-9, 4e-12, seed=6)
    v = pm_clock(t, N * F_REF, 0.02, am=am)
    assert spur_dbc(t, v, F_REF, N, 30e-9) == pytest.approx(20 * np.log10(0.015), abs=0.2)


def test_spur_over_ten_periods():
    t = uneven_time(400e-9, 4e-12, seed=9)
    v = pm_clock(t, N * F_REF, 0.02)
    assert spur_dbc(t, v, F_REF, N, 30e-9, 10) == pytest.approx(-40.0, abs=0.2)
    # ten periods fit where sixteen do not
    late = t[-1] - 12 * T_REF
    assert spur_dbc(t, v, F_REF, N, late, 10) == pytest.approx(-40.0, abs=0.2)
    with pytest.raises(ValueError):
        spur_dbc(t, v, F_REF, N, late)
    for periods in (1, 10.5):
        with pytest.raises(ValueError):
            spur_dbc(t, v, F_REF, N, 30e-9, periods)


def test_spur_rejects_uncovered_window():
    t = uneven_time(400e-9, 4e-12, seed=7)
    v = pm_clock(t, N * F_REF, 0.02)
    with pytest.raises(ValueError):
        spur_dbc(t, v, F_REF, N, t[-1] - 16 * T_REF + 1e-12)
    with pytest.raises(ValueError):
        spur_dbc(t, v, F_REF, N, -1e-12)
    with pytest.raises(ValueError):
        spur_dbc(t, np.zeros_like(t), F_REF, N, 30e-9)


# POWER

@pytest.mark.parametrize("sign", [1, -1])
def test_power_constant(sign):
    t = uneven_time(100e-9, 50e-12, seed=8)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, -sign * 2e-3)
    assert power_mw(t, v, i, 10e-9, 90e-9) == pytest.approx(sign * 3.6, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_power_sine_current(sign):
    # mean of (1.8 + 0.1 sin) (2 mA + 1 mA sin) over whole periods
    t = uneven_time(120e-9, 5e-12, seed=9)
    wave = np.sin(2 * np.pi * 100e6 * t)
    v = 1.8 + 0.1 * wave
    i = -sign * (2e-3 + 1e-3 * wave)
    assert power_mw(t, v, i, 10e-9, 110e-9) == pytest.approx(sign * 3.65, rel=1e-5)


def test_power_of_ramps_within_one_step():
    # v and i both ramp from zero across a single step: the mean of the
    # product is 1.8 V * 2 mA / 3, where a trapezoid would read half of it.
    t = np.array([0.0, 1e-9])
    assert power_mw(t, [0.0, 1.8], [0.0, -2e-3], 0, 1e-9) == pytest.approx(1.2, rel=1e-12)
    assert power_mw(t, [0.0, 1.8], [0.0, -2e-3], 0.5e-9, 1e-9) == pytest.approx(
        1.8 * 2 * (1 - 0.125) / (3 * 0.5), rel=1e-12)


def test_power_weighs_by_time():
    # Dense samples at 1 mA and sparse ones at 3 mA: a plain sample mean
    # would read about 1.2 mA instead of 2 mA.
    t = np.concatenate((np.linspace(0, 5e-9, 901), 5e-9 + np.linspace(1e-15, 5e-9, 100)))
    i = np.where(t <= 5e-9, -1e-3, -3e-3)
    v = np.full_like(t, 1.8)
    assert power_mw(t, v, i, 0, 10e-9) == pytest.approx(3.6, rel=1e-6)
    assert power_mw(t, v, i, 2.5e-9, 7.5e-9) == pytest.approx(3.6, rel=1e-6)


def test_power_rejects_bad_window():
    t = np.linspace(0, 10e-9, 101)
    v, i = np.full_like(t, 1.8), np.full_like(t, -1e-3)
    with pytest.raises(ValueError):
        power_mw(t, v, i, 0, 11e-9)
    with pytest.raises(ValueError):
        power_mw(t, v, i, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        power_mw(t, v, i[:-1], 0, 5e-9)


# LOCK VERDICT

WINDOW = 24
NULL = 512


def both_signs(count=30):
    return np.where(np.arange(count) % 2 == 0, 1, -1)


def verdict(out, cycles=40, dac_end=NULL + 1, detector=None):
    detector = both_signs() if detector is None else detector
    return lock_verdict(reference_edges(cycles), out, N, T0, dac_end, NULL, detector, WINDOW)


def jitter(k):
    # +/-4 ps alternating on every output edge
    return 4e-12 * np.where(np.round(k * N) % 2 == 0, 1.0, -1.0)


def test_lock_clean():
    result = verdict(edge_train(40, phase=jitter))
    assert result["locked"]
    assert all(result[key] for key in ("counts_ok", "phase_ok", "drift_ok", "dac_ok", "signs_ok",
                                       "decided_ok"))
    assert result["worst_count_error"] == 0
    assert result["max_phase_dev_s"] < 1e-15
    assert abs(result["drift_s"]) < 1e-15


def test_lock_edges_on_reference_edges():
    # Output edges 2 ps either side of the reference edges flip the plain
    # counts between 15 and 17, but the moved counting intervals do not.
    out = edge_train(40, offset=0.0, phase=lambda k: 2e-12 * np.where(
        np.round(k) % 2 == 0, 1.0, -1.0))
    assert set(counts_per_reference(reference_edges(40), out)[-WINDOW:]) == {15, 17}
    result = verdict(out)
    assert result["locked"]
    assert result["max_phase_dev_s"] == pytest.approx(4e-12, rel=1e-6)


def test_lock_ignores_cycles_before_window():
    def settling(k):
        return np.where(k < 40 - WINDOW, 0.3 * T0 * (1 - k / (40 - WINDOW)), 0.0)
    assert verdict(edge_train(40, phase=settling))["locked"]


def test_lock_fails_on_runt_edge():
    # A runt edge in the window's first cycle, ahead of the output edge that
    # the phase follows, upsets the count and nothing else.
    start = 40 - WINDOW
    out = edge_train(40, offset=-0.3 * T0)
    out = np.sort(np.append(out, start * T_REF - 0.6 * T0))
    result = verdict(out)
    assert not result["counts_ok"]
    assert result["worst_count_error"] == 1
    assert result["phase_ok"] and result["drift_ok"] and result["dac_ok"]
    assert not result["locked"]


def test_lock_fails_on_slip():
    out = np.sort(np.append(edge_train(40), 30 * T_REF + 5.8 * T0))
    result = verdict(out)
    assert not result["counts_ok"]
    assert result["worst_count_error"] == 1
    assert not result["phase_ok"]
    assert result["max_phase_dev_s"] == pytest.approx(T0, rel=1e-9)
    assert not result["locked"]


def test_lock_fails_on_phase_excursion():
    # The excursion sits on the window's middle reference edge, where it
    # has no leverage on the fitted drift.
    middle = 40 - WINDOW // 2
    out = edge_train(40)
    out[np.argmin(np.abs(out - middle * T_REF))] += T0 / 4
    result = verdict(out)
    assert not result["phase_ok"]
    assert result["max_phase_dev_s"] == pytest.approx(T0 / 4, rel=1e-9)
    assert result["counts_ok"] and result["drift_ok"] and result["dac_ok"]
    assert not result["locked"]


@pytest.mark.parametrize("total", [8e-12, -8e-12])
def test_lock_fails_on_drift(total):
    start = 40 - WINDOW
    out = edge_train(40, phase=lambda k: total * np.clip(k - start, 0, None) / WINDOW)
    result = verdict(out)
    assert not result["drift_ok"]
    assert result["drift_s"] == pytest.approx(total, rel=1e-6)
    assert result["counts_ok"] and result["phase_ok"] and result["dac_ok"]
    assert not result["locked"]


def test_lock_passes_small_drift():
    start = 40 - WINDOW
    result = verdict(edge_train(40, phase=lambda k: -3e-12 * np.clip(k - start, 0, None)
                                / WINDOW))
    assert result["drift_s"] == pytest.approx(-3e-12, rel=1e-6)
    assert result["locked"]


@pytest.mark.parametrize("end", [NULL + 5, NULL - 5, NULL + 40])
def test_lock_fails_when_dac_ends_off_the_null(end):
    result = verdict(edge_train(40), dac_end=end)
    assert not result["dac_ok"]
    assert result["counts_ok"] and result["phase_ok"] and result["drift_ok"]
    assert not result["locked"]


@pytest.mark.parametrize("end", [NULL + 4, NULL - 4, NULL])
def test_lock_dac_within_four_codes_either_side(end):
    assert verdict(edge_train(40), dac_end=end)["dac_ok"]


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_fails_on_decisions_of_one_sign(sign):
    result = verdict(edge_train(40), detector=np.full(30, sign))
    assert not result["signs_ok"]
    assert result["decided_ok"] and result["dac_ok"]
    assert not result["locked"]


def test_lock_fails_on_one_sign_in_window_after_both_before():
    # acquisition reversed once, then the final gear kept stepping one way to the end
    detector = np.concatenate((np.full(5, 1), np.full(25, -1)))
    result = verdict(edge_train(40), detector=detector)
    assert not result["signs_ok"]
    assert not result["locked"]


def test_lock_fails_on_cycle_without_decision_in_window():
    detector = both_signs()
    detector[-3] = 0
    result = verdict(edge_train(40), detector=detector)
    assert not result["decided_ok"]
    assert result["signs_ok"]
    assert not result["locked"]


def test_lock_ignores_missing_decision_before_window():
    detector = both_signs()
    detector[30 - WINDOW - 1] = 0
    assert verdict(edge_train(40), detector=detector)["locked"]


def test_lock_rejects_bad_inputs():
    out = edge_train(40)
    with pytest.raises(ValueError):
        lock_verdict(reference_edges(10), out, N, T0, 513, NULL, both_signs(), WINDOW)
    with pytest.raises(ValueError):
        lock_verdict(reference_edges(40), out, 15, T0, 513, NULL, both_signs(), WINDOW)
    with pytest.raises(ValueError):
        lock_verdict(reference_edges(40), edge_train(38, after=0), N, T0, 513, NULL,
                     both_signs(), WINDOW)
    with pytest.raises(ValueError):
        lock_verdict(reference_edges(40), out, N, T0, np.nan, NULL, both_signs(), WINDOW)
    with pytest.raises(ValueError):
        lock_verdict(reference_edges(40), out, N, T0, 513, NULL, both_signs(WINDOW - 1), WINDOW)
    with pytest.raises(ValueError):
        lock_verdict(reference_edges(40), out, N, T0, 513, NULL, np.full(30, 2), WINDOW)


# DETECTOR RESULTS

def held(levels, spacing=20e-9, high=1.5):
    """Piecewise-constant logic levels, one per spacing, with 10 ps edges."""
    t, v = [], []
    for index, level in enumerate(levels):
        t += [index * spacing + 10e-12, (index + 1) * spacing]
        v += [high * level] * 2
    return np.array(t), np.array(v)


def test_decisions_early_late_and_none():
    t, early = held([1, 0, 1, 1, 0])
    _, valid = held([1, 1, 0, 1, 1])
    times = 20e-9 * np.arange(5) + 10e-9
    assert decisions(t, early, valid, times, 0.75).tolist() == [1, -1, 0, 1, -1]


def test_decisions_swapped_inputs_differ():
    t, early = held([1, 1, 0, 0])
    _, valid = held([1, 0, 1, 0])
    times = 20e-9 * np.arange(4) + 10e-9
    assert decisions(t, early, valid, times, 0.75).tolist() == [1, 0, -1, 0]
    assert decisions(t, valid, early, times, 0.75).tolist() == [1, -1, 0, 0]


def test_decisions_rejects_times_outside_and_bad_input():
    t, early = held([1, 0])
    with pytest.raises(ValueError):
        decisions(t, early, early, np.array([50e-9]), 0.75)
    with pytest.raises(ValueError):
        decisions(t, early, early[:-1], np.array([5e-9]), 0.75)
    with pytest.raises(ValueError):
        decisions(t, early, early, np.array([15e-9, 5e-9]), 0.75)


# JITTER

def test_jitter_pp_of_sine_modulated_clock():
    index = np.arange(160)
    edges = 3e-9 + index * T0 + 7e-12 * np.sin(2 * np.pi * index / 40)
    assert jitter_pp(edges, T0) == pytest.approx(14e-12, rel=1e-3)


def test_jitter_pp_sees_a_wrong_period():
    edges = np.arange(100) * T0 * 1.001
    assert jitter_pp(edges, T0) == pytest.approx(99 * T0 * 0.001, rel=1e-6)
    assert jitter_pp(edges, T0 * 1.001) == pytest.approx(0, abs=1e-18)


def test_jitter_pp_rejects_missing_edge_and_bad_input():
    edges = np.delete(np.arange(50) * T0, 20)
    with pytest.raises(ValueError):
        jitter_pp(edges, T0)
    with pytest.raises(ValueError):
        jitter_pp(np.array([1e-9]), T0)
    with pytest.raises(ValueError):
        jitter_pp(np.arange(10) * T0, -T0)
