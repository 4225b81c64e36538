import math

import numpy as np
import pytest

from measure import noise as nz
from model import jitter

RAW = """Title: * t
Date: Wed Dec 23 10:40:24  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage
\t2\tonoise_m.x1.m1\tvoltage
\t3\tonoise_m.x1.m1_id\tvoltage
Values:
 0\t1.0e+03
\t3.0e-12
\t2.0e-12
\t1.5e-12

 1\t1.0e+04
\t4.0e-12
\t1.0e-12
\t0.5e-12
"""


def write(tmp_path, text, name="n.raw"):
    path = tmp_path / name
    path.write_text(text)
    return path


# RAW FILES
def test_read_raw(tmp_path):
    plot, vectors = nz.read_raw(write(tmp_path, RAW))
    assert plot == "Noise Spectral Density Curves"
    assert vectors["frequency"].tolist() == [1e3, 1e4]
    assert (vectors["onoise_m.x1.m1"] * 1e12).tolist() == pytest.approx([2.0, 1.0], abs=0, rel=1e-12)


@pytest.mark.parametrize("change", [("No. Points: 2", "No. Points: 3"), ("No. Variables: 4", "No. Variables: x"),
                                    ("Values:", "Valuez:"), ("\t1.0e-12", "\tnan")])
def test_read_raw_garbled(tmp_path, change):
    with pytest.raises(ValueError):
        nz.read_raw(write(tmp_path, RAW.replace(*change)))


def test_read_raw_missing(tmp_path):
    with pytest.raises(ValueError):
        nz.read_raw(tmp_path / "none.raw")


def test_device_spectra_keeps_totals_only():
    vectors = {"frequency": np.ones(2), "onoise_spectrum": np.ones(2), "onoise_m.xa.m1": np.array([2.0, 1.0]),
               "onoise_m.xa.m1_id": np.array([1.0, 1.0]), "onoise_m.xa.m1_1overf": np.ones(2),
               "onoise_r.xb.r1": np.array([3.0, 3.0]), "onoise_r.xb.r1_thermal": np.ones(2),
               "onoise.m.xa.m2.msky": np.array([0.0, 2.0]), "onoise.m.xa.m2.msky.1overf": np.ones(2)}
    totals = nz.device_spectra(vectors)
    assert sorted(totals) == ["m.xa.m1", "m.xa.m2.msky", "r.xb.r1"]
    groups = nz.group_spectra(totals, [("a", ["xa."]), ("b", ["xb."])])
    assert groups["a"].tolist() == [4.0, 5.0]
    assert groups["b"].tolist() == [9.0, 9.0]
    with pytest.raises(ValueError):
        nz.device_spectra({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


# KICKS
def test_kick_shifts_known_answer():
    period = 1.25e-9
    plain = np.arange(40) * period
    kicks = np.array([2.3, 12.6, 22.1]) * period
    moves = [-0.5e-12, 0.8e-12, -0.2e-12]            # crossing time change, so advance is its negative
    kicked = plain.copy()
    for kick, move in zip(kicks, moves):
        kicked[plain > kick] += move
    shifts = nz.kick_shifts(plain, kicked, kicks, 0.2e-15)
    assert shifts == pytest.approx([0.5e-12 / 0.2e-15, -0.8e-12 / 0.2e-15, 0.2e-12 / 0.2e-15], rel=1e-9, abs=0)
    # a factor of 2 in the charge halves the result
    assert nz.kick_shifts(plain, kicked, kicks, 0.4e-15) == pytest.approx(shifts / 2, rel=1e-9, abs=0)


def test_kick_shifts_bad_input():
    plain = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        nz.kick_shifts(plain, plain[:-1], [2.5e-9], 1e-16)
    with pytest.raises(ValueError):
        nz.kick_shifts(plain, plain + 0.4e-9, [2.5e-9], 1e-16)
    with pytest.raises(ValueError):
        nz.kick_shifts(plain, plain, [5.5e-9, 2.5e-9], 1e-16)
    with pytest.raises(ValueError):
        nz.kick_shifts(plain, plain, [2.5e-9], 0.0)


def test_periodic_interpolate_wraps():
    value = nz.periodic_interpolate([0.1, 0.5, 0.9], [1.0, 3.0, 2.0], 1.0, [1.0, 0.3, -0.5])
    assert value == pytest.approx([1.5, 2.0, 3.0])


# SPECTRA
def test_integrate_white_and_flicker():
    f = np.geomspace(1e3, 1e8, 30)
    assert nz.integrate(f, np.full_like(f, 2.0), 1e4, 2e4) == pytest.approx(2e4, rel=1e-3)
    assert nz.integrate(f, 1.0 / f, 1e4, 1e6) == pytest.approx(math.log(100), rel=1e-3)
    with pytest.raises(ValueError):
        nz.integrate(f, 1.0 / f, 10.0, 1e6)


def test_colored_and_welch_round_trip():
    rng = np.random.default_rng(3)
    rate = 50e6
    samples = nz.colored(lambda f: np.full_like(f, 4e-24), 65536, rate, rng)
    assert np.var(samples) / (4e-24 * rate / 2) == pytest.approx(1.0, rel=0.05)
    frequency, density = nz.welch(samples, rate, 4096)
    assert np.mean(density[10:-10]) / 4e-24 == pytest.approx(1.0, rel=0.05)
    rms = nz.band_rms(samples, rate, 1e6, 11e6, 4096)
    assert rms / math.sqrt(4e-24 * 10e6) == pytest.approx(1.0, rel=0.05)
    # a density of a quarter halves the rms
    quarter = nz.colored(lambda f: np.full_like(f, 1e-24), 65536, rate, np.random.default_rng(3))
    assert nz.band_rms(quarter, rate, 1e6, 11e6, 4096) / rms == pytest.approx(0.5, rel=1e-6)


def test_welch_short_fails():
    with pytest.raises(ValueError):
        nz.welch(np.zeros(100), 50e6, 4096)


# MODEL SIDE
def test_log_interpolator_extends():
    value = jitter.log_interpolator([1e4, 1e5, 1e6], [100.0, 10.0, 5.0])
    assert value(np.array([1e3]))[0] == pytest.approx(1000.0)
    assert value(np.array([1e8]))[0] == pytest.approx(5.0)
    with pytest.raises(jitter.NoiseError):
        jitter.log_interpolator([1e4, 1e3], [1.0, 1.0])


def test_a_bad_density_is_no_lost_loop():
    """The model bench keeps its lock rows only when the loop is lost; a bad measurement still fails it."""
    with pytest.raises(jitter.NoiseError) as raised:
        jitter.log_interpolator([1e4, 1e5], [1.0, -1.0])
    assert not isinstance(raised.value, jitter.LoopLostError)


def test_flicker_corner():
    f = np.geomspace(1e3, 1e8, 51)
    assert jitter.flicker_corner(f, 1.0 + 1e6 / f) == pytest.approx(1e6, rel=0.3)


def test_free_running_phase_noise_slope():
    rate = lambda f: np.full_like(np.asarray(f, dtype=float), 1e-20)
    low, high = jitter.free_running_phase_noise(rate, [1e5, 1e6], 800e6)
    assert low - high == pytest.approx(20.0)
