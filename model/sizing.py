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
LATER_ALIGN = ((12, 12), (12, 16), (16, 16))      # align pulse and pull-in wait
LATER_ACQ = (9, 10)
TARGET_RESIDUALS = (0, 2)  # residuals around an aim one count further above 16N
LIMIT_US = 15.0
WORKERS = 2


def job(arguments):
    path, constants, align, residuals, n = arguments
    logic.ALIGN_PULSE = align
    worst = lock.sweep(PlantParameters.load(path), constants, [n], residuals=residuals)[n]
    return worst.lock_us, worst.lock_flag_us, len(worst.failed)


def evaluate(paths, constants, align, pool, residuals=lock.RESIDUALS):
    """Worst lock and flag times at each corner for one set of constants, with the cases without a flag."""
    work = [(path, constants, align, residuals, n) for path in paths for n in lock.N_RANGE]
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


def score(row):
    """Corners whose flag misses the limit first, then the worst flag over the corners that meet it."""
    missed = sum(flag > LIMIT_US for _, flag, _ in row)
    met = [flag for _, flag, _ in row if flag <= LIMIT_US]
    return missed, max(met, default=0.0)


def better(best, row, constants, align=RTL_ALIGN):
    """Keeps the better score; a later flag by under 0.1 us keeps the smaller step."""
    new = score(row)
    if best is None or new[0] < best[0][0]:
        return new, constants, align
    if new[0] == best[0][0] and (new[1] < best[0][1] - 0.1
                                 or (new[1] < best[0][1] + 0.1 and constants.acq < best[1].acq)):
        return new, constants, align
    return best


def report(label, best):
    (missed, worst), constants, align = best
    print(f"best with {label}: align pulse {align}, ACQ {constants.acq}, pull-in wait {constants.pull_in_wait}, "
          f"fine settle {constants.fine_settle}; {missed} corners miss {LIMIT_US:g} us, worst flag of the others "
          f"{worst:.2f} us", flush=True)


def job_current(arguments):
    path, n = arguments
    worst = lock.sweep(PlantParameters.load(path), lock.Constants(), [n])[n]
    return worst.lock_us, worst.lock_flag_us, len(worst.failed), worst.flag_case, lock.milestones(worst.flag_run)


def current(paths, corners, pool):
    """The logic's own constants at every corner and N, with the cycle of each step of the latest flag."""
    constants = lock.Constants()
    print(f"logic as built: ACQ {constants.acq}, pull-in wait {constants.pull_in_wait}, fine settle "
          f"{constants.fine_settle}, align pulse {RTL_ALIGN}, aim {constants.fine_offset}/16 count, "
          f"{constants.acq_reversals} held reversals")
    work = [(path, n) for path in paths for n in lock.N_RANGE]
    results = pool.map(job_current, work)
    for (path, n), (lock_us, flag_us, failed, case, steps) in zip(work, results):
        corner = corners[paths.index(path)]
        print(f"{corner} N = {n}: lock {lock_us:.2f} us, flag {flag_us:.2f} us, {failed} runs without a flag; "
              f"latest flag from {lock.describe(case)}: " + ", ".join(
                  f"{name.replace('_', ' ')} {cycle}" for name, cycle in steps.items() if cycle is not None), flush=True)
    return 0


def main(arguments):
    # --later skips the grid with the RTL's alignment, which takes about an hour; --current runs the
    # logic's own constants alone
    later_only = "--later" in arguments
    only_current = "--current" in arguments
    paths = [a for a in arguments if a not in ("--later", "--current")]
    if not paths:
        print("usage: python3 -m model.sizing PLANT_JSON ...", file=sys.stderr)
        return 2
    try:
        corners = [PlantParameters.load(path).corner for path in paths]
    except ParameterError as error:
        print(f"model-sizing: {error}", file=sys.stderr)
        return 1
    if only_current:
        with multiprocessing.Pool(WORKERS) as pool:
            return current(paths, corners, pool)
    print("| ACQ | pull-in wait | fine settle | align pulse | "
          + " | ".join(f"{c} lock / flag us (runs without a flag)" for c in corners) + " | worst flag us |")
    print("|" + "---|" * (5 + len(corners)))
    best = None
    with multiprocessing.Pool(WORKERS) as pool:
        # the logic as it is, with its own alignment
        for wait in () if later_only else PULL_IN_WAIT:
            for acq in ACQ:
                constants = lock.with_constants(lock.Constants(), acq=acq, pull_in_wait=wait)
                row = evaluate(paths, constants, RTL_ALIGN, pool)
                print(line(constants, RTL_ALIGN, row), flush=True)
                best = better(best, row, constants)
        if not later_only:
            for settle in FINE_SETTLE:
                constants = lock.with_constants(best[1], fine_settle=settle)
                row = evaluate(paths, constants, RTL_ALIGN, pool)
                print(line(constants, RTL_ALIGN, row), flush=True)
                best = better(best, row, constants)
            report("the RTL's alignment", best)

        # a later alignment, tried on the twin only
        later = None
        for align, wait in LATER_ALIGN:
            for acq in LATER_ACQ:
                for settle in (lock.Constants().fine_settle, 8):
                    constants = lock.with_constants(lock.Constants(), acq=acq, pull_in_wait=wait,
                                                    fine_settle=settle)
                    row = evaluate(paths, constants, align, pool)
                    print(line(constants, align, row), flush=True)
                    later = better(later, row, constants, align)
        report("a later alignment", later)

        # the same with the fine search aimed one count further fast, so that its residual lies on the delay side
        _, constants, align = later
        row = evaluate(paths, constants, align, pool, TARGET_RESIDUALS)
        print(line(constants, align, row) + " residuals 0 and +2 counts", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
