import math
import multiprocessing
import pathlib
import re
import sys

from model import lock, loop
from model import twin as logic
from model.loop import ParameterError, PlantParameters

ACQ = (6, 7, 8, 9, 10)
PULL_IN_WAIT = (8, 10, 12, 16, 20, 30)
FINE_SETTLE = (5, 6, 8)
RTL_ALIGN = logic.ALIGN_PULSE
# Alignment on a later pulse is not a parameter of the logic. The rows that try it set the twin's
# module constant in this process only, and are marked as such.
LATER_ALIGN = ((12, 12), (12, 16), (16, 16))      # align pulse and pull-in wait
LATER_ACQ = (9, 10)
TARGET_RESIDUALS = (0, 2)  # residuals around an aim one count further above 28N
LIMIT_US = 15.0
WORKERS = 2

TABLE_TARGET_KHZ = 300.0
TABLE_SPREAD = 1.5         # widest ratio of steps on one band that 240 to 360 kHz can hold
TABLE_TOP = 63             # six bits
RING_FIGURE = re.compile(r"^f_b(\d\d)_(lo|hi)_mhz = (\S+)$")


# FINAL GEAR BY BAND
# Every band whose DAC reaches N x 50 MHz at a corner gets the step that gives the target bandwidth
# there, from the DAC's step in % at that frequency (the band's ends from the ring bench) and the
# pull's slope at the corner. A band reached at two corners takes the geometric middle of their
# steps, and a band reached at none is interpolated between its neighbours.

def read_ring_bands(path):
    """Band ends in Hz from the figures of a ring bench log: band -> (code 0, code 1023)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    ends = {}
    for line in path.read_text().splitlines():
        match = RING_FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[3])
        except ValueError:
            raise ParameterError(f"{path}: garbled figure {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{path}: {line.strip()!r} is not a frequency")
        ends.setdefault(int(match[1]), {})[match[2]] = value * 1e6
    missing = [band for band in range(loop.BANDS) if set(ends.get(band, {})) != {"lo", "hi"}]
    if missing:
        raise ParameterError(f"{path}: no f_bXX_lo_mhz and f_bXX_hi_mhz for bands {missing}")
    return {band: (ends[band]["lo"], ends[band]["hi"]) for band in range(loop.BANDS)}


def band_needs(ring_bands, plants, noise=lock.TABLE_NOISE, target_khz=TABLE_TARGET_KHZ):
    """Step in accumulator units that each (band, corner, N) needs: band -> [(step, corner, n)]."""
    needs = {}
    for corner, bands in ring_bands.items():
        parameters = plants[corner]
        for n in loop.N_RANGE:
            frequency = n * loop.F_REF
            slope = parameters.curve.slope(loop.Plant(parameters, n).zero_share())
            for band, (low, high) in bands.items():
                if not low <= frequency <= high:
                    continue
                lsb_pct = (high - low) / loop.DAC_TOP / frequency * 100
                unit = lock.track_bandwidth(lsb_pct, slope, 1, noise) / 1e3
                needs.setdefault(band, []).append((target_khz / unit, corner, n))
    return needs


def band_table(needs):
    """Entries at GAIN = 4 for every band, and the bands whose steps spread past TABLE_SPREAD."""
    if not needs:
        raise ParameterError("no band reaches any N at any corner")
    middle = {band: math.sqrt(min(s for s, _, _ in rows) * max(s for s, _, _ in rows))
              for band, rows in needs.items()}
    known = sorted(middle)
    table = []
    for band in range(loop.BANDS):
        below = [b for b in known if b <= band]
        above = [b for b in known if b >= band]
        if not below or not above:
            value = middle[above[0] if above else below[-1]]
        elif below[-1] == above[0]:
            value = middle[band]
        else:
            first, second = below[-1], above[0]
            share = (band - first) / (second - first)
            value = math.exp(math.log(middle[first]) * (1 - share) + math.log(middle[second]) * share)
        table.append(min(max(round(value), 1), TABLE_TOP))
    spread = {band: max(s for s, _, _ in rows) / min(s for s, _, _ in rows) for band, rows in needs.items()}
    return table, {band: ratio for band, ratio in spread.items() if ratio > TABLE_SPREAD}


def print_table(ring_logs, plant_paths):
    plants = {}
    for path in plant_paths:
        parameters = PlantParameters.load(path)
        plants[parameters.corner] = parameters
    ring_bands = {}
    for corner, path in ring_logs.items():
        if corner not in plants:
            raise ParameterError(f"no plant file for corner {corner}")
        ring_bands[corner] = read_ring_bands(path)
    needs = band_needs(ring_bands, plants)
    table, wide = band_table(needs)
    for band in range(loop.BANDS):
        rows = ", ".join(f"{corner} N = {n} {step:.1f}" for step, corner, n in sorted(needs.get(band, []),
                                                                                  key=lambda r: r[1:]))
        print(f"band {band:2d}: {table[band]:2d}" + (f" ({rows})" if rows else " (interpolated)"))
    print("FINAL_STEP = (" + ", ".join(str(value) for value in table) + ")")
    for band, ratio in wide.items():
        print(f"band {band}: steps spread {ratio:.2f} times, over the {TABLE_SPREAD:g} that one entry can hold")
    return table, wide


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
    # logic's own constants alone; --table CORNER=RING_LOG ... sizes the final gear's table by band
    if "--table" in arguments:
        logs = dict(a.split("=", 1) for a in arguments if "=" in a)
        plant_paths = [a for a in arguments if a != "--table" and "=" not in a]
        if not logs or not plant_paths:
            print("usage: python3 -m model.sizing --table CORNER=RING_LOG ... PLANT_JSON ...", file=sys.stderr)
            return 2
        try:
            _, wide = print_table(logs, plant_paths)
        except ParameterError as error:
            print(f"model-sizing: {error}", file=sys.stderr)
            return 1
        return 1 if wide else 0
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
