import math

import numpy as np

from measure import noise as nz
from model import lock
from model.loop import F_REF, T_REF

BAND = (10e3, 25e6)            # integration band of the jitter rows
SETTLE_CYCLES = 1024           # after the flag, before the record
RECORD_CYCLES = 32768
SEGMENT = 8192                 # Welch segment, 6.1 kHz bins at 50 MHz
SEED = 15
RING_GROUPS = ("ring", "bias", "dac", "regulator", "output", "reference", "other")


class NoiseError(ValueError):
    pass


class LoopLostError(NoiseError):
    """The closed loop has no finite jitter: it never locked, lost its pulses or slipped under noise."""


def log_interpolator(frequency, density):
    """density(f) through the points, log-log; below the first point the first segment's slope
    continues, above the last the last value holds (white)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape or len(frequency) < 2:
        raise NoiseError("a density needs two points or more on one frequency grid")
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise NoiseError("frequencies must be positive and increasing")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("a density must be finite and not negative")
    log_f = np.log(frequency)
    log_d = np.log(np.maximum(density, 1e-300))
    slope = (log_d[1] - log_d[0]) / (log_f[1] - log_f[0])

    def value(f):
        f = np.asarray(f, dtype=float)
        inside = np.interp(np.log(np.clip(f, frequency[0], frequency[-1])), log_f, log_d)
        below = log_d[0] + slope * (np.log(np.maximum(f, 1e-3)) - log_f[0])
        return np.exp(np.where(f < frequency[0], below, inside))
    return value


# SOURCES
# The ring's sources act on its timing rate (1/Hz, one-sided), so the ring gains w = T_REF times that
# rate over a reference cycle. The reference path's density is of the pulse's own timing, per edge.

def ring_increment_density(rate):
    """Density of the ring's timing gained over one reference cycle, sampled at the reference rate."""
    return lambda f: rate(f) * T_REF ** 2


def free_running_phase_noise(rate, offsets, carrier):
    """L(f) in dBc/Hz of the free-running ring at carrier, from its timing rate density."""
    offsets = np.asarray(offsets, dtype=float)
    timing = rate(offsets) / (2 * math.pi * offsets) ** 2
    return 10 * np.log10(0.5 * (2 * math.pi * carrier) ** 2 * timing)


def figure_of_merit(carrier, offset, dbc_hz, power_w):
    """FOM = 20 log10(f0 / offset) - L(offset) - 10 log10(P / 1 mW), in dB."""
    if not carrier > 0 or not offset > 0 or not power_w > 0 or not math.isfinite(dbc_hz):
        raise NoiseError(f"figure of merit from f0 {carrier}, offset {offset}, L {dbc_hz}, P {power_w}")
    return 20 * math.log10(carrier / offset) - dbc_hz - 10 * math.log10(power_w / 1e-3)


def flicker_corner(frequency, density):
    """Offset below which the density rises above twice its white floor (its value at the top)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    white = density[-1]
    above = np.flatnonzero(density > 2 * white)
    return float(frequency[above[-1]]) if len(above) else float(frequency[0])


# CLOSED LOOP
def closed_loop(parameters, n, ring=None, reference=None, seed=SEED, constants=lock.Constants(),
                cycles=RECORD_CYCLES):
    """Output timing (advance positive, seconds) once a reference cycle, in lock, with the ring's
    timing increment density ring(f) and the pulse timing density reference(f), either None.

    Returns (output timing, timing at the detector). The loop starts from power-up at residual 0
    and locks noiselessly; the noise starts at the flag, and SETTLE_CYCLES pass before the record.
    """
    rng = np.random.default_rng(seed)
    total = SETTLE_CYCLES + cycles + 1
    kicks = np.zeros(total) if ring is None else nz.colored(ring, total, F_REF, rng)
    edges = np.zeros(total + 1) if reference is None else nz.colored(reference, total + 1, F_REF, rng)
    period_ring = 1 / (n * F_REF)

    def disturbance(cycle):
        if cycle >= total:
            return 0.0, T_REF
        return kicks[cycle] / period_ring, T_REF + edges[cycle + 1] - edges[cycle]

    result = lock.run(parameters, n, 0, 0.0, constants, limit=lock.RUN_LIMIT + total + 10,
                      after_flag=total, disturbance=disturbance)
    if result.flag_cycle is None:
        raise LoopLostError(f"the loop at N = {n} never raised the lock flag, so it has no jitter")
    phases = np.array(result.phases[result.flag_cycle + 1:])
    if len(phases) < SETTLE_CYCLES + cycles or not np.all(np.isfinite(phases)):
        raise LoopLostError("the loop lost its pulses while noise was applied")
    # phases[k] is taken at the pulse that ends cycle k, whose edge moved by edges[k + 1]
    detector = phases[SETTLE_CYCLES:SETTLE_CYCLES + cycles]
    output = detector - edges[SETTLE_CYCLES + 1:SETTLE_CYCLES + cycles + 1]
    if result.slips:
        raise LoopLostError(f"the loop slipped {result.slips} times under noise")
    return output, detector


def output_path_variance(density, rate, band=BAND):
    """Variance within the band of the output path's timing, a density per output edge at rate."""
    low, high = band
    grid = np.geomspace(low, high, 400)
    values = density(grid)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))) if rate > 2 * high else math.nan


def band_rms(samples):
    return nz.band_rms(samples, F_REF, BAND[0], BAND[1], SEGMENT)


def spectrum(samples):
    """Welch density (s^2/Hz) of an output timing sequence, inside BAND."""
    frequency, density = nz.welch(samples, F_REF, SEGMENT)
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return frequency[inside], density[inside]


def estimate(parameters, n, rates, reference, output, output_rate, seed=SEED, constants=lock.Constants()):
    """Integrated jitter by source and in total, seconds rms over BAND, an estimate.

    rates maps a source to its timing rate density function (1/Hz) on the ring; reference is the
    pulse's timing density, output the output path's per-edge density at output_rate. Each source
    runs through the loop alone, the noiseless loop gives the tracking dither, and all together give
    the total, with the output path added in quadrature.
    """
    by_source, spectra = {}, {}
    quiet, _ = closed_loop(parameters, n, seed=seed, constants=constants)
    by_source["dither"] = band_rms(quiet)
    spectra["dither"] = spectrum(quiet)
    for name, rate in rates.items():
        timing, _ = closed_loop(parameters, n, ring=ring_increment_density(rate), seed=seed, constants=constants)
        by_source[name] = band_rms(timing)
        spectra[name] = spectrum(timing)
    timing, _ = closed_loop(parameters, n, reference=reference, seed=seed, constants=constants)
    by_source["reference"] = band_rms(timing)
    spectra["reference"] = spectrum(timing)
    output_variance = output_path_variance(output, output_rate)
    by_source["output"] = math.sqrt(output_variance)
    frequency = spectra["dither"][0]
    spectra["output"] = (frequency, output(frequency))

    def combined(f):
        return sum(rate(f) for rate in rates.values())
    timing, detector = closed_loop(parameters, n, ring=ring_increment_density(combined), reference=reference,
                                   seed=seed, constants=constants)
    total = math.sqrt(band_rms(timing) ** 2 + output_variance)
    frequency, density = spectrum(timing)
    spectra["total"] = (frequency, density + output(frequency))
    detector_rms = float(np.std(detector))
    return {"total": total, "by_source": by_source, "detector_rms": detector_rms, "spectra": spectra}


# SHARES BY NODE AND DEVICE
# A source that is not run through the loop alone takes the loop's shaping from one that was: the output
# density of that run, less the noiseless dither, over the ring's timing increment density. This takes
# the loop as linear at that run's noise level.

def loop_shaping(spectra, rate, source):
    """|H(f)|^2 from the ring's timing increment to the output, on the Welch grid of spectra[source]."""
    if source not in spectra or "dither" not in spectra:
        raise NoiseError(f"no output spectrum of {source!r} or of the dither")
    frequency, density = spectra[source]
    _, quiet = spectra["dither"]
    increment = rate(frequency) * T_REF ** 2
    if np.any(increment <= 0) or not np.all(np.isfinite(increment)):
        raise NoiseError(f"{source}: the ring's rate density is not positive on the output grid")
    return np.asarray(frequency, dtype=float), np.maximum(np.asarray(density) - np.asarray(quiet), 0.0) / increment


def shaped_rms(shaping, rate_density):
    """rms output timing (seconds) in BAND of a ring timing rate density through the loop's shaping.
    rate_density maps frequencies to 1/Hz."""
    frequency, gain = shaping
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the shaping needs a uniform grid of two points or more")
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if np.count_nonzero(inside) < 2:
        raise NoiseError("the shaping's grid does not cover the band")
    values = np.asarray(rate_density(frequency[inside]), dtype=float)
    if np.any(values < 0) or not np.all(np.isfinite(values)):
        raise NoiseError("a rate density must be finite and not negative")
    return math.sqrt(float(np.sum(gain[inside] * values)) * T_REF ** 2 * (frequency[1] - frequency[0]))


def node_shares(shaping, sensitivity, voltage, nodes):
    """Output rms in BAND of the noise that reaches the ring through each node: the node's voltage density
    (V^2/Hz, as (frequency, density)) times the square of the ring's timing rate per volt there."""
    shares = {}
    for node in nodes:
        if node not in sensitivity or node not in voltage:
            raise NoiseError(f"node {node}: no rate per volt or no voltage noise")
        frequency, density = voltage[node]
        through = log_interpolator(frequency, np.asarray(density, dtype=float) * sensitivity[node] ** 2)
        shares[node] = shaped_rms(shaping, through)
    return shares


def phase_noise_dbc(density, carrier):
    """L(f) in dBc/Hz from a one-sided timing density (s^2/Hz) at a carrier."""
    return 10 * np.log10(0.5 * (2 * math.pi * carrier) ** 2 * np.maximum(density, 1e-300))
