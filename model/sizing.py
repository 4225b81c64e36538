import multiprocessing
import sys

from model import lock
from model.loop import ParameterError, PlantParameters

ACQ = (6, 7, 8, 9, 10)
PULL_IN_WAIT = (8, 10, 12, 16, 20, 30)
FINE_SETTLE = (6, 8, 12)
WORKERS = 2


def job(arguments):
    path, constants, n = arguments
    worst = lock.sweep(PlantParameters.load(path), constants, [n])[n]
    return worst.lock_us, worst.lock_flag_us, len(worst.failed)


def evaluate(paths, constants, pool):
    """Worst lock and flag times at each corner for one set of constants, with the cases without a flag."""
    work = [(path, constants, n) for path in paths for n in lock.N_RANGE]
    results = pool.map(job, work)
    row = {}
    for index, path in enumerate(paths):
        chunk = results[index * len(lock.N_RANGE):(index + 1) * len(lock.N_RANGE)]
        row[path] = (max(r[0] for r in chunk), max(r[1] for r in chunk), sum(r[2] for r in chunk))
    return row


def line(constants, row, corners):
    cells = [f"{lock_us:.2f} / {flag_us:.2f} ({failed})" for lock_us, flag_us, failed in row.values()]
    worst = max(flag_us for _, flag_us, _ in row.values())
    return (f"| {constants.acq} | {constants.pull_in_wait} | {constants.fine_settle} | " + " | ".join(cells)
            + f" | {worst:.2f} |")


def better(best, row, constants):
    """Keeps the constants with the earliest worst flag; a later flag by under 0.1 us keeps the smaller step."""
    score = max(flag for _, flag, _ in row.values())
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
    print("| ACQ | pull-in wait | fine settle | " + " | ".join(f"{c} lock / flag us (no flag)" for c in corners)
          + " | worst flag us |")
    print("|" + "---|" * (4 + len(corners)))
    chosen, best = lock.Constants(), None
    with multiprocessing.Pool(WORKERS) as pool:
        for wait in PULL_IN_WAIT:
            for acq in ACQ:
                constants = lock.with_constants(chosen, acq=acq, pull_in_wait=wait)
                row = evaluate(paths, constants, pool)
                print(line(constants, row, corners), flush=True)
                best = better(best, row, constants)
        chosen = best[1]
        for settle in FINE_SETTLE:
            if settle == chosen.fine_settle:
                continue
            constants = lock.with_constants(chosen, fine_settle=settle)
            row = evaluate(paths, constants, pool)
            print(line(constants, row, corners), flush=True)
            best = better(best, row, constants)
        chosen = best[1]
    print(f"chosen: ACQ {chosen.acq}, pull-in wait {chosen.pull_in_wait}, fine settle {chosen.fine_settle}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
