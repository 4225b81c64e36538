import numpy as np

FLOOR = 0.1                # share of the step above which the remaining error enters the decay fit
MIN_FIT = 2


def recovery(response, step, floor=FLOOR):
    """First correction and decay constant of the recovery from a reference phase step.

    response holds the ring's phase after each pulse that follows the step, in the unit of step and
    positive in the step's direction, the first entry after the first pulse. The remaining error is
    the step less the response. Returns the share of the step that the first pulse corrects and the
    decay constant in reference cycles of a geometric fit to the remaining error over the leading
    cycles where it exceeds floor x the step, with the number of cycles fitted.
    """
    response = np.asarray(response, dtype=float)
    step = float(step)
    if response.ndim != 1 or len(response) < MIN_FIT:
        raise ValueError(f"a recovery of shape {response.shape}, at least {MIN_FIT} cycles needed")
    if not np.all(np.isfinite(response)) or not np.isfinite(step) or step == 0:
        raise ValueError("non-finite response or a zero step")
    remaining = 1 - response / step
    first = 1 - remaining[0]
    if not 0 < first < 2:
        raise ValueError(f"the first pulse corrects {100 * first:.1f} % of the step, which is no correction")

    above = np.flatnonzero(remaining <= floor)
    fitted = int(above[0]) if len(above) else len(remaining)
    if fitted < MIN_FIT:
        raise ValueError(f"{fitted} cycles with the remaining error above {100 * floor:.0f} % of the step, "
                         f"at least {MIN_FIT} needed")
    slope, _ = np.polyfit(np.arange(fitted), np.log(remaining[:fitted]), 1)
    if not slope < 0:
        raise ValueError("the remaining error does not decay")
    return {"first": first, "decay_cycles": -1 / slope, "fitted": fitted}


def compare(model, transistors, step, floor=FLOOR):
    """Model against transistors: relative differences of the first correction and of the decay
    constant, in percent of the transistors' figure, and the larger of the two in magnitude."""
    try:
        ours = recovery(model, step, floor)
    except ValueError as error:
        raise ValueError(f"model: {error}") from None
    try:
        theirs = recovery(transistors, step, floor)
    except ValueError as error:
        raise ValueError(f"transistors: {error}") from None
    first_pct = 100 * (ours["first"] / theirs["first"] - 1)
    decay_pct = 100 * (ours["decay_cycles"] / theirs["decay_cycles"] - 1)
    return {
        "model": ours,
        "transistors": theirs,
        "first_pct": first_pct,
        "decay_pct": decay_pct,
        "agreement_pct": max(abs(first_pct), abs(decay_pct)),
    }
