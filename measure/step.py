import numpy as np
from scipy.optimize import curve_fit

from measure.waveform import edge_times


def instantaneous_frequency(rises):
    """Frequency of each ring period between successive rising crossings, at the period's middle."""
    rises = edge_times(rises, "rises")
    if len(rises) < 3:
        raise ValueError(f"{len(rises)} rising crossings, at least 3 needed")
    periods = np.diff(rises)
    return 0.5 * (rises[:-1] + rises[1:]), 1 / periods


def lagged_step(t, before, change, t_step, delay, tau, direct=0.0):
    """Frequency after a step of the input at t_step: after a pure delay, a share direct of the change
    at once and the rest through one pole."""
    elapsed = np.asarray(t, dtype=float) - t_step - delay
    response = np.where(elapsed > 0, direct + (1 - direct) * (1 - np.exp(-np.maximum(elapsed, 0.0) / tau)), 0.0)
    return before + change * response


def fit_lag(t, frequency, t_step, tau_guess, skip=0.0):
    """Delay, direct share and time constant from the ring's frequency around a DAC code step.

    Periods within skip after the step (the switching glitch) are left out. Returns before, change
    (Hz), delay, tau (seconds), the direct share and the rms residual (Hz). A step too small for its
    noise, or a fit that does not converge, raises ValueError.
    """
    t = np.asarray(t, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if t.shape != frequency.shape or t.ndim != 1:
        raise ValueError("t and frequency must be 1-D arrays of one length")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("non-finite or non-positive frequency")
    before = t < t_step
    if np.count_nonzero(before) < 4 or np.count_nonzero(~before) < 16:
        raise ValueError(f"{np.count_nonzero(before)} periods before and {np.count_nonzero(~before)} "
                         "after the step, at least 4 and 16 needed")
    level = float(np.mean(frequency[before]))
    noise = float(np.std(frequency[before]))
    tail = frequency[t > t[-1] - 0.2 * (t[-1] - t_step)]
    change = float(np.mean(tail)) - level
    if abs(change) < 10 * max(noise, 1e-12 * level):
        raise ValueError(f"step of {change:.4g} Hz is within ten times the noise of {noise:.4g} Hz")

    # the level before the step is the mean of its periods; the rest is fitted from a few starts
    def model(x, c, d, tau, share):
        return lagged_step(x, level, c, t_step, d, tau, share)

    kept = (t < t_step) | (t > t_step + skip)
    best = None
    for start in (0.0, 0.3, 0.6):
        try:
            values, _ = curve_fit(model, t[kept], frequency[kept], p0=[change, 0.0, tau_guess, start],
                                  bounds=([-np.inf, 0, 1e-12, 0], [np.inf, t[-1] - t_step, 10 * (t[-1] - t_step), 1]),
                                  x_scale=[abs(change), tau_guess, tau_guess, 1], max_nfev=4000)
        except (RuntimeError, ValueError):
            continue
        residual = float(np.sqrt(np.mean((model(t[kept], *values) - frequency[kept]) ** 2)))
        if best is None or residual < best[1]:
            best = (values, residual)
    if best is None:
        raise ValueError("the step fit did not converge")
    (c, d, tau, share), residual = (float(v) for v in best[0]), best[1]
    b = level
    if residual > 0.2 * abs(c):
        raise ValueError(f"the step fit leaves {residual:.4g} Hz rms against a step of {c:.4g} Hz")
    return b, c, d, tau, share, residual
