import numpy as np

from measure import pull
from measure.waveform import edge_times

# sides of the detector's zero against the two decks' settled phases
BETWEEN = 0
BELOW_BOTH = -1
ABOVE_BOTH = 1
REVERSED = 2


# SETTLED PHASE

def settled_pulses(rises, falls, pulses, period_guess, settle, guard):
    """Phase and shift of each pulse of a locked deck, as the pull deck reads them.

    The ring's free-running crossings in the gap ahead of each pulse are extrapolated to it:
    the phase is the pulse centre less the ring's last rising crossing, and the shift is the
    move that the pulse leaves on the ring's phase (positive when it delays the ring). The
    first pulse only anchors the gap after it. Phases are kept within half a period of their
    circular mean, which lies within half a period of the crossing, so a deck settled near the
    crossing reads slightly negative phases rather than nearly a period. Returns phase, shift
    (seconds, one a pulse after the first), the fitted period and the worst fit residual.
    """
    pulses = edge_times(pulses, "pulses")
    if len(pulses) < 3:
        raise ValueError(f"{len(pulses)} pulses, at least 3 needed")
    anchors, period, _, residual = pull.segment_phases(rises, falls, pulses[1:], period_guess, settle, guard,
                                                       pulses[0] + settle)
    phase, shift = pull.pull_points(anchors, pulses[1:], period)
    # phases near the crossing stay on one side of it, around their circular mean
    centre = pull.wrap(period * np.angle(np.mean(np.exp(2j * np.pi * phase / period))) / (2 * np.pi), period)
    return centre + pull.wrap(phase - centre, period), shift, period, residual


def deck_sign(early, late):
    """+1 when every decision read early, -1 when every one read late, 0 for both signs."""
    if early < 0 or late < 0 or early + late == 0:
        raise ValueError(f"{early} early and {late} late decisions, at least one needed")
    return 1 if late == 0 else -1 if early == 0 else 0


# DETECTOR ZERO

def detector_zero(above, below):
    """The detector's zero from two locked decks, one fast and one slow.

    above and below hold each deck's median phase and shift (seconds) and the sign of its
    decisions (deck_sign). The lock point is where the shift, interpolated between the decks,
    is zero. The zero lies between the phases when the fast deck reads early and the slow
    deck late, at a deck's own phase when its decisions hold both signs, and beyond both when
    they read one sign: below both when both read early, above when both read late. Returns
    the lock point, the slope of shift against phase, the zero less the lock point (the
    nearer deck's phase when it is only a bound) and its side.
    """
    span = above["phase"] - below["phase"]
    rise = above["shift"] - below["shift"]
    if not rise > 0:
        raise ValueError(f"the fast deck's shift ({above['shift']:.3e} s) is not above the slow deck's "
                         f"({below['shift']:.3e} s)")
    if not span > 0:
        raise ValueError(f"the fast deck's phase ({above['phase']:.3e} s) is not after the slow deck's "
                         f"({below['phase']:.3e} s)")
    lock = below["phase"] - below["shift"] * span / rise
    signs = (above["sign"], below["sign"])
    if signs == (1, -1):
        zero, side = (above["phase"] + below["phase"]) / 2, BETWEEN
    elif signs == (-1, 1):
        zero, side = (above["phase"] + below["phase"]) / 2, REVERSED
    elif above["sign"] == 0 or below["sign"] == 0:
        mixed = [deck["phase"] for deck in (above, below) if deck["sign"] == 0]
        zero, side = float(np.mean(mixed)), BETWEEN
    elif signs == (1, 1):
        zero, side = below["phase"], BELOW_BOTH
    else:
        zero, side = above["phase"], ABOVE_BOTH
    return {"lock_s": lock, "beta": rise / span, "zero_s": zero - lock, "side": side}


# SLOW NODES

def cycle_means(t, v, edges):
    """Mean of v over each interval between successive edges."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    edges = edge_times(edges, "edges")
    if len(edges) < 2:
        raise ValueError("at least two edges needed")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("the edges run outside the data")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    at = np.interp(edges, t, area)
    return np.diff(at) / np.diff(edges)


def drift(means):
    """Change of a per-cycle mean across the cycles, from a straight-line fit, and the largest
    departure from that line."""
    means = np.asarray(means, dtype=float)
    if len(means) < 3 or not np.all(np.isfinite(means)):
        raise ValueError(f"{len(means)} cycle means, at least 3 finite ones needed")
    index = np.arange(len(means))
    slope, intercept = np.polyfit(index, means, 1)
    return float(slope * (len(means) - 1)), float(np.max(np.abs(means - (slope * index + intercept))))


# PHASE SWEEP

def decision_kick(phase, shift, early):
    """Straight-line pull with a step between the two decisions: shift = beta (phase - lock) + kick early.

    phase and shift are each pulse's, early its own decision (1 early, 0 late). Returns beta, the
    lock point of the pulses that read late and the kick (seconds), the extra shift that a pulse
    leaves when it reads early; a kick that delays the ring after an early decision is positive.
    """
    phase = np.asarray(phase, dtype=float)
    shift = np.asarray(shift, dtype=float)
    early = np.asarray(early)
    if not (phase.shape == shift.shape == early.shape) or phase.ndim != 1:
        raise ValueError("phase, shift and early must be 1-D arrays of one length")
    if not np.all(np.isin(early, (0, 1))):
        raise ValueError("early must hold only 0 and 1")
    if np.count_nonzero(early == 1) < 2 or np.count_nonzero(early == 0) < 2:
        raise ValueError("at least two pulses of each decision needed")
    # in picoseconds, so the fit stays well conditioned
    matrix = np.stack([np.ones_like(phase), phase * 1e12, early.astype(float)], axis=1)
    (intercept, beta, kick), *_ = np.linalg.lstsq(matrix, shift * 1e12, rcond=None)
    if not beta > 0:
        raise ValueError(f"the shift falls with phase (slope {beta:.3g})")
    return float(beta), float(-intercept / beta) * 1e-12, float(kick) * 1e-12
