import numpy as np

DECAY_FLOOR = 0.1          # share of the step above which the remaining error enters the decay fit
MIN_FIT = 2


def remaining_error(response, step):
    """Remaining error after each pulse as a share of the step, from the ring's phase after each pulse
    that follows a reference phase step (the unit of step, positive in its direction)."""
    response = np.asarray(response, dtype=float)
    step = float(step)
    if response.ndim != 1 or len(response) < MIN_FIT:
        raise ValueError(f"a recovery of shape {response.shape}, at least {MIN_FIT} cycles needed")
    if not np.all(np.isfinite(response)) or not np.isfinite(step) or step == 0:
        raise ValueError("non-finite response or a zero step")
    return 1 - response / step


def recovery(response, step, floor):
    """First correction, summed residual and, where it can be fitted, the decay constant of the
    recovery from a reference phase step.

    The first correction is the share of the step that the first pulse takes back. The summed residual
    adds the magnitude of the remaining error over every cycle given, each cycle's at least floor (the
    ring's own drift in a cycle, as a share of the step), so an overshoot adds to it and what lies within
    the drift counts the same in any recovery. The decay constant, in reference cycles, is a geometric
    fit over the leading cycles whose remaining error exceeds a tenth of the step, and is None where
    fewer than two do, as in a recovery that one pulse finishes or overshoots.
    """
    remaining = remaining_error(response, step)
    floor = float(floor)
    if not np.isfinite(floor) or not 0 <= floor < 1:
        raise ValueError(f"floor {floor} must lie from 0 to under 1 of the step")
    first = 1 - remaining[0]
    if not 0 < first < 2:
        raise ValueError(f"the first pulse corrects {100 * first:.1f} % of the step, which is no correction")
    residual = float(np.sum(np.maximum(np.abs(remaining), floor)))

    below = np.flatnonzero(remaining <= DECAY_FLOOR)
    fitted = int(below[0]) if len(below) else len(remaining)
    decay = None
    if fitted >= MIN_FIT:
        slope, _ = np.polyfit(np.arange(fitted), np.log(remaining[:fitted]), 1)
        if not slope < 0:
            raise ValueError("the remaining error does not decay")
        decay = -1 / slope
    return {"first": float(first), "residual": residual, "decay_cycles": decay, "fitted": fitted,
            "overshoot": float(max(0.0, -np.min(remaining)))}


def compare(model, transistors, step, floor):
    """Model against transistors: relative differences of the first correction, of the summed residual
    and, where both recoveries can be fitted, of the decay constant, in percent of the transistors'
    figure, and the largest of them in magnitude."""
    try:
        ours = recovery(model, step, floor)
    except ValueError as error:
        raise ValueError(f"model: {error}") from None
    try:
        theirs = recovery(transistors, step, floor)
    except ValueError as error:
        raise ValueError(f"transistors: {error}") from None
    differences = {"first_pct": 100 * (ours["first"] / theirs["first"] - 1),
                   "residual_pct": 100 * (ours["residual"] / theirs["residual"] - 1)}
    if ours["decay_cycles"] is not None and theirs["decay_cycles"] is not None:
        differences["decay_pct"] = 100 * (ours["decay_cycles"] / theirs["decay_cycles"] - 1)
    return {"model": ours, "transistors": theirs, **differences,
            "agreement_pct": max(abs(value) for value in differences.values())}
