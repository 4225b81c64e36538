import numpy as np

from measure.waveform import edge_times

HARMONICS = 3
LOCAL_SPAN = 0.1           # of a period either side of the lock point, for the local fit
DECISION_SPAN = 0.125      # of a period either side of the lock point, for the decision flip


# INPUT CHECKS

def period_value(period):
    period = float(period)
    if not np.isfinite(period) or period <= 0:
        raise ValueError(f"period must be positive, not {period}")
    return period


def wrap(x, period):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, dtype=float) + period / 2) % period - period / 2


# RING PHASE

def segment_phases(rises, falls, pulses, period_guess, settle, guard, start):
    """Free-running phase of the ring in each gap between pulses.

    rises and falls are the ring's rising and falling zero crossings, pulses the
    pulse centres. Gap 0 runs from start to the first pulse, gap k from pulse k-1
    plus settle to pulse k less guard (the last gap to the last crossing). One
    period, one rise-to-fall offset and one anchor per gap are fitted to all
    crossings together by least squares. Returns the anchors (the time of a rising
    crossing in each gap, len(pulses) + 1), the period, the rise-to-fall offset
    and the worst fit residual, all in seconds.
    """
    rises = edge_times(rises, "rises")
    falls = edge_times(falls, "falls")
    pulses = edge_times(pulses, "pulses")
    period_guess = period_value(period_guess)
    if len(pulses) < 1:
        raise ValueError("no pulses")
    bounds = [(start, pulses[0] - guard)]
    bounds += [(pulses[k] + settle, pulses[k + 1] - guard) for k in range(len(pulses) - 1)]
    bounds.append((pulses[-1] + settle, max(rises[-1], falls[-1]) + period_guess))

    rows, times, gaps = [], [], len(bounds)
    for gap, (low, high) in enumerate(bounds):
        inside_r = rises[(rises >= low) & (rises <= high)]
        inside_f = falls[(falls >= low) & (falls <= high)]
        if len(inside_r) < 1 or len(inside_r) + len(inside_f) < 2:
            raise ValueError(f"gap {gap} holds {len(inside_r)} rising and {len(inside_f)} "
                             "falling crossings, at least one rise and two crossings needed")
        anchor = inside_r[0]
        for edge, is_fall in [(x, 0.0) for x in inside_r] + [(x, 1.0) for x in inside_f]:
            index = np.round((edge - anchor - 0.5 * period_guess * is_fall) / period_guess)
            row = np.zeros(gaps + 2)
            row[gap] = 1.0
            row[gaps] = index
            row[gaps + 1] = is_fall
            rows.append(row)
            times.append(edge - anchor)
        bounds[gap] = anchor
    matrix, times = np.array(rows), np.array(times)
    if np.linalg.matrix_rank(matrix) < gaps + 2:
        raise ValueError("crossings do not fix the period and the rise-to-fall offset")
    solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - times)))
    anchors = np.array(bounds) + solution[:gaps]
    return anchors, float(solution[gaps]), float(solution[gaps + 1]), residual


def pull_points(anchors, pulses, period):
    """Phase of each pulse in the ring's period before it, and the shift it leaves.

    Phase is the pulse centre less the ring's last rising crossing, in [0, period).
    Shift is positive when the pulse delays the ring.
    """
    period = period_value(period)
    anchors = np.asarray(anchors, dtype=float)
    pulses = edge_times(pulses, "pulses")
    if anchors.shape != (len(pulses) + 1,):
        raise ValueError(f"{len(anchors)} anchors for {len(pulses)} pulses, one more needed")
    phase = (pulses - anchors[:-1]) % period
    shift = wrap(np.diff(anchors), period)
    return phase, shift


# PULL CURVE

def fourier_fit(phase, shift, period, harmonics=HARMONICS):
    phase = np.asarray(phase, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if phase.shape != shift.shape or phase.ndim != 1:
        raise ValueError("phase and shift must be 1-D arrays of one length")
    if len(phase) < 2 * harmonics + 2:
        raise ValueError(f"{len(phase)} points, at least {2 * harmonics + 2} needed")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(shift))):
        raise ValueError("non-finite point")
    angle = 2 * np.pi * phase / period

    def basis(a):
        columns = [np.ones_like(a)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(k * a), np.sin(k * a)]
        return np.stack(columns, axis=-1)

    coefficients, *_ = np.linalg.lstsq(basis(angle), shift, rcond=None)
    return lambda x: basis(2 * np.pi * np.asarray(x, dtype=float) / period) @ coefficients


def lock_point(phase, shift, period):
    """Stable zero of the pull: shift crosses zero rising with phase.

    A smooth fit over the period finds it, then a straight line through the points
    within LOCAL_SPAN of it sets the point and the slope (a cubic once there are
    six points, so the slope is taken at the zero and not along a chord). Returns the lock phase in
    [0, period), beta (the local slope, dimensionless) and the number of points in
    the local fit.
    """
    period = period_value(period)
    curve = fourier_fit(phase, shift, period)
    grid = np.arange(4096) * period / 4096
    values = curve(grid)
    ahead = np.roll(values, -1)
    rising = np.flatnonzero((values < 0) & (ahead >= 0))
    if len(rising) == 0:
        raise ValueError("the pull never crosses zero rising, no lock point")
    slopes = (ahead[rising] - values[rising]) / (period / 4096)
    guess = grid[rising[int(np.argmax(slopes))]]

    offset = wrap(np.asarray(phase) - guess, period)
    near = np.abs(offset) <= LOCAL_SPAN * period
    count = int(np.count_nonzero(near))
    if count < 3:
        raise ValueError(f"{count} points near the lock point, at least 3 needed")
    # both axes in periods, so the cubic stays well conditioned
    x, y = offset[near] / period, np.asarray(shift)[near] / period
    slope, intercept = np.polyfit(x, y, 1)
    zero = -intercept / slope if slope != 0 else 0.0
    if count >= 6:
        cubic = np.polyfit(x, y, 3)
        roots = np.roots(cubic)
        roots = np.real(roots[np.abs(np.imag(roots)) < 1e-6])
        if len(roots) == 0:
            raise ValueError("the local fit does not cross zero")
        zero = float(roots[np.argmin(np.abs(roots - zero))])
        slope = float(np.polyval(np.polyder(cubic), zero))
    if not slope > 0:
        raise ValueError(f"the local slope at the lock point is {slope}, not positive")
    return float((guess + zero * period) % period), float(slope), count


def lock_range(phase, shift, period, n):
    """Smaller extreme of the pull, over n periods, as a fraction of frequency.

    Returns it with the largest delaying and advancing shifts (seconds) of the
    smooth fit.
    """
    period = period_value(period)
    if n != int(n) or n < 1:
        raise ValueError(f"n must be a positive integer, not {n}")
    curve = fourier_fit(phase, shift, period)
    values = curve(np.arange(4096) * period / 4096)
    delay, advance = float(np.max(values)), float(-np.min(values))
    if delay <= 0 or advance <= 0:
        raise ValueError("the pull does not reach both signs")
    return min(delay, advance) / (n * period), delay, advance


# DETECTOR

def decision_flip(phase, early, lock, period, tolerance=1):
    """Pulse phase at which the decision flips from late (0) to early (1).

    Only points within DECISION_SPAN of the lock point count. The flip is the
    midpoint of the adjacent pair that best splits them; returns it less the lock
    point (seconds) and the number of points on the wrong side of it, which may not
    exceed tolerance.
    """
    period = period_value(period)
    phase = np.asarray(phase, dtype=float)
    early = np.asarray(early)
    if phase.shape != early.shape or phase.ndim != 1:
        raise ValueError("phase and early must be 1-D arrays of one length")
    if not np.all(np.isin(early, (0, 1))):
        raise ValueError("early must hold only 0 and 1")
    offset = wrap(phase - lock, period)
    near = np.abs(offset) <= DECISION_SPAN * period
    offset, early = offset[near], early[near].astype(int)
    order = np.argsort(offset)
    offset, early = offset[order], early[order]
    if not (np.any(early == 0) and np.any(early == 1)):
        raise ValueError("the decisions near the lock point do not show both signs")
    # errors for a split after position k: ones before it and zeros after it
    ones_before = np.concatenate(([0], np.cumsum(early)))
    zeros_after = np.concatenate((np.cumsum((1 - early)[::-1])[::-1], [0]))
    errors = ones_before + zeros_after
    inner = errors[1:-1]
    k = int(np.argmin(inner)) + 1
    if inner[k - 1] > tolerance:
        raise ValueError(f"{inner[k - 1]} decisions out of order around the best split")
    return float((offset[k - 1] + offset[k]) / 2), int(inner[k - 1])


# SPUR FROM THE PULSE

def pulse_spur_dbc(rises, grid_start, pulse, net_shift, period, n, f_ref):
    """Reference sideband of a clock whose crossings move once a reference cycle.

    rises are the rising zero crossings from the free-running grid point grid_start,
    ahead of a pulse at time pulse, to the end of its gap. Each crossing's departure
    from the grid is a timing error. The pulse's own net shift is taken out as a
    step at the pulse, because in lock that part is the offset's ramp and not the
    pulse's disturbance. Crossings past the end of the gap hold the last error, so
    the sequence repeats every n periods. The sideband is pi f0 times the amplitude
    of that sequence's first harmonic.
    """
    period = period_value(period)
    rises = edge_times(rises, "rises")
    if n != int(n) or n < 2:
        raise ValueError(f"n must be an integer of at least 2, not {n}")
    if not np.isfinite(net_shift):
        raise ValueError("non-finite net shift")
    n = int(n)
    f0 = 1 / period
    if abs(f0 - n * f_ref) > 0.05 * n * f_ref:
        raise ValueError(f"ring at {f0 / 1e6:.1f} MHz is not near {n} x the reference")
    index = np.round((rises - grid_start) / period).astype(int)
    if len(rises) < 2 or index[0] != 0 or np.any(np.diff(index) != 1):
        raise ValueError("rising crossings must start on the grid and follow one a period")
    if not rises[0] < pulse < rises[-1]:
        raise ValueError("the pulse is not inside the crossings")
    errors = rises - grid_start - index * period
    errors = np.where(rises > pulse, errors - net_shift, errors)[:n]
    errors = np.concatenate((errors, np.full(n - len(errors), errors[-1])))
    first = 2 / n * np.abs(np.sum(errors * np.exp(-2j * np.pi * np.arange(n) / n)))
    if first == 0:
        return -np.inf
    return float(20 * np.log10(np.pi * f0 * first))
