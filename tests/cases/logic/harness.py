import bisect
import math


# COUNTER AGAINST THE RING
def edges_between(div4_rising, start, stop):
    """div4 rising edges after start, up to and including stop (ps, div4_rising sorted)."""
    if stop < start:
        raise ValueError(f"stop {stop} ps lies before start {start} ps")
    return bisect.bisect_right(div4_rising, stop) - bisect.bisect_right(div4_rising, start)


def count_agrees(count, edges):
    # the two-flop synchroniser of the gate moves each end by up to one div4 period
    return abs(count - edges) <= 1


# PHASE SETTLING
def settled_from(phases_ps, tolerance_ps):
    """First index from which every phase error stays within tolerance of the last one."""
    if not phases_ps:
        raise ValueError("no phase error to judge")
    if any(not math.isfinite(phase) for phase in phases_ps):
        raise ValueError("a phase error is not a number")
    final = phases_ps[-1]
    index = len(phases_ps) - 1
    while index > 0 and abs(phases_ps[index - 1] - final) <= tolerance_ps:
        index -= 1
    return index


# DAC PRESETS
def torn(code, old, new):
    """A code made of one byte of each preset, that is neither preset itself."""
    mixed = {(old & 0x300) | (new & 0xFF), (new & 0x300) | (old & 0xFF)}
    return code in mixed and code not in (old, new)

