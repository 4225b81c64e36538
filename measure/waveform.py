from pathlib import Path

import numpy as np

SPUR_REFERENCE_PERIODS = 16
DRIFT_LIMIT_S = 5e-12
PHASE_LIMIT_PERIODS = 1 / 8
DAC_LIMIT_CODES = 4


# INPUT CHECKS

def waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and {name} must be 1-D arrays of one length")
    if len(t) < 2:
        raise ValueError(f"{name}: {len(t)} samples, at least 2 needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name}: non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return t, v


def check_window(t, t_start, t_stop):
    if not t_stop > t_start:
        raise ValueError(f"window [{t_start}, {t_stop}] is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"data [{t[0]}, {t[-1]}] does not cover the window "
                         f"[{t_start}, {t_stop}]")


def edge_times(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} must increase")
    return edges


# NGSPICE FILES

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the columns by their header names (time first), as float arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # HEADER
    _, names = lines[0]
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, expected 'time' "
                         "(set wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names, the file was written "
                         "without wr_singlescale")

    # ROWS
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields under "
                             f"{len(names)} column names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise ValueError(f"{path}: time goes back at data row {row}")

    # wrdata prints nine digits, so two accepted time points can print alike; the later one stands
    keep = np.append(steps > 0, True)
    data = data[keep]
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than 2 distinct time points")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


# WAVEFORMS

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated, in seconds.

    A sample exactly at the level counts as above it, so rises and falls
    always alternate.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = waveform(t, v)

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency in Hz over the whole cycles between the first and last
    rising crossing inside [t_start, t_stop]."""
    t, v = waveform(t, v)
    check_window(t, t_start, t_stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising crossings of {level} in the window, "
                         "at least 2 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def spur_dbc(t, v, f_ref, n, t_start, periods=SPUR_REFERENCE_PERIODS):
    """Larger reference sideband of the carrier at n * f_ref, in dBc.

    The window is exactly periods reference periods from t_start. It holds
    whole periods of a locked output, so no window function is applied.
    """
    t, v = waveform(t, v)
    if n != int(n) or n < 2:
        raise ValueError(f"n must be an integer of at least 2, not {n}")
    if not f_ref > 0:
        raise ValueError(f"f_ref must be positive, not {f_ref}")
    n = int(n)
    if periods != int(periods) or periods < 2:
        raise ValueError(f"the window must hold a whole number of at least 2 reference periods, not {periods}")
    periods = int(periods)
    span = periods / f_ref
    check_window(t, t_start, t_start + span)

    # Resample at least twice as finely as the simulator's own steps. The grid
    # then follows the linear interpolant, and the clock's edge harmonics sit
    # far below the new Nyquist frequency instead of folding onto the bins.
    inside = np.count_nonzero((t >= t_start) & (t <= t_start + span))
    points = max(4096, 1 << int(np.ceil(np.log2(2 * inside))))
    grid = t_start + span * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v)))

    carrier = spectrum[periods * n]
    if not carrier > 0:
        raise ValueError(f"no carrier at {n * f_ref} Hz")
    lower = spectrum[periods * (n - 1)]
    upper = spectrum[periods * (n + 1)]
    return 20 * np.log10(max(lower, upper) / carrier)


def power_mw(t, v_supply, i_supply, t_start, t_stop):
    """Mean power delivered by a supply source over [t_start, t_stop], in mW.

    i_supply follows ngspice's branch current, positive into the source's
    + node from the circuit, so a supply that feeds the circuit reads
    negative current and positive power here. The product of the two linear
    interpolants is integrated exactly, so uneven time steps weigh right.
    """
    t, v = waveform(t, v_supply, "v_supply")
    t, i = waveform(t, i_supply, "i_supply")
    check_window(t, t_start, t_stop)

    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    volts = np.interp(times, t, v)
    amps = np.interp(times, t, i)

    step = np.diff(times)
    dv, di = np.diff(volts), np.diff(amps)
    v0, i0 = volts[:-1], amps[:-1]
    energy = np.sum(step * (v0 * i0 + (v0 * di + i0 * dv) / 2 + dv * di / 3))
    return -1e3 * energy / (t_stop - t_start)


# LOCK

def counts_per_reference(ref_edges, out_edges):
    """Output rising edges in each [ref_k, ref_k+1), one count per reference cycle."""
    ref_edges = edge_times(ref_edges, "ref_edges")
    out_edges = edge_times(out_edges, "out_edges")
    if len(ref_edges) < 2:
        raise ValueError("at least 2 reference edges needed")
    return np.diff(np.searchsorted(out_edges, ref_edges, side="left"))


def phase_errors(ref_edges, out_edges, period):
    """Phase error of the output against each reference edge, in seconds.

    The first error is the time from the first reference edge to its nearest
    output rising edge. Later errors follow that same output edge forward by
    round(T_ref / period) edges a reference cycle, which is the nearest edge
    unwrapped. A slow drift across the +/- period/2 boundary stays
    continuous, and a slip shows as a step of one period even when it
    happens inside a single reference cycle.
    """
    ref_edges = edge_times(ref_edges, "ref_edges")
    out_edges = edge_times(out_edges, "out_edges")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if len(ref_edges) < 1 or len(out_edges) < 1:
        raise ValueError("no reference or no output edges")
    if (ref_edges[0] < out_edges[0] - period / 2
            or ref_edges[-1] > out_edges[-1] + period / 2):
        raise ValueError("output edges do not cover the reference edges")

    ratio = np.diff(ref_edges) / period
    advance = np.round(ratio)
    if np.any(advance < 1) or np.any(np.abs(ratio - advance) > 0.25):
        raise ValueError("reference intervals are not whole multiples of period")

    # FIRST EDGE
    first = int(np.argmin(np.abs(out_edges - ref_edges[0])))

    # Follow the edge by index, not by nearest edge. Choosing the nearest edge
    # again and correcting by the nominal period would add the difference
    # between the local output spacing and period at every change of edge.
    # An index past the recorded edges is extrapolated with period.
    target = first + np.concatenate(([0], np.cumsum(advance))).astype(int)
    used = np.clip(target, 0, len(out_edges) - 1)
    return out_edges[used] - ref_edges - period * (used - target)


def drift(errors):
    """Least-squares slope of the sequence times (len - 1), sign kept."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < 2:
        raise ValueError("at least 2 phase errors needed")
    if not np.all(np.isfinite(errors)):
        raise ValueError("non-finite phase error")
    index = np.arange(len(errors)) - (len(errors) - 1) / 2
    slope = np.sum(index * (errors - errors.mean())) / np.sum(index**2)
    return slope * (len(errors) - 1)


def decisions(t, early, valid, times, level):
    """Detector result held at each of times: +1 early, -1 late, 0 no decision."""
    t, early = waveform(t, early, "early")
    t, valid = waveform(t, valid, "valid")
    times = edge_times(times, "times")
    if len(times) and (times[0] < t[0] or times[-1] > t[-1]):
        raise ValueError("sample times outside the data")
    held_early = np.interp(times, t, early) > level
    held_valid = np.interp(times, t, valid) > level
    return np.where(held_valid, np.where(held_early, 1, -1), 0)


def jitter_pp(edges, period):
    """Peak-to-peak deviation of edges from an ideal clock of the given period.

    The ideal clock's phase is the mean of the deviations, so only the period
    is imposed.
    """
    edges = edge_times(edges, "edges")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if len(edges) < 2:
        raise ValueError("at least 2 edges needed")
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise ValueError("edges are not one period apart")
    deviation = edges - edges[0] - index * period
    return float(np.ptp(deviation))


def lock_verdict(ref_edges, out_edges, n, period, dac_end, dac_null, detector,
                 window_cycles):
    """Lock checks over the last window_cycles reference cycles.

    Times in seconds. detector holds the detector's result in every reference
    cycle since the logic started taking decisions (+1 early, -1 late, 0 none);
    its last window_cycles entries belong to the window, which must hold
    decisions of both signs. The counting intervals
    are the reference intervals moved by the window's median phase error less
    half a period. That keeps their boundaries half a period away from the
    output edges, so an output edge that sits on a reference edge cannot flip
    the count between N - 1 and N + 1 without a slip.
    """
    ref_edges = edge_times(ref_edges, "ref_edges")
    out_edges = edge_times(out_edges, "out_edges")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if not np.all(np.isfinite([dac_end, dac_null])):
        raise ValueError("non-finite DAC code")
    if n != int(n) or n < 1:
        raise ValueError(f"n must be a positive integer, not {n}")
    if window_cycles != int(window_cycles) or window_cycles < 2:
        raise ValueError(f"window_cycles must be an integer of at least 2, "
                         f"not {window_cycles}")
    window_cycles = int(window_cycles)
    detector = np.asarray(detector)
    if detector.ndim != 1 or len(detector) < window_cycles:
        raise ValueError(f"{detector.size} detector results, at least {window_cycles} needed")
    if not np.all(np.isin(detector, (-1, 0, 1))):
        raise ValueError("detector results must be -1, 0 or +1")
    if len(ref_edges) < window_cycles + 1:
        raise ValueError(f"{len(ref_edges)} reference edges, "
                         f"{window_cycles + 1} needed")
    ref_edges = ref_edges[-(window_cycles + 1):]
    if round(np.median(np.diff(ref_edges)) / period) != n:
        raise ValueError(f"reference period is not {n} output periods of {period} s")

    # PHASE
    errors = phase_errors(ref_edges, out_edges, period)
    median = np.median(errors)
    max_phase_dev = np.max(np.abs(errors - median))
    drift_s = drift(errors)

    # COUNTS
    bounds = ref_edges + median - period / 2
    if out_edges[0] > bounds[0] or out_edges[-1] < bounds[-1]:
        raise ValueError("output edges do not cover the counting window")
    counts = counts_per_reference(bounds, out_edges)
    worst_count_error = int(np.max(np.abs(counts - int(n))))

    # VERDICT
    counts_ok = worst_count_error == 0
    phase_ok = bool(max_phase_dev <= PHASE_LIMIT_PERIODS * period)
    drift_ok = bool(abs(drift_s) < DRIFT_LIMIT_S)
    dac_ok = bool(abs(dac_end - dac_null) <= DAC_LIMIT_CODES)
    # a settled bang-bang loop dithers, so the window itself must hold decisions of both signs;
    # a DAC still stepping one way in its final gear has decisions of one sign there
    settled = detector[-window_cycles:]
    signs_ok = bool(np.any(settled == 1) and np.any(settled == -1))
    decided_ok = bool(np.all(settled != 0))
    return {
        "counts_ok": counts_ok,
        "phase_ok": phase_ok,
        "drift_ok": drift_ok,
        "dac_ok": dac_ok,
        "signs_ok": signs_ok,
        "decided_ok": decided_ok,
        "locked": counts_ok and phase_ok and drift_ok and dac_ok and signs_ok and decided_ok,
        "worst_count_error": worst_count_error,
        "max_phase_dev_s": float(max_phase_dev),
        "median_phase_s": float(median),
        "drift_s": float(drift_s),
    }
