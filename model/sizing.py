import multiprocessing
import sys

from model import lock
from model import twin as logic
from model.loop import ParameterError, PlantParameters

ACQ = (6, 7, 8, 9, 10)
PULL_IN_WAIT = (8, 10, 12, 16, 20, 30)
FINE_SETTLE = (6, 8)
RTL_ALIGN = logic.ALIGN_PULSE
# Alignment on a later pulse is not a parameter of the logic. The rows that try it set the twin's
# module constant in this process only, and are marked as such.
LATER_ALIGN = (12, 16)
WORKERS = 2


def job(arguments):
    path, constants, align, n = arguments
    logic.ALIGN_PULSE = align
    worst = lock.sweep(PlantParameters.load(path), constants, [n])[n]
    return worst.lock_us, worst.lock_flag_us, len(worst.failed)


def evaluate(paths, constants, align, pool):
    """Worst lock and flag times at each corner for one set of constants, with the cases without a flag."""
    work = [(path, constants, align, n) for path in paths for n in lock.N_RANGE]
    results = pool.map(job, work)
    size = len(lock.N_RANGE)
    return [(max(r[0] for r in chunk), max(r[1] for r in chunk), sum(r[2] for r in chunk))
            for chunk in (results[k * size:(k + 1) * size] for k in range(len(paths)))]


def line(constants, align, row):
    cells = [f"{lock_us:.2f} / {flag_us:.2f} ({failed})" for lock_us, flag_us, failed in row]
    worst = max(flag_us for _, flag_us, _ in row)
    marked = f"{align}" if align == RTL_ALIGN else f"{align} (not in the RTL)"
    return (f"| {constants.acq} | {constants.pull_in_wait} | {constants.fine_settle} | {marked} | "
            + " | ".join(cells) + f" | {worst:.2f} |")


def better(best, row, constants):
    """Keeps the constants with the earliest worst flag; a later flag by under 0.1 us keeps the smaller step."""
    score = max(flag for _, flag, _ in row)
    if best is None or score < best[0] - 0.1 or (score < best[0] + 0.1 and constants.acq < best[1].acq):
        return score, constants
    return best


def main(paths):
    if not paths:
        print("usage: python3 -m model.sizing PLANT_JSON ...", file=sys.stderr)
        return 2
    try:
        corners = [PlantParameters.load(path).corner for path in paths]
    except ParameterError as error:
        print(f"model-sizing: {error}", file=sys.stderr)
        return 1
    print("| ACQ | pull-in wait | fine settle | align pulse | "
          + " | ".join(f"{c} lock / flag us (runs without a flag)" for c in corners) + " | worst flag us |")
    print("|" + "---|" * (5 + len(corners)))
    best = None
    with multiprocessing.Pool(WORKERS) as pool:
        # the logic as it is, with its own alignment
        for wait in PULL_IN_WAIT:
            for acq in ACQ:
                constants = lock.with_constants(lock.Constants(), acq=acq, pull_in_wait=wait)
                row = evaluate(paths, constants, RTL_ALIGN, pool)
                print(line(constants, RTL_ALIGN, row), flush=True)
                best = better(best, row, constants)
        chosen = best[1]
        for settle in FINE_SETTLE:
            constants = lock.with_constants(chosen, fine_settle=settle)
            row = evaluate(paths, constants, RTL_ALIGN, pool)
            print(line(constants, RTL_ALIGN, row), flush=True)
            best = better(best, row, constants)
        chosen = best[1]
        print(f"chosen with the RTL's alignment: ACQ {chosen.acq}, pull-in wait {chosen.pull_in_wait}, "
              f"fine settle {chosen.fine_settle}, worst flag {best[0]:.2f} us")

        # a later alignment, tried on the twin only
        later = None
        for align in LATER_ALIGN:
            for wait in (w for w in PULL_IN_WAIT if align <= w <= 20):
                for acq in (8, 9, 10):
                    for settle in (chosen.fine_settle, min(FINE_SETTLE)):
                        constants = lock.with_constants(lock.Constants(), acq=acq, pull_in_wait=wait,
                                                        fine_settle=settle)
                        row = evaluate(paths, constants, align, pool)
                        print(line(constants, align, row), flush=True)
                        score = max(flag for _, flag, _ in row)
                        if later is None or score < later[0] - 0.05:
                            later = (score, constants, align)
    if later:
        score, constants, align = later
        print(f"best with a later alignment: align pulse {align}, ACQ {constants.acq}, pull-in wait "
              f"{constants.pull_in_wait}, fine settle {constants.fine_settle}, worst flag {score:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
