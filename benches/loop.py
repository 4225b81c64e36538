#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

import deck
import pull
from deck import BenchError, log
from measure import bracket
from measure import pull as pull_fit
from measure import recovery
from measure import waveform as wf
from model import step as model_step
from netlist import (BRACKET_SAVED, F_REF, FREE_SAVED, REF_DELAY, SAVED, STEP_SAVED, STEPS_PER_CYCLE, T_REF,
                     drive, full_deck, reference, reference_edges, static_logic, supply_line)


# LOOP DECK
# The whole deck's run to settle took 26.0 CPU minutes at tt with KLU on the machine of 44741d7's run and
# 72.9 on the machine of 277fe59's, over the 30 a corner past which the specification's two-run split
# serves in its place (doc/failures/ci-cpu-budget.md). The sign-off run therefore runs the split's
# transistor half (the bracket decks below) at every corner, and `make loop` runs the whole deck at any
# corner (LOOP_CORNERS).
SPLIT_CORNERS = ("tt", "ss", "ff")
PRESET_OFFSET_LSB = 4
LOOP_CYCLES = 86
WINDOW_CYCLES = 24          # 8 cycles ahead of the 16-cycle spur window
SPUR_CYCLES = 16

# PHASE-STEP DECK
# The decay fit stops at the first cycle whose remaining error is under a tenth of the step, which came
# by the fourth pulse after it at every corner, model and transistors alike, in the runs of 277fe59 and
# f8e64ff, so 5 cycles after the step give every figure of the comparison that 8 gave. The deck starts in
# lock (below), but the window's first opening at cycle 7 still moves the ring by about 25 ps at ss, which
# moved 1.0 ps in the 12th cycle and halves a cycle; 14 cycles bring that under the comparison's 0.5 ps floor.
STEP_AT_CYCLES = 14
STEP_SHOWN = 5
STEP_SETTLE_SHOWN = 8       # cycles before the step that the log shows
STEP_S = model_step.STEP_S
DRIFT_FLOOR_PS = 0.5         # the least drift a cycle that the comparison's floor takes

# START IN LOCK
# Reference delay per corner that lands the first pulse of a static deck on the ring's settled phase,
# from the ring's own phase at the first pulse in the bracket and phase-step decks of 65f344c's clean-clone
# run (452, 633 and 283 ps after its rising crossing at tt, ss and ff, settled at 34, 57 and 13 ps).
# Without it the first pulse landed up to 600 ps from lock, and at ss the ring still pulled in over
# the judged cycles (doc/failures/bracket-pull-in-judged-ss.md). The pull deck keeps the plain delay,
# because its plan walks the pulse through the whole period.
LOCK_TRIM_PS = {"tt": -418.0, "ss": -576.0, "ff": -270.0}
# The divider's window first opens at the third pulse after the align request, and the detector's load
# then moves the ring's settled phase by about 23 ps at ss. With the request 1.5 cycles in, the ring
# overshot by 10 ps and the ripple deck drifted 3.4 ps over its window at ss, against 1.8 ps with it at 4.5.
ALIGN_AT_CYCLES = 4.5

# IN-DECK NULL
# The band table's null comes from a light free-running deck at a 20 ps step. The whole deck at the
# loop's step runs 2 to 8 codes away from it: the step alone moves the ring's frequency by about
# 900 ppm between 20 and 6.25 ps, and the detector, whose sampling cycle loads stages 1 and 2, slows the
# ring by about 1000 ppm against its precharged state (doc/failures/loop-null-deck.md). So the DAC is
# judged against the null of the whole deck itself: the same blocks with injection off, run until the
# regulators and bias settle, its frequency read over the last cycles.
NULL_CYCLES = 16
NULL_MEASURED = 4

# BRACKET DECKS
# The split's transistor half: static codes at the whole deck's null plus and minus 4 LSB, injection on
# and one align request. From cycle 8 on, ten reference cycles must each hold N output cycles, and
# every decision at their 11 edges must point back to the null. Spur and power are read over the same
# ten cycles.
BRACKET_FROM = 8            # first cycle judged, after the alignment
BRACKET_JUDGED = 10
BRACKET_CYCLES = BRACKET_FROM + BRACKET_JUDGED + 1
BRACKET_SIGNS = {"above": 1, "below": -1}

# RIPPLE DECK
RIPPLE_DEFAULT = "10m@5meg"
RIPPLE_SETTLE_CYCLES = 12
RIPPLE_DRIFT_PS = 2.0            # most drift over the window for a settled figure

# PHASE SWEEP DECK
# Static code at the band table's null and one align request. After SWEEP_SETTLE cycles the reference
# period steps from SWEEP_RATE_PS below T_REF to as far above it and back, in SWEEP_STEPS steps each way,
# so the pulse's phase walks through the detector's zero once in each direction at the loop's own pulse
# spacing. A decision that stays with the previous one shows as a flip that moves with the direction.
SWEEP_SETTLE = 8
SWEEP_RATE_PS = 20.0
SWEEP_STEPS = 17

# RESTART DECK
RESTART_OFF_AT = 10
RESTART_ON_AT = 40
RESTART_CYCLES = 80

# REGISTER MAP
REG_CTRL = 0x0
REG_N = 0x1
REG_BAND = 0x2
REG_DAC_LO = 0x3
REG_DAC_HI = 0x4
REG_GAIN = 0x5
CTRL_TRACK = 0x3            # track, ring regulator on
CTRL_OFF = 0x0
RESET_VALUES = {REG_N: 16, REG_BAND: 16}
DAC_RESET = 512
# GAIN: acquisition step in bits 7:4 (2^ACQ accumulator units, 128 to an LSB), final gear's scale of
# the band table in bits 2:0 (4 takes the table as it is). The logic's reset (ACQ 8, 2 LSB a decision)
# is sized by the model's lock sweep for the fine search's residual of about 100 codes and the DAC's
# path through vbp, about 5 cycles at ss (doc/model.md). The loop deck starts from a preset 4 LSB
# from the null, where the loop takes half an LSB a decision, as a start near lock calls for.
LOOP_GAIN = 0x64
FIRST_WRITE = 2.5           # the reset synchroniser holds the registers for two cycles

# Reference delay per corner that puts the first injected pulse about a quarter ring period
# from the lock point. The bench prints the error it measures as initial_phase_error_ps. At tt a
# trim of -280 ps gave -580 ps, and -548 ps then gave -310 ps; ss and ff gave +367 and -342 ps
# with no trim, so they keep none.
PHASE_TRIM_PS = {"tt": -548.0, "ss": 0.0, "ff": 0.0}


# SETTINGS
def loop_settings(cfg, mode):
    cfg["n"] = deck.division_ratio(os.environ.get("N", "16"))
    text = os.environ.get("RIPPLE", "")
    if mode == "ripple" and not text:
        text = RIPPLE_DEFAULT
    cfg["ripple"] = parse_ripple(text) if mode == "ripple" else None
    cfg["period"] = T_REF / cfg["n"]
    return cfg


def parse_ripple(text):
    match = re.fullmatch(r"([\d.]+)(m|u)?@([\d.]+)(k|meg)?", text.strip().lower())
    if not match:
        raise BenchError(f"RIPPLE must look like 10m@5meg, got {text!r}")
    try:
        amplitude = float(match.group(1)) * {"m": 1e-3, "u": 1e-6, None: 1.0}[match.group(2)]
        frequency = float(match.group(3)) * {"k": 1e3, "meg": 1e6, None: 1.0}[match.group(4)]
    except ValueError:
        raise BenchError(f"RIPPLE must look like 10m@5meg, got {text!r}") from None
    if not 0 < amplitude <= 0.2 or not 0.1e6 <= frequency <= 25e6:
        raise BenchError(f"RIPPLE out of range (up to 200 mV, 100 kHz to 25 MHz): {text!r}")
    return amplitude, frequency


# REGISTER WRITES
def bus_file(path, writes):
    """d_source rows for rst_n, we, addr[3:0], wdata[7:0]. A write is held for one cycle from
    mid-cycle, so it is taken at the next rising reference edge."""
    rows = {0.0: (0, 0, 0, 0), 0.5: (1, 0, 0, 0)}
    for cycle, addr, data in sorted(writes):
        rows.setdefault(cycle + 1, (1, 0, 0, 0))
        rows[cycle] = (1, 1, addr, data)
    lines = ["* time rst_n we addr3..0 wdata7..0"]
    for cycle in sorted(rows):
        rst_n, we, addr, data = rows[cycle]
        bits = [rst_n, we] + [(addr >> k) & 1 for k in (3, 2, 1, 0)] + [(data >> k) & 1 for k in range(7, -1, -1)]
        lines.append(f"{cycle * T_REF * 1e9:.4f}n " + " ".join(f"{bit}s" for bit in bits))
    path.write_text("\n".join(lines) + "\n")


def start_writes(cfg, band, dac, first=FIRST_WRITE, gain=LOOP_GAIN):
    """Register writes that start the loop. N and BAND are skipped at their reset values. A DAC preset
    other than 512 is written as both bytes, the high byte last, because its write commits the preset.
    GAIN is written first, since it does not restart the loop."""
    if not 0 <= dac < 1024:
        raise BenchError(f"DAC preset {dac} is outside 0 to 1023")
    writes = [(REG_GAIN, gain)]
    writes += [(addr, data) for addr, data in ((REG_N, cfg["n"]), (REG_BAND, band)) if RESET_VALUES[addr] != data]
    if dac != DAC_RESET:
        writes += [(REG_DAC_LO, dac & 0xFF), (REG_DAC_HI, dac >> 8)]
    writes.append((REG_CTRL, CTRL_TRACK))
    return [(first + index, addr, data) for index, (addr, data) in enumerate(writes)]


# LOGIC IN D_COSIM
# Nodes of the wrapper's logic_out, most significant bit first; lcal_fail stays a digital node
LOGIC_OUTPUTS = ([f"lb{k}" for k in range(4, -1, -1)] + [f"ld{k}" for k in range(9, -1, -1)] + ["linj"]
                 + [f"ln{k}" for k in range(4, -1, -1)] + ["lalign", "lldo_en", "llock", "lcal_fail"])


def logic(cfg, bus):
    vdd = cfg["vdd"]
    # outputs leave inverted, and a kit inverter at each block restores them
    inverted = " ".join(name if name in ("llock", "lcal_fail") else f"~{name}" for name in LOGIC_OUTPUTS)
    bridged = ([f"lb{k}" for k in range(5)] + [f"ld{k}" for k in range(10)] + [f"ln{k}" for k in range(5)]
               + ["linj", "lalign", "lldo_en"])
    inputs = "dclk drst_n dwe da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0 dearly dvalid ddiv4"
    return f"""* LOGIC
abus [drst_n dwe da3 da2 da1 da0 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] bus_src
.model bus_src d_source(input_file="{bus}")
abr_in [ref_out early valid div4] [dclk dearly dvalid ddiv4] adc_logic
alogic [{inputs}] [{inverted}] logic_cosim
.model logic_cosim d_cosim simulation="ivlng" sim_args=["{cfg['vvp'].name}"] delay=5e-12
.model adc_logic adc_bridge(in_low=0.745 in_high=0.755 rise_delay=5e-12 fall_delay=5e-12)
abr_out [{' '.join(bridged)}] [{' '.join(name + '_a' for name in bridged)}] dac_logic
abr_lock [llock] [lock] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=30e-12 t_fall=30e-12)
{drive(vdd)}
"""


def phase_delay(cfg):
    trim = PHASE_TRIM_PS.get(cfg["corner"], 0.0) * 1e-12
    return REF_DELAY + trim


def loop_deck(cfg, band, preset, cycles, name, delay):
    bus = cfg["dir"] / f"{name}_bus.txt"
    bus_file(bus, start_writes(cfg, band, preset))
    control = reference(reference_edges(cycles, delay), cfg["vdd"]) + "\n" + logic(cfg, bus.name)
    return full_deck(cfg, f"closed loop at N = {cfg['n']}, corner {cfg['corner']}", supply_line(cfg),
                     control, cycles * T_REF, STEPS_PER_CYCLE, f"{name}.txt")


def lock_delay(cfg):
    """Reference delay of a static deck started in lock at the configuration's corner."""
    return REF_DELAY + LOCK_TRIM_PS.get(cfg.get("corner"), 0.0) * 1e-12


def static_deck(cfg, band, code, edges, title, name, saved=STEP_SAVED):
    """Static codes in place of the logic, injection on from the start and one align request."""
    control = reference(edges, cfg["vdd"]) + "\n" + static_logic(cfg, band, code, edges[0] + ALIGN_AT_CYCLES * T_REF)
    return full_deck(cfg, f"{title} at N = {cfg['n']}, corner {cfg['corner']}", supply_line(cfg),
                     control, (len(edges) - 1) * T_REF, STEPS_PER_CYCLE, f"{name}.txt", saved)


def free_deck(cfg, band, code, name):
    """The whole deck at static codes with injection off, as the fine search sees the ring."""
    control = reference(reference_edges(NULL_CYCLES, REF_DELAY), cfg["vdd"]) + "\n" + static_logic(cfg, band, code, None)
    return full_deck(cfg, f"free-running whole deck at code {code}, N = {cfg['n']}, corner {cfg['corner']}",
                     supply_line(cfg), control, NULL_CYCLES * T_REF, STEPS_PER_CYCLE, f"{name}.txt", FREE_SAVED)


def deck_null(cfg, null, wave):
    """Code at which the whole deck's free-running ring runs at N times the reference, from its
    frequency at the band table's null and the band's slope."""
    t = wave["time"]
    start = t[-1] - NULL_MEASURED * T_REF
    frequency = wf.frequency(t, wave["v(o1p)"] - wave["v(o1n)"], 0.0, start, t[-1])
    error = frequency - cfg["n"] * F_REF
    code = null["code"] - error / null["lsb_hz"]
    log(f"whole deck at code {null['code']}: {frequency / 1e6:.4f} MHz, null at code {code:.1f}")
    return {"null_deck": code, "null_deck_ppm": 1e6 * error / (cfg["n"] * F_REF)}


def step_deck(cfg, band, code):
    edges = reference_edges(STEP_AT_CYCLES + STEP_SHOWN, lock_delay(cfg))
    edges = [edge + (STEP_S if k >= STEP_AT_CYCLES else 0.0) for k, edge in enumerate(edges)]
    return static_deck(cfg, band, code, edges, "reference phase step", "step")


def bracket_deck(cfg, band, code, name):
    return static_deck(cfg, band, code, reference_edges(BRACKET_CYCLES, lock_delay(cfg)), f"static code {code}",
                       name, BRACKET_SAVED)


# MEASUREMENT
def dac_codes(wave, times):
    codes = []
    for time in times:
        index = min(np.searchsorted(wave["time"], time), len(wave["time"]) - 1)
        vreg = wave["v(vreg)"][index]
        codes.append(sum(int(wave[f"v(d{k})"][index] > vreg / 2) << k for k in range(10)))
    return np.array(codes)


def ring_edges(wave):
    return wf.crossings(wave["time"], wave["v(o1p)"] - wave["v(o1n)"], 0.0, "rise")


def children_seconds():
    return 60 * deck.cpu_minutes()


def measure_loop(cfg, wave, null, judged):
    t = wave["time"]
    vdd = cfg["vdd"]
    period = cfg["period"]
    stop = t[-1]
    ref_edges = wf.crossings(t, wave["v(ref_src)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges < stop - period]
    out_edges = wf.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    if len(ref_edges) < WINDOW_CYCLES + 2:
        raise BenchError(f"only {len(ref_edges)} reference edges in the run")
    inj = wave["v(inj_en)"] > 0.75
    if not inj.any():
        raise BenchError("injection never turned on")
    t_on = t[int(np.argmax(inj))]

    # detector results as the logic samples them, just ahead of each reference edge
    samples = ref_edges[1:] - 1e-9
    detector = wf.decisions(t, wave["v(early)"], wave["v(valid)"], samples, 0.75)
    codes = dac_codes(wave, ref_edges + 0.5 * T_REF)
    # the preset reaches the DAC at the entry to tracking, before injection turns on, so the first
    # move counted is the first decision's
    moved = np.flatnonzero((np.diff(codes) != 0) & (ref_edges[:-1] >= t_on))
    if len(moved) == 0:
        raise BenchError(f"the DAC never moved from {codes[-1]} after injection turned on")
    first_used = int(moved[0])
    window = ref_edges[-(WINDOW_CYCLES + 1):]
    verdict = wf.lock_verdict(window, out_edges, cfg["n"], period, codes[-1], judged,
                              detector[first_used:], WINDOW_CYCLES)

    # spur and power over the settled window
    spur_start = window[-(SPUR_CYCLES + 1)]
    spur = wf.spur_dbc(t, wave["v(clk_out)"] - vdd / 2, F_REF, cfg["n"], spur_start)
    power = wf.power_mw(t, wave["v(vdd)"], wave["i(vdd)"], spur_start, spur_start + SPUR_CYCLES * T_REF)

    # phase error at the first pulse against the settled phase of the ring
    ring = ring_edges(wave)
    first_ref = ref_edges[ref_edges > t_on][0]
    before = ring[ring < first_ref - 0.2e-9][-4:]
    local = np.mean(np.diff(before))
    free_phase = (before[-1] - first_ref) % local
    settled = np.median(wf.phase_errors(window, ring, period)) % period
    initial = (free_phase - settled + period / 2) % period - period / 2

    errors = wf.phase_errors(window, out_edges, period)
    used = detector[first_used:]
    log(f"DAC codes per reference cycle: {codes.tolist()}")
    log(f"detector per reference cycle: {detector.tolist()}")
    log(f"phase errors in the window (ps): {np.round(errors * 1e12, 1).tolist()}")
    log(f"verdict: {verdict}")
    return {
        "locked": int(bool(verdict["locked"])),
        "lock_flag": int(wave["v(lock)"][-1] > vdd / 2),
        "counts_ok": int(verdict["counts_ok"]),
        "phase_ok": int(verdict["phase_ok"]),
        "drift_ok": int(verdict["drift_ok"]),
        "dac_ok": int(verdict["dac_ok"]),
        "signs_ok": int(verdict["signs_ok"]),
        "decided_ok": int(verdict["decided_ok"]),
        "drift_ps": verdict["drift_s"] * 1e12,
        "phase_dev_ps": verdict["max_phase_dev_s"] * 1e12,
        "dac_start": int(codes[np.searchsorted(ref_edges, t_on)]),
        "dac_end": int(codes[-1]),
        "dac_null": null["code"],
        "dac_end_from_null": codes[-1] - judged,
        "dac_min": int(codes[first_used:].min()),
        "dac_max": int(codes[first_used:].max()),
        "band": null["band"],
        "decisions_early": int(np.count_nonzero(used == 1)),
        "decisions_late": int(np.count_nonzero(used == -1)),
        "slips": int(np.count_nonzero(used == 0)),
        "initial_phase_error_ps": initial * 1e12,
        "spur_dbc": spur,
        "power_mw": power,
    }


def measure_step(cfg, wave, delay=REF_DELAY):
    """Ring phase against the reference grid of before the step, half a reference cycle after each pulse,
    where the ring has long settled from it and no pulse has yet moved it. delay is the deck's first
    reference edge."""
    period = cfg["period"]
    t = wave["time"]
    first = STEP_AT_CYCLES - STEP_SETTLE_SHOWN
    last = STEP_AT_CYCLES + STEP_SHOWN - 1
    samples = delay + T_REF * (np.arange(first - 1, last + 1) + 0.5)
    if t[-1] < samples[-1] + period:
        raise BenchError(f"the step run ends at {t[-1] * 1e9:.1f} ns, before its last sample")

    # one pulse in the first quarter of each cycle read, so that the ring has settled from it
    pulses = wf.crossings(t, wave["v(pulse)"], 0.75, "rise")
    for early, late in zip(samples[:-1], samples[1:]):
        inside = pulses[(pulses > early) & (pulses < late)]
        if len(inside) != 1 or not late - 0.5 * T_REF < inside[0] < late - 0.25 * T_REF:
            raise BenchError(f"{len(inside)} pulses between {early * 1e9:.1f} and {late * 1e9:.1f} ns, "
                             "one in the first quarter of the cycle expected")

    errors = wf.phase_errors(samples[1:], ring_edges(wave), period)
    errors = errors - errors[STEP_SETTLE_SHOWN - 1]
    settling, response = errors[:STEP_SETTLE_SHOWN], errors[STEP_SETTLE_SHOWN:]
    figures = {f"step_phase_ps_{k}": value * 1e12 for k, value in enumerate(response)}
    figures["step_final_ps"] = response[-1] * 1e12
    figures["step_settle_ps"] = (settling[-1] - settling[-2]) * 1e12
    log(f"ring phase over the {STEP_SETTLE_SHOWN} cycles before the step (ps): {np.round(settling * 1e12, 2).tolist()}")
    log(f"ring phase after a {STEP_S * 1e12:.0f} ps reference step (ps): {np.round(response * 1e12, 2).tolist()}")
    return figures


def measure_ripple(cfg, wave):
    """Peak-to-peak deviation of CLK_OUT's rising edges from an ideal clock over one ripple period from
    RIPPLE_SETTLE_CYCLES on, and the drift of the output's phase over that period: the mean deviation of
    one reference cycle's edges at the window's end less that at its start. The window must hold a whole
    number of ripple periods, so that both cycles see the same ripple, and a drift over RIPPLE_DRIFT_PS
    refuses the figure."""
    t = wave["time"]
    vdd = cfg["vdd"]
    _, frequency = cfg["ripple"]
    out_edges = wf.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    start = RIPPLE_SETTLE_CYCLES * T_REF
    cycles = math.ceil(F_REF / frequency)
    span = cycles * T_REF
    if t[-1] < start + span:
        raise BenchError("the ripple run is shorter than one ripple period after settling")
    edges = out_edges[(out_edges >= start) & (out_edges <= start + span)]
    try:
        figures = {"jitter_pp_ps": wf.jitter_pp(edges, cfg["period"]) * 1e12,
                   "measured_ripple_periods": span * frequency}
    except ValueError as error:
        raise BenchError(f"ripple window: {error}") from None
    if abs(span * frequency - round(span * frequency)) > 1e-6:
        raise BenchError(f"the window of {cycles} reference cycles holds {span * frequency:.3f} ripple periods, "
                         f"so its drift can't be read, and the jitter of {figures['jitter_pp_ps']:.1f} ps is refused")

    n = int(round(T_REF / cfg["period"]))
    later = out_edges[out_edges >= start][:cycles * n + n]
    if len(later) < cycles * n + n:
        raise BenchError("the ripple run ends before one reference cycle past the window")
    index = np.round((later - later[0]) / cfg["period"])
    if np.any(index != np.arange(len(later))):
        raise BenchError("output edges in the ripple run are not one period apart")
    deviation = later - later[0] - index * cfg["period"]
    figures["drift_ps"] = (deviation[-n:].mean() - deviation[:n].mean()) * 1e12
    log(f"ripple window from cycle {RIPPLE_SETTLE_CYCLES}: jitter {figures['jitter_pp_ps']:.2f} ps peak to peak, "
        f"drift {figures['drift_ps']:+.2f} ps")
    if not abs(figures["drift_ps"]) <= RIPPLE_DRIFT_PS:
        raise BenchError(f"the output drifted {figures['drift_ps']:+.2f} ps over the ripple window, more than "
                         f"{RIPPLE_DRIFT_PS:g} ps, so the ring had not settled and the jitter is refused")
    return figures


def measure_restart(cfg, wave):
    t = wave["time"]
    # a write held from mid-cycle is taken at the next reference edge
    off = REF_DELAY + RESTART_OFF_AT * T_REF
    on = REF_DELAY + RESTART_ON_AT * T_REF
    ref_out = wf.crossings(t, wave["v(ref_out)"], 0.75, "rise")
    ring = ring_edges(wave)
    ldo_en = wave["v(ldo_en)"] > cfg["vdd"] / 2
    late_off = off + 0.75 * (on - off)
    return {
        "clock_edges_while_off": int(np.count_nonzero((ref_out > off) & (ref_out < on))),
        "ldo_en_low_while_off": int(not ldo_en[(t > off + T_REF) & (t < on - 0.1 * T_REF)].any()),
        "ldo_en_high_after": int(ldo_en[t > on + T_REF].all()),
        "vreg_min_v": float(wave["v(vreg)"][t > off].min()),
        "vreg_end_v": float(wave["v(vreg)"][-1]),
        "vregc_min_v": float(wave["v(vregc)"].min()),
        "ring_edges_late_off": int(np.count_nonzero((ring > late_off) & (ring < on))),
        "ring_edges_last_cycle": int(np.count_nonzero(ring > t[-1] - T_REF)),
    }


# PHASE-STEP COMPARISON
def measured_response(measured):
    return np.array([measured[f"step_phase_ps_{k}"] for k in range(STEP_SHOWN)]) * 1e-12


def predicted_step(cfg, band, code, curve, error):
    params = model_step.parameters(curve, band, code, cfg["n"], cfg["corner"])
    return model_step.step_response(params, band, code, STEP_SHOWN, cfg["n"], STEP_S, error)


def compare_step(cfg, band, code, curve, measured, error):
    """The sampled loop model's recovery from the same step, at the same band and code, with the pull
    curve measured at that code and the whole deck's free-running error there (error, a share of
    frequency), against the transistors' recovery. The ring's own drift in the last cycle before the
    step, at least DRIFT_FLOOR_PS, is the floor under which a residual is not told apart."""
    predicted = predicted_step(cfg, band, code, curve, error)
    transistors = measured_response(measured)
    log(f"model's ring phase after the step (ps): {np.round(predicted * 1e12, 2).tolist()}")
    figures = {f"model_step_phase_ps_{k}": value * 1e12 for k, value in enumerate(predicted)}
    floor = max(abs(measured["step_settle_ps"]), DRIFT_FLOOR_PS) / (STEP_S * 1e12)
    try:
        result = recovery.compare(predicted, transistors, STEP_S, floor)
    except ValueError as error:
        # the comparison cannot be made, so agreement_pct is not printed and its row fails for want of a
        # value, while the bench's other figures (spur, power, the pull deck's) are still printed
        log(f"phase-step comparison not made: {error}")
        return figures
    ours, theirs = result["model"], result["transistors"]
    log(f"first pulse corrects {100 * theirs['first']:.1f} % of the step on transistors, {100 * ours['first']:.1f} % "
        f"in the model; residual summed over {STEP_SHOWN} cycles with a floor of {100 * floor:.2f} % a cycle "
        f"{theirs['residual']:.4f} and {ours['residual']:.4f} of the step; decay constant "
        + (f"{theirs['decay_cycles']:.3f} and {ours['decay_cycles']:.3f} cycles" if "decay_pct" in result
           else "not compared, since a recovery has fewer than two cycles above a tenth of the step"))
    (cfg["dir"] / "step_comparison.json").write_text(json.dumps({
        "band": band, "code": code, "step_s": STEP_S, "free_running_error": error, "floor": floor,
        "transistors_s": transistors.tolist(), "model_s": predicted.tolist(),
        "pull": {key: np.asarray(value).tolist() for key, value in curve.items()},
    }, indent=1) + "\n")
    figures.update({
        "first_correction_pct": 100 * theirs["first"],
        "model_first_correction_pct": 100 * ours["first"],
        "residual_sum": theirs["residual"],
        "model_residual_sum": ours["residual"],
        "first_diff_pct": result["first_pct"],
        "residual_diff_pct": result["residual_pct"],
        "agreement_pct": result["agreement_pct"],
    })
    if "decay_pct" in result:
        figures.update({"decay_cycles": theirs["decay_cycles"], "model_decay_cycles": ours["decay_cycles"],
                        "decay_diff_pct": result["decay_pct"]})
    return figures


# BENCHES
def compile_logic(cfg):
    # ngspice folds a .model line to lower case, so the image is named from the run folder, where
    # every deck runs, and never by a path that may hold capitals
    cfg["vvp"] = cfg["dir"] / "logic.vvp"
    sources = sorted(str(path) for path in (deck.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL found in rtl/")
    subprocess.run(["iverilog", "-g2012", "-s", "oshen_tick_cosim", "-o", str(cfg["vvp"])] + sources,
                   check=True)


def prepare(cfg):
    compile_logic(cfg)
    return deck.find_null(cfg, cfg["n"])


def own_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return (usage.ru_utime + usage.ru_stime) / 60


def loop_bench(cfg):
    """The phase-step deck and the pull deck at the band table's null, the model's prediction and the
    comparison at every corner; beside them the whole deck and its null deck where LOOP_CORNERS names the
    corner (make loop), or else the split's transistor half where it runs."""
    loop_settings(cfg, "loop")
    corners = [name for name in os.environ.get("LOOP_CORNERS", "").split(",") if name]
    whole = cfg["corner"] in corners
    split = not whole and cfg["corner"] in SPLIT_CORNERS
    if cfg["n"] != pull.N and not (whole or split):
        raise BenchError(f"the phase-step comparison runs at N = {pull.N}, and neither the whole deck nor the "
                         f"split runs at {cfg['corner']}, so N = {cfg['n']} leaves nothing to run")
    start = deck.cpu_minutes()
    if whole:
        compile_logic(cfg)
    null = deck.find_null(cfg, cfg["n"])
    band, code = null["band"], null["code"]
    figures = {"band": band, "code": code, "lsb_pct": 100 * null["lsb_hz"] / (cfg["n"] * F_REF),
               "cpu_minutes_search": deck.cpu_minutes() - start}

    # DECKS
    # One ngspice process a lane, three at most. The bracket decks need the whole deck's null, so one
    # follows the null deck in its lane and the other follows the phase-step deck once that null is known.
    names = ("step", "pull", "free", "loop", "above", "below")
    paths = {name: cfg["dir"] / f"{name}.sp" for name in names}
    finished = set()
    in_deck = {}

    def deck_centre():
        if not in_deck:
            in_deck.update(deck_null(cfg, null, deck.read(cfg["dir"] / "free.txt", FREE_SAVED)))
        return int(round(in_deck["null_deck"]))

    def bracket(name):
        if paths["free"] not in finished:
            return None
        return (paths[name], bracket_deck(cfg, band, deck_centre() + BRACKET_SIGNS[name] * PRESET_OFFSET_LSB, name))

    lanes = []
    if cfg["n"] == pull.N:
        pull_text, measure_pull = pull.pull_run(cfg, band, code)
        lanes += [[(paths["pull"], pull_text)], [(paths["step"], step_deck(cfg, band, code))]]
    else:
        log(f"the phase-step comparison runs at N = {pull.N} only, so the step and pull decks are not run")
    if whole:
        preset = code + PRESET_OFFSET_LSB
        cycles = int(os.environ.get("LOOP_CYCLES", LOOP_CYCLES))
        lanes.insert(0, [(paths["loop"], loop_deck(cfg, band, preset, cycles, "loop", phase_delay(cfg)))])
        lanes.append([(paths["free"], free_deck(cfg, band, code, "free"))])
    elif split:
        below = [lambda: bracket("below")]
        if lanes:
            lanes[-1] += below
        else:
            lanes.append(below)
        lanes.append([(paths["free"], free_deck(cfg, band, code, "free")), lambda: bracket("above")])
    elif cfg["n"] == pull.N:
        lanes.append([(paths["free"], free_deck(cfg, band, code, "free"))])
    minutes = deck.run_lanes(lanes, finished=finished)
    for name, path in paths.items():
        if path in minutes:
            figures[f"cpu_minutes_{name}"] = minutes[path]

    # PHASE STEP
    if cfg["n"] == pull.N:
        measured = measure_step(cfg, deck.read(cfg["dir"] / "step.txt", STEP_SAVED), lock_delay(cfg))
        pull_figures, curve = measure_pull()
        log(f"pull at band {band}, code {code}: beta {curve['beta']:.3f}, lock point {curve['lock_s'] * 1e12:.1f} ps")
        figures.update(measured)
        # the pull bench's figures from the same deck (its null search, band, code and step), as the
        # detector_offset and lock_range rows read them
        figures.update({f"pull_{name}": value for name, value in pull_figures.items()})
        # the step deck runs at the band table's null, where the ring runs off N x F_REF by the free deck's error
        deck_centre()
        free_error = in_deck["null_deck_ppm"] * 1e-6
        log(f"free-running error at code {code}: {in_deck['null_deck_ppm']:+.1f} ppm (free deck), given to the model")
        figures.update(compare_step(cfg, band, code, curve, measured, free_error))

    # WHOLE DECK OR THE SPLIT'S TRANSISTOR HALF
    if whole:
        deck_centre()
        figures.update(measure_loop(cfg, deck.read(cfg["dir"] / "loop.txt", SAVED), null, in_deck["null_deck"]))
        figures.update(in_deck)
        figures["preset_from_null"] = preset - in_deck["null_deck"]
    elif split:
        figures.update(in_deck)
        figures.update(split_figures(cfg, deck_centre()))
        log("spur and power come from the split's transistor half (the worse bracket deck); the split's "
            "settling run is not built, so the bench prints no lock figure")
    else:
        log(f"neither the whole deck nor the split's transistor half runs at {cfg['corner']} in the sign-off run "
            "(CPU time, doc/failures/ci-cpu-budget.md); the bench prints no lock, spur or power figures here, "
            f"and `make loop CORNER={cfg['corner']}` runs the whole deck")
    figures["cpu_minutes"] = deck.cpu_minutes() - start + own_cpu_minutes()
    return figures


def measure_bracket(cfg, wave):
    """From BRACKET_FROM on: the detector's early, late and missing decisions, the output's count in
    each reference cycle, the spur and power over the judged cycles, the pulse's settled phase and
    shift as the pull deck reads them, and vbp's drift."""
    t = wave["time"]
    vdd = cfg["vdd"]
    ref_edges = wf.crossings(t, wave["v(ref_src)"], vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges > BRACKET_FROM * T_REF) & (ref_edges < t[-1] - 2e-9)][:BRACKET_JUDGED + 1]
    if len(ref_edges) < BRACKET_JUDGED + 1:
        raise BenchError(f"{len(ref_edges)} reference edges from cycle {BRACKET_FROM} on, {BRACKET_JUDGED + 1} needed")
    detector = wf.decisions(t, wave["v(early)"], wave["v(valid)"], ref_edges - 1e-9, 0.75)
    early, late, none = (int(np.count_nonzero(detector == value)) for value in (1, -1, 0))
    out_edges = wf.crossings(t, wave["v(clk_out)"], vdd / 2, "rise")
    start = ref_edges[0]
    try:
        verdict = wf.lock_verdict(ref_edges, out_edges, cfg["n"], cfg["period"], 0, 0, detector,
                                  len(ref_edges) - 1)
        spur = wf.spur_dbc(t, wave["v(clk_out)"] - vdd / 2, F_REF, cfg["n"], start, BRACKET_JUDGED)
        power = wf.power_mw(t, wave["v(vdd)"], wave["i(vdd)"], start, start + BRACKET_JUDGED * T_REF)
        phase, shift, period, residual = settled_pulses(cfg, wave, start)
        vbp = bracket.cycle_means(t, wave["v(vbp)"], ref_edges)
        vbp_drift, vbp_dev = bracket.drift(vbp)
        load_drift, _ = bracket.drift(bracket.cycle_means(t, wave["v(vreg)"] - wave["v(vbp)"], ref_edges))
        # the ring's own slip against the reference in each cycle, whatever the pulse does to it
        slip_drift, _ = bracket.drift(shift[:-1] + np.diff(phase))
    except ValueError as error:
        raise BenchError(f"bracket deck: {error}") from None
    log(f"settled pulse phase after the ring's rising crossing (ps): {np.round(phase * 1e12, 2).tolist()}")
    log(f"shift a pulse (ps): {np.round(shift * 1e12, 2).tolist()}; period {period * 1e12:.3f} ps, "
        f"worst fit residual {residual * 1e12:.2f} ps")
    log(f"vbp over each judged cycle (V): {np.round(vbp, 6).tolist()}")
    return {"early": early, "late": late, "none": none, "count_error": verdict["worst_count_error"],
            "phase_dev_ps": verdict["max_phase_dev_s"] * 1e12, "drift_ps": verdict["drift_s"] * 1e12,
            "spur_dbc": spur, "power_mw": power,
            "pulse_phase_ps": float(np.median(phase)) * 1e12, "pulse_phase_drift_ps": (phase[-1] - phase[0]) * 1e12,
            "pulse_shift_ps": float(np.median(shift)) * 1e12, "fit_residual_ps": residual * 1e12,
            "vbp_v": float(np.mean(vbp)), "vbp_drift_uv": vbp_drift * 1e6, "vbp_dev_uv": vbp_dev * 1e6,
            "vreg_less_vbp_drift_uv": load_drift * 1e6, "slip_drift_ps": slip_drift * 1e12}


def settled_pulses(cfg, wave, start):
    """Phase and shift of the pulses from start on, read from the ring's crossings between them."""
    t = wave["time"]
    vregc = float(np.median(wave["v(vregc)"]))
    up = wf.crossings(t, wave["v(pulse)"], vregc / 2, "rise")
    down = wf.crossings(t, wave["v(pulse)"], vregc / 2, "fall")
    down = down[down > up[0]]
    count = min(len(up), len(down))
    centres = (up[:count] + down[:count]) / 2
    # the pulse ahead of the first judged cycle anchors its gap
    centres = centres[centres > start - T_REF]
    stage = wave["v(o1p)"] - wave["v(o1n)"]
    scale = cfg["period"] / pull.T0
    return bracket.settled_pulses(wf.crossings(t, stage, 0.0, "rise"), wf.crossings(t, stage, 0.0, "fall"), centres,
                                  cfg["period"], pull.SETTLE * scale, pull.GUARD * scale)


def bracket_figures(results, codes):
    """results: the two decks' measures by 'above' and 'below', codes their DAC codes. The worse
    deck's spur and power are the most that a loop settled between the two codes can show."""
    above, below = results["above"], results["below"]
    figures = {}
    for name, result in results.items():
        figures.update({f"bracket_{name}_{key}": value for key, value in result.items()})
    towards = above["late"] == 0 and above["none"] == 0 and below["early"] == 0 and below["none"] == 0
    counts = above["count_error"] == 0 and below["count_error"] == 0
    figures["bracket_towards_null"] = int(towards)
    figures["bracket_counts_ok"] = int(counts)
    figures["bracket_ok"] = int(towards and counts)
    figures["spur_dbc"] = max(above["spur_dbc"], below["spur_dbc"])
    figures["power_mw"] = max(above["power_mw"], below["power_mw"])

    # DETECTOR ZERO
    decks = {name: {"phase": result["pulse_phase_ps"] * 1e-12, "shift": result["pulse_shift_ps"] * 1e-12}
             for name, result in results.items()}
    try:
        for name, result in results.items():
            decks[name]["sign"] = bracket.deck_sign(result["early"], result["late"])
        zero = bracket.detector_zero(decks["above"], decks["below"])
    except ValueError as error:
        raise BenchError(f"bracket decks: {error}") from None
    figures["bracket_lock_ps"] = zero["lock_s"] * 1e12
    figures["bracket_beta"] = zero["beta"]
    figures["bracket_zero_ps"] = zero["zero_s"] * 1e12
    figures["bracket_zero_side"] = zero["side"]
    figures["bracket_ps_per_code"] = (above["pulse_phase_ps"] - below["pulse_phase_ps"]) / (codes["above"] - codes["below"])
    # the code at which the pulses would leave no shift, against the null deck's null with injection off
    figures["bracket_shift_null"] = codes["below"] - below["pulse_shift_ps"] * (codes["above"] - codes["below"]) / (
        above["pulse_shift_ps"] - below["pulse_shift_ps"])

    # VBP
    per_code = (above["vbp_v"] - below["vbp_v"]) / (codes["above"] - codes["below"])
    figures["bracket_vbp_uv_per_code"] = per_code * 1e6
    if per_code != 0:
        worst = max(abs(above["vbp_drift_uv"]), abs(below["vbp_drift_uv"]))
        figures["bracket_vbp_drift_codes"] = worst / abs(per_code * 1e6)
    # the ring's frequency drift over the judged cycles, in DAC codes of the two decks' own difference
    per_code = (above["pulse_shift_ps"] - below["pulse_shift_ps"]) / (codes["above"] - codes["below"])
    if per_code > 0:
        figures["bracket_slip_drift_codes"] = max(abs(above["slip_drift_ps"]), abs(below["slip_drift_ps"])) / per_code
    side = {bracket.BETWEEN: "between the decks", bracket.BELOW_BOTH: "below both decks (a bound)",
            bracket.ABOVE_BOTH: "above both decks (a bound)", bracket.REVERSED: "between, with the decisions reversed"}
    log(f"detector's zero {figures['bracket_zero_ps']:.1f} ps from the bracket decks' lock point, "
        f"{side[zero['side']]}; lock point {figures['bracket_lock_ps']:.1f} ps after the ring's rising crossing, "
        f"slope {zero['beta']:.3f}, {figures['bracket_ps_per_code']:.2f} ps a code; vbp "
        f"{figures['bracket_vbp_uv_per_code']:.2f} uV a code, drift {above['vbp_drift_uv']:.1f} and "
        f"{below['vbp_drift_uv']:.1f} uV over the judged cycles ({above['vreg_less_vbp_drift_uv']:.1f} and "
        f"{below['vreg_less_vbp_drift_uv']:.1f} uV against vreg), the ring's slip a cycle {above['slip_drift_ps']:+.2f} "
        f"and {below['slip_drift_ps']:+.2f} ps")
    return figures


def split_figures(cfg, centre):
    """The bracket decks' figures, from their runs at the whole deck's null plus and minus 4 LSB."""
    results, codes = {}, {}
    for name, sign in BRACKET_SIGNS.items():
        codes[name] = centre + sign * PRESET_OFFSET_LSB
        results[name] = result = measure_bracket(cfg, deck.read(cfg["dir"] / f"{name}.txt", BRACKET_SAVED))
        log(f"bracket deck {name} the null at code {codes[name]}: {result['early']} early, {result['late']} late, "
            f"{result['none']} without a decision; worst count error {result['count_error']}; spur "
            f"{result['spur_dbc']:.1f} dBc, power {result['power_mw']:.2f} mW; pulse {result['pulse_phase_ps']:.1f} ps "
            f"after the ring's crossing, shift {result['pulse_shift_ps']:.2f} ps")
    return bracket_figures(results, codes)


def bracket_bench(cfg):
    """Static codes at the null plus and minus 4 LSB: every decision must point back to the null."""
    loop_settings(cfg, "bracket")
    before = children_seconds()
    null = deck.find_null(cfg, cfg["n"])
    deck.run(cfg["dir"] / "free.sp", free_deck(cfg, null["band"], null["code"], "free"))
    in_deck = deck_null(cfg, null, deck.read(cfg["dir"] / "free.txt", FREE_SAVED))
    centre = int(round(in_deck["null_deck"]))
    deck.run_lanes([[(cfg["dir"] / f"{name}.sp", bracket_deck(cfg, null["band"], centre + sign * PRESET_OFFSET_LSB,
                                                                name))] for name, sign in BRACKET_SIGNS.items()])
    figures = {"band": null["band"], "code": null["code"], **in_deck}
    figures.update(split_figures(cfg, centre))
    figures["cpu_minutes"] = (children_seconds() - before) / 60
    return figures


def sweep_deck(cfg, band, code):
    rates = np.linspace(-SWEEP_RATE_PS, SWEEP_RATE_PS, SWEEP_STEPS) * 1e-12
    periods = [T_REF] * SWEEP_SETTLE + [T_REF + rate for rate in np.concatenate((rates, rates[::-1][1:]))] + [T_REF] * 2
    edges = REF_DELAY + np.concatenate(([0.0], np.cumsum(periods)))
    return static_deck(cfg, band, code, list(edges), "reference period swept up and down", "sweep", BRACKET_SAVED)


def measure_sweep(cfg, wave):
    """Each swept pulse's phase, shift and decision; the decision flip on the way up and on the way
    down, from the lock point of the pulses that read late, and the kick of an early decision."""
    t = wave["time"]
    ref_edges = wf.crossings(t, wave["v(ref_src)"], cfg["vdd"] / 2, "rise")
    swept = 2 * SWEEP_STEPS - 1
    if len(ref_edges) < SWEEP_SETTLE + swept + 1:
        raise BenchError(f"{len(ref_edges)} reference edges in the sweep run, {SWEEP_SETTLE + swept + 1} expected")
    # a pulse's decision is read just ahead of the next reference edge
    samples = ref_edges[SWEEP_SETTLE + 1:SWEEP_SETTLE + swept + 1] - 1e-9
    detector = wf.decisions(t, wave["v(early)"], wave["v(valid)"], samples, 0.75)
    if np.any(detector == 0):
        raise BenchError(f"a swept pulse without a decision: {detector.tolist()}")
    early = (detector == 1).astype(int)
    try:
        phase, shift, period, residual = settled_pulses(cfg, wave, ref_edges[SWEEP_SETTLE])
        phase, shift = phase[:swept], shift[:swept]
        beta, lock, kick = bracket.decision_kick(phase, shift, early)
        up = pull_fit.decision_flip(phase[:SWEEP_STEPS], early[:SWEEP_STEPS], lock, period)
        down = pull_fit.decision_flip(phase[SWEEP_STEPS - 1:], early[SWEEP_STEPS - 1:], lock, period)
    except ValueError as error:
        raise BenchError(f"sweep deck: {error}") from None
    for k in range(swept):
        log(f"  pulse {k:2d} ({'up' if k < SWEEP_STEPS else 'down'}): phase {phase[k] * 1e12:7.2f} ps, "
            f"shift {shift[k] * 1e12:6.2f} ps, {'early' if early[k] else 'late'}")
    log(f"lock point {lock * 1e12:.1f} ps after the ring's rising crossing (late pulses), slope {beta:.3f}, "
        f"kick of an early decision {kick * 1e12:+.2f} ps; flip {up[0] * 1e12:.1f} ps from the lock point on the "
        f"way up ({up[1]} out of order), {down[0] * 1e12:.1f} ps on the way down ({down[1]} out of order); "
        f"worst fit residual {residual * 1e12:.2f} ps")
    return {"sweep_lock_ps": lock * 1e12, "sweep_beta": beta, "sweep_kick_ps": kick * 1e12,
            "sweep_flip_up_ps": up[0] * 1e12, "sweep_flip_down_ps": down[0] * 1e12,
            "sweep_hysteresis_ps": (up[0] - down[0]) * 1e12, "sweep_fit_residual_ps": residual * 1e12}


def sweep_bench(cfg):
    """The pulse's phase swept through the detector's zero in both directions on the whole deck."""
    loop_settings(cfg, "sweep")
    before = children_seconds()
    null = deck.find_null(cfg, cfg["n"])
    deck.run(cfg["dir"] / "sweep.sp", sweep_deck(cfg, null["band"], null["code"]))
    figures = {"band": null["band"], "code": null["code"]}
    figures.update(measure_sweep(cfg, deck.read(cfg["dir"] / "sweep.txt", BRACKET_SAVED)))
    figures["cpu_minutes"] = (children_seconds() - before) / 60
    return figures


def ripple_bench(cfg):
    """The whole deck with static codes at the band table's null in place of the logic, injection on from
    the start, one align request and a sine on the 1.8 V source: the output's jitter over one ripple
    period once the ring has pulled in."""
    loop_settings(cfg, "ripple")
    before = deck.cpu_minutes()
    null = deck.find_null(cfg, cfg["n"])
    searched = deck.cpu_minutes()
    _, frequency = cfg["ripple"]
    cycles = RIPPLE_SETTLE_CYCLES + math.ceil(F_REF / frequency) + 1
    edges = reference_edges(cycles, lock_delay(cfg))
    deck.run(cfg["dir"] / "ripple.sp", static_deck(cfg, null["band"], null["code"], edges, "supply ripple", "ripple"))
    figures = measure_ripple(cfg, deck.read(cfg["dir"] / "ripple.txt", ["v(clk_out)"]))
    figures.update({"band": null["band"], "code": null["code"], "cpu_minutes_search": searched - before,
                    "cpu_minutes_deck": deck.cpu_minutes() - searched, "cpu_minutes": deck.cpu_minutes() - before})
    return figures


def restart_bench(cfg):
    loop_settings(cfg, "restart")
    before = children_seconds()
    null = prepare(cfg)
    writes = start_writes(cfg, null["band"], null["code"])
    writes += [(RESTART_OFF_AT - 0.5, REG_CTRL, CTRL_OFF), (RESTART_ON_AT - 0.5, REG_CTRL, CTRL_TRACK)]
    bus = cfg["dir"] / "restart_bus.txt"
    bus_file(bus, writes)
    control = reference(reference_edges(RESTART_CYCLES, REF_DELAY), cfg["vdd"]) + "\n" + logic(cfg, bus.name)
    text = full_deck(cfg, f"ring regulator off and on through CTRL, corner {cfg['corner']}", supply_line(cfg),
                     control, RESTART_CYCLES * T_REF, STEPS_PER_CYCLE, "restart.txt")
    deck.run(cfg["dir"] / "restart.sp", text)
    figures = measure_restart(cfg, deck.read(cfg["dir"] / "restart.txt", SAVED))
    figures["cpu_minutes"] = (children_seconds() - before) / 60
    return figures


MODES = {"loop": loop_bench, "--ripple": ripple_bench, "--restart": restart_bench, "--bracket": bracket_bench,
         "--sweep": sweep_bench}

if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in MODES:
        log(f"loop bench: unknown mode {mode!r}, expected one of {', '.join(MODES)}")
        sys.exit(2)
    sys.exit(deck.main(MODES[mode], mode.lstrip("-")))
