#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import deck

BANDS = 32
CODE_TOP = 1023
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 6
MEASURE_CYCLES = 10
TARGET_MHZ = 800.0
MID_CODE = 512
LSB_CODES = (512, 528)
SETTLE_N = range(12, 17)
SETTLE_SPAN = 8             # codes either side of a settle point for its local slope
VREG_STEP = 0.03
VECTORS = ["v(o1p)", "v(o1n)", "i(vcore)", "v(vreg)"]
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


def netlist(cfg, ideal_vreg, kit_drive=False):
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
    lines += [
        "vcore vreg vcore 0",
        "xbias vreg 0 vref en b0 b1 b2 b3 b4 vfine vbn vbp ring_bias",
        "xdac vreg 0 vbn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vfine tail_dac",
        "xcore vcore 0 pulse pulse_b vbn vbp vfine b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n ring_core",
        "xout vdd 0 o1p o1n vbn out d2s",
        "xdiv vdd 0 o1p o1n vbn div d2s",
        "cout out 0 10f",
        "cdiv div 0 10f",
        deck.DETECTOR_LOAD,
    ]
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


def run_deck(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None):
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
    text = "\n".join(["ring bench " + name] + netlist(cfg, ideal_vreg, kit_drive) + control) + "\n"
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
            "vreg": average(wave["v(vreg)"]), "guess": guess, "short": False}


def run_batch(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None):
    """Runs every case in one session, then reruns once with a finer step any case that beat its step estimate."""
    waves = run_deck(cfg, name, runs, ideal_vreg, kit_drive, cycles)
    again = [(label, alters, waves[label]["f"] * 1.1) for label, alters, guess in runs
             if waves[label]["short"] or waves[label]["f"] > guess]
    if again:
        waves.update(run_deck(cfg, name + "_again", again, ideal_vreg, kit_drive, cycles))
        for label, _, guess in again:
            if waves[label]["short"] or waves[label]["f"] > guess:
                raise deck.BenchError("run %s: fewer than %d steps a cycle or %d cycles" % (
                    label, STEPS_PER_CYCLE, sum(cycles or (SETTLE_CYCLES, MEASURE_CYCLES))))
    return waves


def run_shared(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None, processes=None):
    """run_batch with the runs dealt out to up to `processes` ngspice sessions side by side. Each run is a
    transient of its own from its own operating point, so a run gives the same result in any session."""
    processes = processes or PROCESSES
    shares = [runs[k::processes] for k in range(min(processes, len(runs)))]
    if len(shares) == 1:
        return run_batch(cfg, name, runs, ideal_vreg, kit_drive, cycles)
    with ThreadPoolExecutor(len(shares)) as pool:
        parts = [pool.submit(run_batch, cfg, f"{name}_{k}", share, ideal_vreg, kit_drive, cycles)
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


def lsb_share(f_low, f_high, codes):
    """Percent of frequency per code between two runs codes apart."""
    if not codes > 0 or not f_high > f_low > 0:
        raise deck.BenchError("frequency does not rise with the DAC code (%.6g to %.6g Hz over %s codes)"
                              % (f_low, f_high, codes))
    return (f_high - f_low) / (0.5 * (f_low + f_high)) / codes * 100.0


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

    deck.log("ring bench: nearest to %.0f MHz is band %d code %d at %.2f MHz" % (
        TARGET_MHZ, target_band, target_code, target["f"] * 1e-6))
    for band in range(BANDS):
        low, high = table[band]
        if low["f"] <= TARGET_MHZ * 1e6 <= high["f"]:
            share = (TARGET_MHZ * 1e6 - low["f"]) / (high["f"] - low["f"])
            deck.log("ring bench: %.0f MHz in band %d near code %d (linear between the DAC ends)" % (
                TARGET_MHZ, band, round(share * CODE_TOP)))
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(bench, "ring"))
