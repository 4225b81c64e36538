#!/usr/bin/env python3
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

import deck
from measure import step as step_fit
from measure import waveform

BANDS = 32
CODE_TOP = 1023
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 6
MEASURE_CYCLES = 8          # 10 until the DAC path's decks were added, which this pays for in part
TARGET_MHZ = 800.0
MID_CODE = 512
LSB_CODES = (512, 528)
SETTLE_N = range(12, 17)
SETTLE_SPAN = 8             # codes either side of a settle point for its local slope
PATH_N = 16
VREG_STEP = 0.03
VECTORS = ["v(o1p)", "v(o1n)", "i(vcore)", "v(vreg)", "v(vbp)"]
# ngspice processes side by side; the sign-off run takes 4, and BENCH_PROCESSES sets fewer on a shared machine
PROCESSES = int(os.environ.get("BENCH_PROCESSES") or 4)


# DECKS

def bit_sources(prefix, count, value, vdd):
    lines = []
    for index in range(count):
        level = vdd if (value >> index) & 1 else 0.0
        lines.append("v%s%d %s%ds 0 %g" % (prefix, index, prefix, index, level))
        lines.append("r%s%d %s%ds %s%d 1k" % (prefix, index, prefix, index, prefix, index))
    return lines


def alter_bits(prefix, count, value, vdd, kit_drive=False):
    if kit_drive:
        # the source ahead of each kit inverter holds the inverse level
        return ["alter v%s%d_a dc = %g" % (prefix, index, 0.0 if (value >> index) & 1 else vdd)
                for index in range(count)]
    return ["alter v%s%d dc = %g" % (prefix, index, vdd if (value >> index) & 1 else 0.0)
            for index in range(count)]


def settings(cfg, band, code, kit_drive=False):
    return (alter_bits("b", 5, band, cfg["vdd"], kit_drive)
            + alter_bits("d", 10, code, cfg["vdd"], kit_drive))


def netlist(cfg, ideal_vreg, kit_drive=False, hold_vbp=False):
    lines = [
        deck.includes(cfg),
        "vdd vdd 0 {vdd}",
        "vref vref 0 {vref}",
        "ven ens 0 {vdd}",
        "ren ens en 1k",
    ]
    if ideal_vreg:
        lines.append("vreg vreg 0 1.5")
    else:
        lines.append("xldo vdd 0 vref en vreg ldo")
    # with hold_vbp a source holds the ring's vbp and the replica drives a node of its own
    lines += [
        "vcore vreg vcore 0",
        "xbias vreg 0 vref en b0 b1 b2 b3 b4 vfine vbn %s ring_bias" % ("vbp_bias" if hold_vbp else "vbp"),
        "xdac vreg 0 vbn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vfine tail_dac",
        "xcore vcore 0 pulse pulse_b vbn vbp vfine b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n ring_core",
        "xout vdd 0 o1p o1n vbn out d2s",
        "xdiv vdd 0 o1p o1n vbn div d2s",
        "cout out 0 10f",
        "cdiv div 0 10f",
        deck.DETECTOR_LOAD,
    ]
    if hold_vbp:
        lines.append("vhold vbp 0 0.5")
    # one injection pulse starts the ring from its balanced operating point
    lines += [
        "vpulse pulses 0 pwl(0 0 1n 0 1.05n 1.5 1.35n 1.5 1.4n 0)",
        "rpulse pulses pulse 1k",
        "vpulseb pulsebs 0 pwl(0 1.5 1n 1.5 1.05n 0 1.35n 0 1.4n 1.5)",
        "rpulseb pulsebs pulse_b 1k",
    ]
    if kit_drive:
        # codes through kit inverters on VREG, as the logic drives the ring
        lines.append(deck.code_drive({**deck.word("b", 5, 0), **deck.word("d", 10, 0)}, "vreg", cfg["vdd"]))
    else:
        lines += bit_sources("b", 5, 0, cfg["vdd"])
        lines += bit_sources("d", 10, 0, cfg["vdd"])
    return lines


def run_deck(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None, hold_vbp=False):
    """runs: list of (label, alters, frequency_guess_hz); returns {label: measurement}"""
    settle, measured = cycles or (SETTLE_CYCLES, MEASURE_CYCLES)
    control = [".control", "set num_threads=1", "option method=trap", "save " + " ".join(VECTORS)]
    for label, alters, guess in runs:
        period = 1.0 / guess
        stop = 1.5e-9 + (settle + measured + 3) * period * 1.25
        step = period / STEPS_PER_CYCLE
        control += alters
        control.append("tran %.4g %.4g 0 %.4g" % (step, stop, step))
        control.append(deck.wrdata(label + ".txt", VECTORS))
        control.append("destroy all")
    control += ["quit", ".endc", ".end"]
    for label, _, _ in runs:
        (cfg["dir"] / (label + ".txt")).unlink(missing_ok=True)
    text = "\n".join(["ring bench " + name] + netlist(cfg, ideal_vreg, kit_drive, hold_vbp) + control) + "\n"
    deck.run(cfg["dir"] / (name + ".sp"), text)
    return {label: measure(cfg["dir"] / (label + ".txt"), label, guess, (settle, measured)) for label, _, guess in runs}


# MEASUREMENT

def measure(path, label, guess, cycles=None):
    settle, measured = cycles or (SETTLE_CYCLES, MEASURE_CYCLES)
    wave = deck.read(path, VECTORS)
    time, plus, minus = wave["time"], wave["v(o1p)"], wave["v(o1n)"]
    if len(time) < 100:
        raise deck.BenchError("run %s has too few points" % label)

    # rising zero crossings of the differential output
    difference = plus - minus
    before, after = difference[:-1], difference[1:]
    rising = np.flatnonzero((before < 0.0) & (after >= 0.0))
    fraction = -before[rising] / (after[rising] - before[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    if len(crossings) < 4:
        raise deck.BenchError("run %s: ring did not oscillate (%d edges)" % (label, len(crossings)))
    if len(crossings) < settle + measured:
        # too few cycles for the estimate, the caller reruns from this rough frequency
        rough = (len(crossings) - 2) / (crossings[-1] - crossings[1])
        return {"f": rough, "short": True, "guess": guess}
    window = crossings[-(measured + 1):]
    period = (window[-1] - window[0]) / measured
    frequency = 1.0 / period

    # time-weighted averages over whole cycles
    selected = (time >= window[0]) & (time <= window[-1])
    span = time[selected]

    def average(values):
        inside = values[selected]
        return np.sum(0.5 * (inside[:-1] + inside[1:]) * np.diff(span)) / (span[-1] - span[0])

    swing = plus[selected].max() - plus[selected].min()
    return {"f": frequency, "swing": swing, "current": average(wave["i(vcore)"]),
            "vreg": average(wave["v(vreg)"]), "vbp": average(wave["v(vbp)"]), "guess": guess, "short": False}


def run_batch(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None, hold_vbp=False):
    """Runs every case in one session, then reruns once with a finer step any case that beat its step estimate."""
    waves = run_deck(cfg, name, runs, ideal_vreg, kit_drive, cycles, hold_vbp)
    again = [(label, alters, waves[label]["f"] * 1.1) for label, alters, guess in runs
             if waves[label]["short"] or waves[label]["f"] > guess]
    if again:
        waves.update(run_deck(cfg, name + "_again", again, ideal_vreg, kit_drive, cycles, hold_vbp))
        for label, _, guess in again:
            if waves[label]["short"] or waves[label]["f"] > guess:
                raise deck.BenchError("run %s: fewer than %d steps a cycle or %d cycles" % (
                    label, STEPS_PER_CYCLE, sum(cycles or (SETTLE_CYCLES, MEASURE_CYCLES))))
    return waves


def run_shared(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None, processes=None, hold_vbp=False):
    """run_batch with the runs dealt out to up to `processes` ngspice sessions side by side. Each run is a
    transient of its own from its own operating point, so a run gives the same result in any session."""
    processes = processes or PROCESSES
    shares = [runs[k::processes] for k in range(min(processes, len(runs)))]
    if len(shares) == 1:
        return run_batch(cfg, name, runs, ideal_vreg, kit_drive, cycles, hold_vbp)
    with ThreadPoolExecutor(len(shares)) as pool:
        parts = [pool.submit(run_batch, cfg, f"{name}_{k}", share, ideal_vreg, kit_drive, cycles, hold_vbp)
                 for k, share in enumerate(shares)]
    waves = {}
    for part in parts:
        waves.update(part.result())
    return waves


# SETTLE POINTS
# The band search counts at mid code. Its frequency is read off the band's line between the DAC ends,
# which is within a few tenths of a percent of a run at code 512 and costs none.

def band_line(ends, code):
    f_low, f_high = ends
    return f_low + (f_high - f_low) * code / CODE_TOP


def settle_point(lines, n):
    """Band whose mid-code frequency is nearest n times the reference, and the code on its line."""
    if not lines:
        raise deck.BenchError("no band lines")
    target = n * deck.F_REF
    band = min(sorted(lines), key=lambda b: abs(band_line(lines[b], MID_CODE) - target))
    f_low, f_high = lines[band]
    if not f_high > f_low:
        raise deck.BenchError("band %d: frequency does not rise with the DAC code" % band)
    code = round((target - f_low) / (f_high - f_low) * CODE_TOP)
    return band, min(max(code, 0), CODE_TOP)


def slope_codes(code):
    low = min(max(code - SETTLE_SPAN, 0), CODE_TOP - 2 * SETTLE_SPAN)
    return low, low + 2 * SETTLE_SPAN


def signed_share(f_low, f_high, codes):
    """Percent of frequency per code from the lower code's run to the higher's, with sign."""
    if not codes > 0 or not f_low > 0 or not f_high > 0:
        raise deck.BenchError("no step over %s codes from %.6g to %.6g Hz" % (codes, f_low, f_high))
    return (f_high - f_low) / (0.5 * (f_low + f_high)) / codes * 100.0


def lsb_share(f_low, f_high, codes):
    """Percent of frequency per code between two runs codes apart."""
    if not codes > 0 or not f_high > f_low > 0:
        raise deck.BenchError("frequency does not rise with the DAC code (%.6g to %.6g Hz over %s codes)"
                              % (f_low, f_high, codes))
    return signed_share(f_low, f_high, codes)


# DAC PATH
# The DAC tunes the ring only through vbp: its current goes to the ring's tails and to the replica, which
# moves vbp. A step of the code is read on one free-running transient, and the waveform ahead of the step
# must show that the ring's own start-up drift had ended. Where it had not, a plain run finds where it ends
# and the step runs again from there. The step crosses the six LSB bits of one segment, since a step across
# a segment boundary moves the ring in two parts (doc/failures/model-dac-step-deck.md).
T_REF = 1 / deck.F_REF
SEGMENT = 64
PATH_STEP = 25e-12
PATH_LIMIT = 24e-12        # a largest step equal to the print step ended runs with 'timestep too small'
DRIFT_BOUND = 5e-5         # share of frequency from one reference cycle to the next
DRIFT_CYCLES = 3           # reference cycles in a row within the bound
STEP_GUESS = 200e-9        # the drift ended near 160 ns at tt
STARTUP_STOP = 600e-9
RESPONSE_CYCLES = 8        # after the code step
BAND_CYCLES = 8            # after the band step
PATH_GLITCH = 3e-9         # the bits' switching dips the frequency for about 2 ns
WRONG_WAY_CYCLES = 2       # the first cycles after the delay, where a wrong-way move shows
SETTLED_SHARE = 0.01       # of vbp's band step
PATH_VECTORS = ["v(o1p)", "v(o1n)", "v(vbp)"]


def cycle_frequency(rises, start, count):
    """Mean frequency over each of count reference cycles from start, from the ring's rising crossings."""
    rises = np.asarray(rises, dtype=float)
    bounds = start + T_REF * np.arange(count + 1)
    if len(rises) < 2 or bounds[0] < rises[0] or bounds[-1] > rises[-1]:
        raise deck.BenchError("the reference cycles reach beyond the ring's crossings")
    phase = np.interp(bounds, rises, np.arange(len(rises)))
    return np.diff(phase) / T_REF


def startup_end(rises, bound=DRIFT_BOUND, cycles=DRIFT_CYCLES):
    """End of the first reference cycle after which the ring's frequency has moved by less than bound
    (a share) from each cycle to the next over cycles cycles in a row, or None within the run."""
    count = int((rises[-1] - rises[0]) / T_REF)
    if count < cycles + 1:
        return None
    frequency = cycle_frequency(rises, rises[0], count)
    drift = np.abs(np.diff(frequency)) / frequency[1:]
    run = 0
    for index, value in enumerate(drift):
        run = run + 1 if value < bound else 0
        if run >= cycles:
            return float(rises[0] + (index + 2) * T_REF)
    return None


def fit_path(t, frequency, t_step, skip=PATH_GLITCH):
    """Delay, first share and time constant of the ring's frequency after a code step at t_step.

    After the delay a share of the change (negative when the ring first moves the wrong way) comes at
    once and the rest through one pole. Periods within skip after the step are left out. Returns
    before, change (Hz), delay, tau (seconds), first share and the rms residual (Hz).
    """
    t = np.asarray(t, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if t.shape != frequency.shape or t.ndim != 1 or not np.all(np.isfinite(frequency)):
        raise ValueError("t and frequency must be finite 1-D arrays of one length")
    before = t < t_step
    after = t > t_step + skip
    if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 16:
        raise ValueError(f"{np.count_nonzero(before)} periods before and {np.count_nonzero(after)} after "
                         "the step, at least 4 and 16 needed")
    level = float(np.mean(frequency[before]))
    noise = float(np.std(frequency[before]))
    elapsed = t[after] - t_step
    moved = frequency[after] - level
    span = elapsed[-1]
    change = float(np.mean(moved[elapsed > 0.8 * span]))
    if abs(change) < 10 * max(noise, 1e-12 * level):
        raise ValueError(f"step of {change:.4g} Hz is within ten times the noise of {noise:.4g} Hz")

    # the two shares are linear for a given delay and time constant, so these two are searched
    def solve(delay, tau):
        x = elapsed - delay
        on = (x > 0).astype(float)
        basis = np.stack([on, on * (1 - np.exp(-np.maximum(x, 0.0) / tau))], axis=1)
        shares, *_ = np.linalg.lstsq(basis, moved, rcond=None)
        residual = float(np.sqrt(np.mean((basis @ shares - moved) ** 2)))
        return residual, shares

    best = None
    for delay in np.linspace(0.0, 0.5 * span, 41):
        for tau in np.geomspace(0.02 * span, 5 * span, 41):
            residual, shares = solve(delay, tau)
            if best is None or residual < best[0]:
                best = (residual, delay, tau, shares)
    _, delay, tau, _ = best
    refined = optimize.minimize(lambda p: solve(max(p[0], 0.0), max(p[1], 1e-12))[0], [delay, tau],
                                method="Nelder-Mead", options={"xatol": 1e-12, "fatol": 1e-3 * noise + 1e-9})
    delay, tau = max(float(refined.x[0]), 0.0), max(float(refined.x[1]), 1e-12)
    residual, (direct, slow) = solve(delay, tau)
    change = float(direct + slow)
    if delay < elapsed[0]:
        # a delay ahead of the first period kept only shows together with the first share, so it goes into that share
        direct = change - slow * math.exp(delay / tau)
        delay = 0.0
    if residual > 0.2 * abs(change):
        raise ValueError(f"the step fit leaves {residual:.4g} Hz rms against a step of {change:.4g} Hz")
    return level, change, delay, tau, float(direct / change), residual


def wrong_way_share(t, frequency, t_step, level, change, skip=PATH_GLITCH):
    """The largest move against the final change within WRONG_WAY_CYCLES of the step, as a negative share
    of that change, from the mean frequency in quarters of a reference cycle; 0 when there is none."""
    t = np.asarray(t, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    edges = np.arange(t_step + skip, t_step + WRONG_WAY_CYCLES * T_REF + 1e-15, T_REF / 4)
    shares = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = (t >= first) & (t < second)
        if not np.any(inside):
            raise ValueError("a quarter reference cycle after the step holds no ring period")
        shares.append((np.mean(frequency[inside]) - level) / change)
    return min(0.0, float(min(shares)))


def band_settling(t, vbp, rises, t_step, stop):
    """vbp's settling after a band step at t_step: reference cycles until its mean over each ring period
    stays within SETTLED_SHARE of the step from its final value, the overshoot in % of the step, the
    step in volts, and whether it settled before the last reference cycle of the run."""
    rises = np.asarray(rises, dtype=float)
    periods = rises[(rises >= t_step - T_REF) & (rises <= stop)]
    if len(periods) < 8:
        raise deck.BenchError("too few ring periods around the band step")
    middles, means = [], []
    for first, second in zip(periods[:-1], periods[1:]):
        inside = (t >= first) & (t <= second)
        span = t[inside]
        values = vbp[inside]
        middles.append(0.5 * (first + second))
        means.append(np.sum(0.5 * (values[:-1] + values[1:]) * np.diff(span)) / (span[-1] - span[0]))
    middles, means = np.array(middles), np.array(means)
    initial = float(np.mean(means[middles < t_step]))
    last = middles > stop - T_REF
    final = float(np.mean(means[last]))
    step = final - initial
    if abs(step) < 1e-4:
        raise deck.BenchError(f"vbp moved {step * 1e3:.3f} mV on the band step, too little to time")
    after = middles > t_step
    outside = np.flatnonzero(after & (np.abs(means - final) > SETTLED_SHARE * abs(step)))
    settled_at = middles[outside[-1]] if len(outside) else t_step
    overshoot = max(0.0, float(np.max((means[after] - final) * np.sign(step)))) / abs(step) * 100
    settled = not np.any(np.abs(means[last] - final) > SETTLED_SHARE * abs(step)) and settled_at < stop - T_REF
    return (settled_at - t_step) / T_REF, overshoot, step, settled


def code_sources(prefix, count, steps, vdd):
    """PWL sources ahead of kit inverters for a word that takes each (time, value) of steps in turn."""
    lines = []
    for k in range(count):
        levels = [0.0 if (value >> k) & 1 else vdd for _, value in steps]   # inverse level ahead of the inverter
        points = [f"0 {levels[0]:g}"]
        for (time, _), before, after in zip(steps[1:], levels[:-1], levels[1:]):
            points.append(f"{time:.4e} {before:g} {time + 30e-12:.4e} {after:g}")
        lines.append(f"v{prefix}{k}_a {prefix}{k}_a 0 pwl({' '.join(points)})")
        lines.append(f"xi{prefix}{k} {prefix}{k}_a 0 0 vreg vreg {prefix}{k} sky130_fd_sc_hd__inv_1")
    return lines


def path_deck(cfg, name, bands, codes, stop):
    """Free-running ring with its ldo, bias and DAC, band and code through kit inverters on VREG, each
    taking the (time, value) pairs of bands and codes in turn."""
    vdd = cfg["vdd"]
    sources = "\n".join(code_sources("b", 5, bands, vdd) + code_sources("d", 10, codes, vdd))
    return f"""* DAC path: bands {' '.join(str(v) for _, v in bands)}, codes {' '.join(str(v) for _, v in codes)}
{deck.includes(cfg)}
.option num_threads=1 method=trap
{deck.ring_supplies(cfg)}
{sources}
{deck.ring()}
{deck.D2S_LOADS}
{deck.DETECTOR_LOAD}
.ic v(o1p)=1.5 v(o1n)=1.1
.control
set num_threads=1
save {' '.join(PATH_VECTORS)}
tran {PATH_STEP:.4g} {stop:.4g} 0 {PATH_LIMIT:.4g}
{deck.wrdata(name + '.txt', PATH_VECTORS)}
.endc
.end
"""


def path_run(cfg, name, bands, codes, stop):
    before = deck.cpu_minutes()
    deck.run(cfg["dir"] / f"{name}.sp", path_deck(cfg, name, bands, codes, stop))
    wave = deck.read(cfg["dir"] / f"{name}.txt", PATH_VECTORS)
    rises = waveform.crossings(wave["time"], wave["v(o1p)"] - wave["v(o1n)"], 0.0, "rise")
    if len(rises) < 16:
        raise deck.BenchError(f"{name}: the ring did not oscillate ({len(rises)} edges)")
    deck.log(f"{name}: {stop * 1e9:.0f} ns, {deck.cpu_minutes() - before:.2f} CPU minutes")
    return wave, rises


def dac_path(cfg, band, code, band_step=False):
    """The ring's response to a code step across the LSB bits of the segment that holds code at band,
    and with band_step vbp's settling after a step to the next band at the end."""
    low = min(code // SEGMENT * SEGMENT, CODE_TOP + 1 - SEGMENT)
    high = low + SEGMENT - 1

    # code step at the guess, then the band step
    def stepped(start):
        band_at = start + RESPONSE_CYCLES * T_REF
        other = band + 1 if band < BANDS - 1 else band - 1
        bands = [(0, band), (band_at, other)] if band_step else [(0, band)]
        stop = band_at + (BAND_CYCLES * T_REF if band_step else 0.0)
        wave, rises = path_run(cfg, "path_step", bands, [(0, low), (start, high)], stop)
        return wave, rises, band_at, other, stop

    start = STEP_GUESS
    wave, rises, band_at, other, stop = stepped(start)
    ended = startup_end(rises[rises < start])
    if ended is None:
        # the start-up drift had not ended at the guess, so a plain run finds where it does
        _, plain = path_run(cfg, "path_plain", [(0, band)], [(0, low)], STARTUP_STOP)
        ended = start = startup_end(plain)
        if start is None:
            raise deck.BenchError(f"DAC path: the ring's start-up drift did not end within {STARTUP_STOP * 1e9:.0f} ns")
        wave, rises, band_at, other, stop = stepped(start)
    deck.log(f"DAC path: the ring's frequency moved under {DRIFT_BOUND * 100:g} % a reference cycle over "
             f"{DRIFT_CYCLES} cycles by {ended * 1e9:.1f} ns, and the code steps at {start * 1e9:.1f} ns")

    times, frequency = step_fit.instantaneous_frequency(rises)
    # a period that ends after the band step holds its glitch
    keep = (times > start - DRIFT_CYCLES * T_REF) & (times + 0.5 / frequency < band_at)
    try:
        level, change, delay, tau, first, residual = fit_path(times[keep], frequency[keep], start)
    except ValueError as error:
        raise deck.BenchError(f"DAC path: {error}") from None
    deck.log(f"DAC path {low} to {high} at band {band}: {level / 1e6:.3f} MHz, {change / 1e6:+.3f} MHz, delay "
             f"{delay * 1e9:.2f} ns, first share {first:+.3f} and the rest with a time constant of "
             f"{tau * 1e9:.2f} ns, fit {residual / 1e3:.1f} kHz rms")
    wrong_way = wrong_way_share(times, frequency, start, level, change)
    deck.log(f"DAC path: the largest move against the final one within {WRONG_WAY_CYCLES} reference cycles is "
             f"{wrong_way:+.3f} of it")
    result = {"delay_cycles": delay / T_REF, "tau_cycles": tau / T_REF, "direct_share": first,
              "wrong_way_share": wrong_way,
              "step_pct_per_code": change / level / (high - low) * 100, "step_at_ns": start * 1e9,
              "codes": (low, high)}
    if band_step:
        cycles, overshoot, moved, settled = band_settling(wave["time"], wave["v(vbp)"], rises, band_at, stop)
        deck.log(f"band step {band} to {other}: vbp moves {moved * 1e3:+.2f} mV, within {SETTLED_SHARE * 100:g} % "
                 f"after {cycles:.2f} reference cycles, overshoot {overshoot:.1f} %"
                 + ("" if settled else f", not settled within the run's {BAND_CYCLES} cycles"))
        result.update({"band_settle_cycles": cycles, "band_overshoot_pct": overshoot, "band_step_mv": moved * 1e3,
                       "band_settled": int(settled)})
    return result


def dac_path_figures(path, fixed, through, band, code, held_vbp):
    deck.log("ring bench: at band %d near code %d the DAC moves the ring %+.5f %% a code with vbp held at %.4f V "
             "and %+.5f %% a code through vbp (static runs), %+.5f %% over the step's codes %d to %d" % (
                 band, code, fixed, held_vbp, through, path["step_pct_per_code"], *path["codes"]))
    return {"dac_fixed_vbp_pct": fixed, "dac_through_vbp_pct": through,
            "dac_step_pct": path["step_pct_per_code"], "dac_delay_cycles": path["delay_cycles"],
            "dac_tau_cycles": path["tau_cycles"], "dac_first_share": path["direct_share"],
            "dac_wrong_way_share": path["wrong_way_share"], "dac_step_at_ns": path["step_at_ns"],
            "vbp_band_settle_cycles": path["band_settle_cycles"],
            "vbp_band_overshoot_pct": path["band_overshoot_pct"], "vbp_band_step_mv": path["band_step_mv"],
            "vbp_band_settled": path["band_settled"]}


def bench(cfg):
    def settings_at(band, code):
        return settings(cfg, band, code)

    # BAND SWEEP
    # the two ends of the range set the step estimate of every other run
    ends = run_shared(cfg, "ends", [("end_lo", settings_at(0, 0), 0.7e9),
                                   ("end_hi", settings_at(BANDS - 1, CODE_TOP), 2.0e9)])
    bottom, top = ends["end_lo"]["f"], ends["end_hi"]["f"]

    def estimate(band, code):
        position = (band + 2.0 * code / CODE_TOP) / (BANDS + 1)
        return (bottom + position * (top - bottom)) * 1.12

    runs = []
    for band in range(BANDS):
        runs.append(("b%02d_lo" % band, settings_at(band, 0), estimate(band, 0)))
        runs.append(("b%02d_hi" % band, settings_at(band, CODE_TOP), estimate(band, CODE_TOP)))
    waves = run_shared(cfg, "bands", runs)
    table = {}
    for band in range(BANDS):
        low, high = waves["b%02d_lo" % band], waves["b%02d_hi" % band]
        table[band] = (low, high)
        deck.log("band %2d  %8.2f  %8.2f MHz  swing %.3f %.3f V  core %.3f mA" % (
            band, low["f"] * 1e-6, high["f"] * 1e-6, low["swing"], high["swing"], high["current"] * 1e3))

    # nearest run to the target frequency
    candidates = [(abs(table[b][k]["f"] * 1e-6 - TARGET_MHZ), b, k) for b in range(BANDS) for k in (0, 1)]
    _, target_band, target_end = min(candidates)
    target = table[target_band][target_end]
    target_code = CODE_TOP if target_end else 0

    # LSB FROM A SMALL CODE STEP
    lsb_bands = sorted({0, target_band, BANDS - 1})
    runs = []
    for band in lsb_bands:
        for code in LSB_CODES:
            runs.append(("lsb_b%02d_c%04d" % (band, code), settings_at(band, code), table[band][1]["f"] * 1.05))
    waves = run_shared(cfg, "lsb", runs)
    lsb_shares = []
    for band in lsb_bands:
        first = waves["lsb_b%02d_c%04d" % (band, LSB_CODES[0])]["f"]
        second = waves["lsb_b%02d_c%04d" % (band, LSB_CODES[1])]["f"]
        if second <= first:
            raise deck.BenchError("band %d: frequency does not rise with the DAC code" % band)
        lsb_shares.append((second - first) / first / (LSB_CODES[1] - LSB_CODES[0]) * 100.0)

    # VREG SENSITIVITY
    runs = []
    for index, vreg in enumerate((1.5 - VREG_STEP / 2, 1.5 + VREG_STEP / 2)):
        alters = settings_at(target_band, target_code) + ["alter vreg dc = %g" % vreg]
        runs.append(("kvreg_%d" % index, alters, target["f"] * 1.1))
    waves = run_shared(cfg, "kvreg", runs, ideal_vreg=True)
    low_f, high_f = waves["kvreg_0"]["f"], waves["kvreg_1"]["f"]
    kvreg = (high_f - low_f) / (0.5 * (high_f + low_f)) / VREG_STEP

    # SLOPE WHERE EACH N SETTLES
    lines = {band: (table[band][0]["f"], table[band][1]["f"]) for band in range(BANDS)}
    points = {n: settle_point(lines, n) for n in SETTLE_N}
    runs = []
    for n, (band, code) in points.items():
        for end, slope_code in zip(("lo", "hi"), slope_codes(code)):
            runs.append(("settle_n%d_%s" % (n, end), settings_at(band, slope_code), table[band][1]["f"] * 1.05))
    waves = run_shared(cfg, "settle", runs)
    settle_figures = {}
    for n, (band, code) in points.items():
        low, high = slope_codes(code)
        share = lsb_share(waves["settle_n%d_lo" % n]["f"], waves["settle_n%d_hi" % n]["f"], high - low)
        settle_figures.update({"settle_band_n%d" % n: band, "settle_code_n%d" % n: code, "lsb_pct_n%d" % n: share})
        deck.log("ring bench: N = %d settles in band %d near code %d, %.5f %% a code over codes %d to %d" % (
            n, band, code, share, low, high))

    # DAC PATH WHERE N = 16 SETTLES
    # the same two codes with vbp held at their mean, beside a code step and a band step through vbp's path
    band, code = points[PATH_N]
    low, high = slope_codes(code)
    through = [waves["settle_n%d_%s" % (PATH_N, end)] for end in ("lo", "hi")]
    held_vbp = 0.5 * (through[0]["vbp"] + through[1]["vbp"])
    runs = [("held_%s" % end, settings_at(band, held_code) + ["alter vhold dc = %.6g" % held_vbp], side["f"] * 1.1)
            for end, held_code, side in zip(("lo", "hi"), (low, high), through)]
    with ThreadPoolExecutor(2) as pool:
        held_run = pool.submit(run_shared, cfg, "held", runs, processes=1, hold_vbp=True)
        path = pool.submit(dac_path, cfg, band, code, True).result()
        held = held_run.result()
    path_figures = dac_path_figures(path, signed_share(held["held_lo"]["f"], held["held_hi"]["f"], high - low),
                                    settle_figures["lsb_pct_n%d" % PATH_N], band, code, held_vbp)

    # FIGURES
    overlaps = []
    for band in range(BANDS - 1):
        if table[band + 1][0]["f"] <= table[band][0]["f"]:
            raise deck.BenchError("frequency does not rise from band %d to band %d" % (band, band + 1))
        overlaps.append((table[band][1]["f"] - table[band + 1][0]["f"]) / table[band + 1][0]["f"] * 100.0)

    figures = {
        "fmin_mhz": table[0][0]["f"] * 1e-6,
        "fmax_mhz": table[BANDS - 1][1]["f"] * 1e-6,
        "overlap_pct": min(overlaps),
    }
    for band in range(BANDS):
        low, high = table[band]
        figures["f_b%02d_lo_mhz" % band] = low["f"] * 1e-6
        figures["f_b%02d_hi_mhz" % band] = high["f"] * 1e-6
        figures["lsb_pct_b%02d" % band] = lsb_share(low["f"], high["f"], CODE_TOP)
        figures["swing_b%02d_v" % band] = max((low["swing"], high["swing"]), key=lambda value: abs(value - 0.4))
    figures["kvreg_per_v"] = kvreg
    figures["lsb_pct"] = max(lsb_shares)
    figures["vreg_top_v"] = table[BANDS - 1][1]["vreg"]
    figures["icore_800_ma"] = target["current"] * 1e3
    figures.update(settle_figures)
    figures.update(path_figures)

    deck.log("ring bench: nearest to %.0f MHz is band %d code %d at %.2f MHz" % (
        TARGET_MHZ, target_band, target_code, target["f"] * 1e-6))
    for band in range(BANDS):
        low, high = table[band]
        if low["f"] <= TARGET_MHZ * 1e6 <= high["f"]:
            share = (TARGET_MHZ * 1e6 - low["f"]) / (high["f"] - low["f"])
            deck.log("ring bench: %.0f MHz in band %d near code %d (linear between the DAC ends)" % (
                TARGET_MHZ, band, round(share * CODE_TOP)))
    figures["cpu_minutes"] = deck.cpu_minutes() + sum(os.times()[:2]) / 60
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(bench, "ring"))
