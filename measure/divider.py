import numpy as np

from measure.waveform import crossings, edge_times, waveform


# PULSES

def high_intervals(t, v, level):
    """(rise, fall) times of every complete high pulse of v about level, in seconds."""
    t, v = waveform(t, v)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]] if len(rises) else falls[:0]
    count = min(len(rises), len(falls))
    return np.column_stack((rises[:count], falls[:count]))


def intervals(pairs, name):
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2:
        raise ValueError(f"{name} must be (rise, fall) pairs")
    if not np.all(np.isfinite(pairs)):
        raise ValueError(f"{name}: non-finite time")
    if np.any(pairs[:, 1] <= pairs[:, 0]):
        raise ValueError(f"{name}: a pulse ends before it starts")
    if np.any(pairs[1:, 0] <= pairs[:-1, 1]):
        raise ValueError(f"{name}: pulses overlap or are out of order")
    return pairs


# COUNTED EDGE

def counted_edges(clk_rises, windows):
    """The one rising clk edge inside each window; any other count raises."""
    clk_rises = edge_times(clk_rises, "clk_rises")
    windows = intervals(windows, "windows")
    edges = []
    for rise, fall in windows:
        inside = clk_rises[(clk_rises > rise) & (clk_rises < fall)]
        if len(inside) != 1:
            raise ValueError(f"window at {rise:.4e} s holds {len(inside)} rising clk edges, not 1")
        edges.append(inside[0])
    return np.array(edges)


def landings(ref_edges, edges):
    """Each edge less the last reference edge at or before it, in seconds."""
    ref_edges = edge_times(ref_edges, "ref_edges")
    edges = edge_times(edges, "edges")
    index = np.searchsorted(ref_edges, edges, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an edge comes before the first reference edge")
    return edges - ref_edges[index]


# MARGINS

def window_margins(strobes, windows):
    """Signed distance from each strobe edge to the nearer edge of the window around it.

    Positive inside a window. A strobe outside every window (a slip) reads minus
    its distance to the nearest window edge.
    """
    strobes = edge_times(strobes, "strobes")
    windows = intervals(windows, "windows")
    if len(windows) == 0:
        raise ValueError("no windows")
    margins = []
    for strobe in strobes:
        inside = (windows[:, 0] <= strobe) & (strobe <= windows[:, 1])
        if np.any(inside):
            rise, fall = windows[np.argmax(inside)]
            margins.append(min(strobe - rise, fall - strobe))
        else:
            margins.append(-np.min(np.abs(windows - strobe)))
    return np.array(margins)


def capture_margins(launches, captures):
    """Distance from each launch edge to the nearer of the capture edges either side.

    A launch needs a capture edge on both sides; one before the first or after the
    last capture edge raises.
    """
    launches = edge_times(launches, "launches")
    captures = edge_times(captures, "captures")
    after = np.searchsorted(captures, launches, side="left")
    if np.any(after == 0) or np.any(after == len(captures)):
        raise ValueError("a launch edge lies outside the capture edges")
    return np.minimum(captures[after] - launches, launches - captures[after - 1])


# RESTARTS

def restarts_per_request(requests, restarts):
    """Restart pulses from each request up to the next one (the last up to the end)."""
    requests = edge_times(requests, "requests")
    restarts = edge_times(restarts, "restarts")
    if len(requests) == 0:
        raise ValueError("no requests")
    bounds = np.append(requests, np.inf)
    return np.diff(np.searchsorted(restarts, bounds, side="left"))


def nearest(edges, times):
    """Index of the edge nearest each time."""
    edges = edge_times(edges, "edges")
    if len(edges) == 0:
        raise ValueError("no edges")
    times = np.asarray(times, dtype=float)
    after = np.clip(np.searchsorted(edges, times), 1, max(len(edges) - 1, 1))
    before = after - 1
    if len(edges) == 1:
        return np.zeros(times.shape, dtype=int)
    return np.where(np.abs(edges[after] - times) < np.abs(times - edges[before]), after, before)


def enclosing(windows, times):
    """Index of the window that holds each time, or -1 where none does."""
    windows = intervals(windows, "windows")
    times = np.asarray(times, dtype=float)
    if len(windows) == 0:
        return np.full(times.shape, -1)
    index = np.searchsorted(windows[:, 0], times, side="right") - 1
    inside = (index >= 0) & (times <= windows[np.maximum(index, 0), 1])
    return np.where(inside, index, -1)


def first_after(edges, times):
    """Index of the first edge after each time; a time with no edge after it raises."""
    edges = edge_times(edges, "edges")
    index = np.searchsorted(edges, np.asarray(times, dtype=float), side="right")
    if np.any(index >= len(edges)):
        raise ValueError("no edge after one of the times")
    return index
