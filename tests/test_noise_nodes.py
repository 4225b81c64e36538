import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402


T_REF = 20e-9
GRID = np.arange(1, 4097) * 50e6 / 8192      # the Welch grid inside and beyond the band
NOISE_GRID = np.geomspace(1e4, 1e8, 17)


def flat(gain=1.0):
    return GRID, np.full_like(GRID, gain)


def inside_width():
    inside = (GRID >= jitter.BAND[0]) & (GRID <= jitter.BAND[1])
    return np.count_nonzero(inside) * (GRID[1] - GRID[0])


def test_known_spectrum_through_a_known_rate():
    voltage = {"vbn": (NOISE_GRID, np.full_like(NOISE_GRID, 1e-12))}
    shares = jitter.node_shares(flat(), {"vbn": 10.0}, voltage, ["vbn"])
    assert shares["vbn"] == pytest.approx(math.sqrt(1e-12 * 100 * T_REF ** 2 * inside_width()), rel=1e-9)
    # twice the rate, twice the share; four times the shaping, twice the share
    assert jitter.node_shares(flat(), {"vbn": -20.0}, voltage, ["vbn"])["vbn"] == pytest.approx(2 * shares["vbn"])
    assert jitter.node_shares(flat(4.0), {"vbn": 10.0}, voltage, ["vbn"])["vbn"] == pytest.approx(2 * shares["vbn"])


def test_node_shares_in_either_order():
    voltage = {"vbn": (NOISE_GRID, np.full_like(NOISE_GRID, 1e-12)),
               "vbp": (NOISE_GRID, np.full_like(NOISE_GRID, 4e-12))}
    sensitivity = {"vbn": 1.0, "vbp": 10.0}
    one = jitter.node_shares(flat(), sensitivity, voltage, ["vbn", "vbp"])
    two = jitter.node_shares(flat(), sensitivity, voltage, ["vbp", "vbn"])
    assert one == two
    assert one["vbp"] == pytest.approx(20 * one["vbn"])


def test_shaped_rms_follows_a_sloped_spectrum():
    # 1/f over the band integrates to ln(high / low)
    share = jitter.shaped_rms(flat(), lambda f: 1e-6 / f)
    inside = GRID[(GRID >= jitter.BAND[0]) & (GRID <= jitter.BAND[1])]
    expected = math.sqrt(np.sum(1e-6 / inside) * (GRID[1] - GRID[0])) * T_REF
    assert share == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("missing", ["voltage", "sensitivity"])
def test_missing_node_fails(missing):
    voltage = {"vbn": (NOISE_GRID, np.full_like(NOISE_GRID, 1e-12))}
    sensitivity = {"vbn": 1.0, "vfine": 2.0}
    if missing == "voltage":
        with pytest.raises(jitter.NoiseError, match="vfine"):
            jitter.node_shares(flat(), sensitivity, voltage, ["vbn", "vfine"])
    else:
        voltage["vbp"] = voltage["vbn"]
        with pytest.raises(jitter.NoiseError, match="vbp"):
            jitter.node_shares(flat(), sensitivity, voltage, ["vbn", "vbp"])


def test_garbled_densities_fail():
    with pytest.raises(jitter.NoiseError):
        jitter.node_shares(flat(), {"vbn": 1.0}, {"vbn": (NOISE_GRID, -np.ones_like(NOISE_GRID))}, ["vbn"])
    with pytest.raises(jitter.NoiseError):
        jitter.shaped_rms((GRID[:1], np.ones(1)), lambda f: f)
    with pytest.raises(jitter.NoiseError):
        jitter.shaped_rms((GRID[GRID > 30e6], np.ones(np.count_nonzero(GRID > 30e6))), lambda f: f)


def test_loop_shaping_takes_out_the_dither():
    def rate(f):
        return np.full_like(np.asarray(f, dtype=float), 2e-15)

    increment = 2e-15 * T_REF ** 2
    spectra = {"bias": (GRID, 3 * increment + np.full_like(GRID, 1e-30)), "dither": (GRID, np.full_like(GRID, 1e-30))}
    frequency, gain = jitter.loop_shaping(spectra, rate, "bias")
    assert np.allclose(gain, 3.0)
    with pytest.raises(jitter.NoiseError):
        jitter.loop_shaping({"bias": spectra["bias"]}, rate, "bias")
    with pytest.raises(jitter.NoiseError):
        jitter.loop_shaping(spectra, lambda f: 0 * f, "bias")


def test_figure_of_merit():
    # 800 MHz at 1 MHz: 58.06 dB, less L of -74.4 dBc/Hz, less 2.5 mW (3.98 dB over 1 mW)
    assert jitter.figure_of_merit(800e6, 1e6, -74.4, 2.5e-3) == pytest.approx(128.48, abs=0.01)
    assert jitter.figure_of_merit(800e6, 1e6, -80.4, 2.5e-3) == pytest.approx(134.48, abs=0.01)
    assert jitter.figure_of_merit(800e6, 1e6, -74.4, 5e-3) == pytest.approx(125.47, abs=0.01)
    with pytest.raises(jitter.NoiseError):
        jitter.figure_of_merit(800e6, 1e6, float("nan"), 2.5e-3)
    with pytest.raises(jitter.NoiseError):
        jitter.figure_of_merit(800e6, 1e6, -74.4, 0.0)
