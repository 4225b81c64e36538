#!/usr/bin/env python3
import json
import math
import os
import resource
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import deck
import noise
import pull
import ring
from deck import BenchError, log
from model import jitter, lock, loop

NS = loop.N_RANGE
RING_CYCLES = (6, 8)       # settling and measured cycles of each ring run, two fewer than the ring bench's
BAND_STEP = 0.035          # rough share of frequency from one band to the next, for step sizes only
GUESS_MARGIN = 1.15
# Band 16 at mid code runs at about 590 MHz at ss, 803 at tt and 1069 at ff. A run sized for a guess g
# measures 0.66 g to g without a rerun, so ss takes a first guess of its own.
FIRST_GUESS = {"ss": 0.65e9}
FIRST_GUESS_OTHER = 1.1e9
TRACK_TARGET_KHZ = 300.0
# Ring points of one batch run in up to this many ngspice processes side by side. The pull deck and the
# reference noise deck run beside the search, and K_vreg, the DAC step and the ring noise deck side by
# side once the settle points are known. CPU time is the same; the bench's wall time is what a circuit
# fault's three reruns wait for.
PROCESSES = ring.PROCESSES
# BENCH_PROCESSES below 4 also runs K_vreg, the DAC step and the ring noise deck in turn, since each can start
# two processes
SIDE_BY_SIDE = 5 if PROCESSES >= 4 else max(1, PROCESSES // 2)
PLANT_FILE = "plant.json"
PN_OFFSET = 1e6
SLOW_GROUPS = ("bias", "dac", "regulator")
DEVICES_LOGGED = 8
JITTER_FILE = "jitter.json"


# ring core power (W) from VREG at each measured point, for the figure of merit
CORE_POWER = {}


class Missing(Exception):
    def __init__(self, band, code):
        super().__init__(f"band {band}, code {code} not measured yet")
        self.point = (band, code)


def missing(band, code):
    raise Missing(band, code)


# RING DECKS
# The ring bench's deck with the codes through kit inverters on VREG, as the logic drives them.

def guess(table, band, code, corner=None):
    if not table.points:
        return FIRST_GUESS.get(corner, FIRST_GUESS_OTHER)
    nearest = min(table.points, key=lambda b: (abs(b - band), b))
    rows = table.points[nearest]
    closest = min(rows, key=lambda c: abs(c - code))
    return rows[closest] * (1 + BAND_STEP * (band - nearest) + 0.1 * (code - closest) / loop.DAC_TOP) * GUESS_MARGIN


def measure_points(cfg, table, points, name):
    runs = [(f"m_b{band:02d}_c{code:04d}", ring.settings(cfg, band, code, kit_drive=True),
             guess(table, band, code, cfg["corner"]))
            for band, code in points]
    waves = ring.run_shared(cfg, name, runs, kit_drive=True, cycles=RING_CYCLES, processes=PROCESSES)
    for (band, code), (label, _, _) in zip(points, runs):
        table.add(band, code, waves[label]["f"])
        CORE_POWER[(band, code)] = waves[label]["current"] * waves[label]["vreg"]
        log(f"ring at band {band:2d}, code {code:4d}: {waves[label]['f'] / 1e6:.3f} MHz")
    return [waves[label]["f"] for label, _, _ in runs]


# SETTLE POINTS
# The sequencer runs from power-up to TRACK at every N. Each ring point it needs stops the runs that
# need it, and the points are measured in one deck before the runs start again.

def search(cfg, parameters):
    entries, batch = {}, 0
    while True:
        wanted = set()
        for n in NS:
            if n in entries:
                continue
            try:
                result = lock.run(parameters, n, stop_at_track=True)
            except Missing as need:
                wanted.add(need.point)
                continue
            entries[n] = result.track_entry
            if result.track_entry is None:
                log(f"N = {n}: the sequencer did not reach TRACK (cal_fail {int(result.cal_fail)})")
        if not wanted:
            return entries
        batch += 1
        measure_points(cfg, parameters.table, sorted(wanted), f"search{batch}")


def settle_points(cfg, table, entries):
    points, runs = {}, []
    for n, entry in entries.items():
        if entry is None:
            continue
        band = entry[0]
        f_low, f_high = table.points[band][0], table.points[band][loop.DAC_TOP]
        code = ring.settle_point({band: (f_low, f_high)}, n)[1]
        points[n] = (band, ring.slope_codes(code))
        runs += [(band, c) for c in ring.slope_codes(code) if c not in table.points[band]]
    if runs:
        measure_points(cfg, table, sorted(set(runs)), "settle")
    settle = {}
    for n, (band, (low, high)) in points.items():
        f_low, f_high = table.points[band][low], table.points[band][high]
        share = ring.lsb_share(f_low, f_high, high - low)
        code = low + (n * deck.F_REF - f_low) / (f_high - f_low) * (high - low)
        settle[n] = {"band": band, "code": float(code), "lsb_pct": share}
        log(f"N = {n}: settles in band {band} at code {code:.1f}, {share:.5f} % a code over {low} to {high}")
    return settle


def core_power(point):
    """Ring core power from VREG at a settle point, the mean of the measured codes either side of it."""
    codes = sorted(code for band, code in CORE_POWER if band == point["band"])
    below = [code for code in codes if code <= point["code"]]
    above = [code for code in codes if code >= point["code"]]
    if not below or not above:
        raise BenchError(f"band {point['band']}: no measured power either side of code {point['code']:.1f}")
    return 0.5 * (CORE_POWER[(point["band"], below[-1])] + CORE_POWER[(point["band"], above[0])])


def vreg_sensitivity(cfg, band, code):
    runs = []
    for index, vreg in enumerate((1.5 - ring.VREG_STEP / 2, 1.5 + ring.VREG_STEP / 2)):
        runs.append((f"kvreg_{index}", ring.settings(cfg, band, code, kit_drive=True) + [f"alter vreg dc = {vreg:g}"],
                     deck.F_REF * 16 * 1.2))
    waves = ring.run_shared(cfg, "kvreg", runs, ideal_vreg=True, kit_drive=True, cycles=RING_CYCLES)
    low, high = waves["kvreg_0"]["f"], waves["kvreg_1"]["f"]
    return (high - low) / (0.5 * (high + low)) / ring.VREG_STEP


# DAC STEP
def dac_lag(cfg, band, code):
    path = ring.dac_path(cfg, band, code)
    if path["step_pct_per_code"] <= 0:
        raise BenchError("DAC step: the ring slowed down for a higher code")
    return {key: path[key] for key in ("delay_cycles", "tau_cycles", "direct_share", "wrong_way_share", "step_at_ns")}


# PULL
def pull_at_null(cfg):
    """The pull deck at the band table's null for N = 16, where the loop bench runs the same deck, so
    that the model and the comparison read one curve."""
    null = deck.find_null(cfg, pull.N)
    log(f"pull deck at the band table's null: band {null['band']}, code {null['code']}")
    return pull.run_pull(cfg, null["band"], null["code"])


# MODEL
def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return deck.cpu_minutes() + (usage.ru_utime + usage.ru_stime) / 60


# JITTER
# The ring's own devices act through its impulse sensitivity, the bias, DAC and regulator through the
# ring's sensitivity to its bias inputs, the reference path on the pulse's timing and the output path on
# the output's edges (benches/noise.py). The sampled loop shapes the ring's and the reference's noise.

def noise_point(settle, n):
    point = settle.get(n)
    if point is None:
        raise BenchError(f"N = {n} has no settle point, so the ring's noise has no operating point")
    return point["band"], int(round(point["code"]))


def ring_noise(cfg, settle, n):
    band, code = noise_point(settle, n)
    return noise.ring_noise(cfg, band, code, n)


def estimate_jitter(cfg, parameters, n, ring_run, reference_run):
    """The jitter figures and the timing noise at the detector, or none of them when the estimate fails."""
    try:
        return jitter_figures(cfg, parameters, n, ring_run.result(), reference_run.result())
    except Exception as error:
        # The lock rows do not depend on the estimate, so a failed noise deck or a loop that slips under
        # the estimated noise leaves them printed. The jitter and tracking bandwidth rows get no figure
        # and fail. An error that is not a bench's own keeps its traceback in the log.
        if not isinstance(error, (BenchError, jitter.NoiseError)):
            log("".join(traceback.format_exception(error)).rstrip())
        log(f"jitter estimate at N = {n} failed ({type(error).__name__}: {error}); the bench prints no jitter "
            "figures and no tracking bandwidth, so those rows fail")
        return {}, None


def jitter_figures(cfg, parameters, n, ring_part, reference_part):
    frequency = ring_part["frequency"]
    rates = {name: jitter.log_interpolator(frequency, density) for name, density in ring_part["rate"].items()}
    reference = jitter.log_interpolator(reference_part["frequency"], reference_part["density"])
    output = jitter.log_interpolator(frequency, ring_part["output"])
    result = jitter.estimate(parameters, n, rates, reference, output, 1 / ring_part["period"])

    figures = {"jitter_rms_ps": result["total"] * 1e12, "jitter_n": n,
               "detector_timing_ps": result["detector_rms"] * 1e12}
    for name, value in result["by_source"].items():
        figures[f"jitter_{name}_ps"] = value * 1e12
    total_rate = sum(ring_part["rate"].values())
    carrier = 1 / ring_part["period"]
    for offset in (1e5, 1e6, 1e7):
        figures[f"free_running_dbc_hz_{offset / 1e6:g}meg"] = float(jitter.free_running_phase_noise(
            lambda f: np.interp(f, frequency, total_rate), [offset], carrier)[0])
    figures["ring_flicker_corner_mhz"] = jitter.flicker_corner(frequency, ring_part["rate"]["ring"]) / 1e6
    figures["pn_1mhz_dbc"] = figures["free_running_dbc_hz_1meg"]
    power = core_power(parameters.settle[n])
    figures["ring_core_mw"] = power * 1e3
    figures["fom_db"] = jitter.figure_of_merit(carrier, PN_OFFSET, figures["pn_1mhz_dbc"], power)
    log(f"free-running ring at {carrier / 1e6:.1f} MHz, every source: L(1 MHz) {figures['pn_1mhz_dbc']:.1f} dBc/Hz, "
        f"ring core {power * 1e3:.3f} mW from VREG, figure of merit {figures['fom_db']:.1f} dB")
    figures.update(node_figures(ring_part, rates, result))
    for node, value in ring_part["sensitivity"].items():
        figures[f"rate_per_v_{node}"] = value
    if ring_part["check"] is not None:
        figures[f"rate_per_v_{noise.CHECK_NODE}_transient"] = ring_part["check"]
    figures["rate_per_v_vreg_with_bias"] = ring_part["vreg_rate"]
    carrier = n * deck.F_REF
    record = {"note": f"model bench (benches/model.py) at corner {cfg['corner']}, schematic, N = {n}; an estimate "
                      "from .noise and impulse sensitivity through the sampled loop model",
              "carrier_hz": carrier, "jitter_ps": {name: value * 1e12 for name, value in result["by_source"].items()},
              "total_ps": result["total"] * 1e12, "pn_1mhz_dbc": figures["pn_1mhz_dbc"], "fom_db": figures["fom_db"],
              "ring_core_mw": figures["ring_core_mw"],
              "free_running": {"frequency_hz": list(map(float, frequency)),
                               "dbc_hz": list(map(float, jitter.free_running_phase_noise(
                                   lambda f: np.interp(f, frequency, total_rate), frequency, carrier)))},
              "output": {name: {"frequency_hz": list(map(float, f)),
                                "dbc_hz": list(map(float, jitter.phase_noise_dbc(d, carrier)))}
                         for name, (f, d) in result["spectra"].items()}}
    (cfg["dir"] / JITTER_FILE).write_text(json.dumps(record) + "\n")
    log("integrated jitter, 10 kHz to 25 MHz, estimate from .noise and impulse sensitivity through the "
        f"sampled loop at N = {n}: {result['total'] * 1e12:.2f} ps rms; by source " + ", ".join(
            f"{name} {value * 1e12:.2f} ps" for name, value in result["by_source"].items()))
    return figures, result["detector_rms"]


def node_figures(ring_part, rates, result):
    """Shares of the bias, DAC and regulator by the ring input they reach it through, and the bias
    group's largest devices, each through the loop's shaping of the bias's own run."""
    frequency = ring_part["frequency"]
    shaping = jitter.loop_shaping(result["spectra"], rates["bias"], "bias")
    figures = {}
    for label, groups in (("node", SLOW_GROUPS), ("bias_node", ("bias",))):
        voltage = {node: (frequency, sum((parts.get(group, np.zeros_like(frequency)) for group in groups),
                                         np.zeros_like(frequency)))
                   for node, parts in ring_part["node_groups"].items()}
        shares = jitter.node_shares(shaping, ring_part["sensitivity"], voltage, noise.BIAS_NODES)
        figures.update({f"jitter_{label}_{node}_ps": value * 1e12 for node, value in shares.items()})
    log("integrated jitter, 10 kHz to 25 MHz, by the ring input it arrives through (bias, DAC and regulator; the "
        "bias alone): " + ", ".join(f"{node} {figures[f'jitter_node_{node}_ps']:.2f} ps "
                                    f"({figures[f'jitter_bias_node_{node}_ps']:.2f} ps)" for node in noise.BIAS_NODES)
        + f"; the bias group together {result['by_source']['bias'] * 1e12:.2f} ps, whose nodes are correlated")
    prefixes = dict(noise.GROUPS)
    for group in ("bias", "regulator"):
        shaping = jitter.loop_shaping(result["spectra"], rates[group], group)
        devices = {device: jitter.shaped_rms(shaping, jitter.log_interpolator(frequency, density ** 2))
                   for device, density in ring_part["slow_devices"].items()
                   if any(prefix in device for prefix in prefixes[group])}
        largest = sorted(devices, key=devices.get, reverse=True)[:DEVICES_LOGGED]
        log(f"{group} group's largest devices, 10 kHz to 25 MHz through the loop: " + ", ".join(
            f"{device} {devices[device] * 1e12:.2f} ps" for device in largest))
    return figures


def model_figures(parameters, constants=lock.Constants(), timing_noise=lock.TIMING_NOISE):
    figures = {}
    worst = lock.sweep(parameters, constants, [n for n in NS if n in parameters.settle], log=log)
    for n in NS:
        if n not in parameters.settle:
            log(f"N = {n}: no settle point, so no lock")
            figures[f"lock_us_n{n}"] = figures[f"lock_flag_us_n{n}"] = lock.NO_LOCK_US
            continue
        figures[f"lock_us_n{n}"] = worst[n].lock_us
        figures[f"lock_flag_us_n{n}"] = worst[n].lock_flag_us
        figures[f"no_flag_cases_n{n}"] = len(worst[n].failed)
        steps = lock.milestones(worst[n].flag_run)
        log(f"N = {n}: the latest flag's run reaches " + ", ".join(
            f"{name.replace('_', ' ')} at cycle {cycle}" for name, cycle in steps.items() if cycle is not None))
        for case, why in worst[n].failed:
            log(f"N = {n}: {lock.describe(case)}: {why}")

        slow, fast = lock.pull_in_limits(parameters, n)
        one = loop.count_share(n)
        aim = constants.aim
        slowest, fastest = loop.count_share(n, 1 - aim), loop.count_share(n, 1 + aim)
        log(f"N = {n}: injection pulls in from {100 * slow:.3f} % slow (advance) and {100 * fast:.3f} % fast "
            f"(delay), one count is {100 * one:.3f} %, and the fine search leaves the ring from "
            f"{100 * slowest:.3f} % slow to {100 * fastest:.3f} % fast")
        if slow < slowest or fast < fastest:
            log(f"N = {n}: injection cannot pull in from the fine search's worst residual on the "
                + " and ".join(side for side, limit, worst in (("slow", slow, slowest), ("fast", fast, fastest))
                               if limit < worst) + " side")
        figures[f"pullin_advance_pct_n{n}"] = 100 * slow
        figures[f"pullin_delay_pct_n{n}"] = 100 * fast

        if timing_noise is not None:
            figures[f"track_bw_khz_n{n}"] = lock.settle_bandwidth(parameters, n, constants.gain, timing_noise) / 1e3
        figures[f"track_bw_6ps_khz_n{n}"] = lock.settle_bandwidth(parameters, n, constants.gain,
                                                                   lock.TABLE_NOISE) / 1e3
        figures[f"final_step_n{n}"] = lock.settle_step(parameters, n, constants.gain)
        figures[f"lsb_pct_n{n}"] = parameters.settle[n]["lsb_pct"]
        figures[f"settle_band_n{n}"] = parameters.settle[n]["band"]
        figures[f"settle_code_n{n}"] = parameters.settle[n]["code"]
    figures["lock_us"] = max(figures[f"lock_us_n{n}"] for n in NS)
    figures["lock_flag_us"] = max(figures[f"lock_flag_us_n{n}"] for n in NS)

    # worst of N, furthest from the target on a log scale
    def worst(name):
        bandwidths = [figures[f"{name}_n{n}"] for n in NS if f"{name}_n{n}" in figures]
        if not bandwidths:
            raise BenchError("no N has a settle point, so the tracking bandwidth has no value")
        return max(bandwidths, key=lambda bw: abs(math.log(bw / TRACK_TARGET_KHZ)))

    figures["track_bw_6ps_khz"] = worst("track_bw_6ps_khz")
    if timing_noise is not None:
        figures["track_bw_khz"] = worst("track_bw_khz")
    return figures


def bench(cfg):
    table = loop.RingTable(measure=missing)
    search_parameters = loop.PlantParameters(cfg["corner"], None, {"delay_cycles": 0.0, "tau_cycles": 1.0,
                                                                   "direct_share": 0.0}, 0.0, None, table=table)

    # PULL AND REFERENCE NOISE
    # Neither needs the settle points, and the pull deck is the bench's longest run, so both start
    # beside the ring's search.
    n = deck.division_ratio(os.environ.get("N", "16"))
    with ThreadPoolExecutor(2) as early:
        pull_run = early.submit(pull_at_null, cfg)
        reference_run = early.submit(noise.reference_noise, cfg)

        # RING AT THE SEQUENCER'S POINTS
        entries = search(cfg, search_parameters)
        settle = settle_points(cfg, table, entries)
        if 16 not in settle:
            raise BenchError("N = 16 has no settle point, so the DAC step and K_vreg have no point")
        band, code = settle[16]["band"], int(round(settle[16]["code"]))

        # DAC STEP AND K_VREG AT N = 16, RING NOISE AT N
        with ThreadPoolExecutor(max(1, SIDE_BY_SIDE - 2)) as pool:
            kvreg_run = pool.submit(vreg_sensitivity, cfg, band, code)
            lag_run = pool.submit(dac_lag, cfg, band, code)
            ring_run = pool.submit(ring_noise, cfg, settle, n)
            kvreg = kvreg_run.result()
            lag = lag_run.result()
        pull_figures, curve = pull_run.result()
    log(f"K_vreg {kvreg:.4f} /V at band {band}, code {code}")

    # PLANT
    # A search after a failed attempt can visit a band that no first search did. The budget of the
    # bench leaves no room for its decks, so such a band is interpolated from its neighbours and logged.
    table.measure = None
    parameters = loop.PlantParameters(cfg["corner"], curve, {key: lag[key] for key in loop.LAG_KEYS}, kvreg, None,
                                      settle, table=table)
    note = (f"model bench (benches/model.py) at corner {cfg['corner']}, schematic; "
            "copied into tests/cases/logic by make plant-json")
    (cfg["dir"] / PLANT_FILE).write_text(json.dumps(parameters.to_json(note), indent=1) + "\n")
    log(f"pull curve: lock {curve['lock_s'] * 1e12:.1f} ps, beta {curve['beta']:.3f} (the model's local fit "
        f"{parameters.curve.beta:.3f}), detector offset {curve['offset_s'] * 1e12:.1f} ps")

    noise_figures, detector = estimate_jitter(cfg, parameters, n, ring_run, reference_run)
    figures = model_figures(parameters, timing_noise=detector)
    figures.update(noise_figures)
    if table.estimated:
        log("bands interpolated from their neighbours in searches after a failed attempt: "
            + ", ".join(str(b) for b in sorted(table.estimated)))
    (cfg["dir"] / PLANT_FILE).write_text(json.dumps(parameters.to_json(note), indent=1) + "\n")
    figures.update({
        "dac_delay_cycles": lag["delay_cycles"],
        "dac_tau_cycles": lag["tau_cycles"],
        "dac_direct_share": lag["direct_share"],
        "dac_wrong_way_share": lag["wrong_way_share"],
        "dac_step_at_ns": lag["step_at_ns"],
        "kvreg_per_v": kvreg,
        "beta": curve["beta"],
        "offset_ps": curve["offset_s"] * 1e12,
        "lock_ps": curve["lock_s"] * 1e12,
        "lock_range_pct": pull_figures["lock_range_pct"],
        "ring_points": sum(len(rows) for rows in table.points.values()),
        "cpu_minutes": cpu_minutes(),
    })
    return figures


if __name__ == "__main__":
    deck.NICENESS = 5
    sys.exit(deck.main(bench, "model"))
