#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

import deck
import noise
import ring
from deck import BenchError, log
from measure import noise as nz

T_REF = 1 / deck.F_REF
BANDS = 32
MID_CODE = 512
CODE_TOP = 1023
SWING_CYCLES = (8, 4)       # settling and measured ring periods of each swing run
RING_NODES = noise.RING_NODES
HELD_LEVEL = 1.3            # ring outputs held near their mean in the step and noise decks

# STEP DECK
# Each event sets band and code; vbp is judged over the window up to the next event.
STEP_BAND = 16              # the band that holds 800 MHz at tt
# The bias is enabled at ENABLE_AT and must settle within the regulator's wait of 1 us.
ENABLE_AT = 0.1e-6
EVENTS = [(ENABLE_AT, 15, MID_CODE), (1.5e-6, 16, MID_CODE), (1.9e-6, 15, MID_CODE),
          (2.3e-6, 28, MID_CODE), (2.7e-6, 4, MID_CODE), (3.1e-6, STEP_BAND, MID_CODE),
          (3.5e-6, STEP_BAND, 0), (3.9e-6, STEP_BAND, CODE_TOP), (4.3e-6, STEP_BAND, MID_CODE)]
STEP_STOP = 4.7e-6
STEP_MAX = 0.5e-9
EDGE = 30e-12
BEFORE = 20e-9              # mean ahead of a step gives its start
TAIL = 40e-9                # mean at the window's end gives its final value
TOLERANCE = 0.01            # settling band, a share of the step
SMALLEST_STEP = 20e-6       # volts; a smaller step cannot be judged against the solver's noise

# NOISE DECK
# The ring's timing rate per volt at each bias input, from the model bench's frozen points at tt
# (signoff sim of the model bench at 590f3b0, N = 16, the segmented loads; the older loads of e2adf19
# gave 10.06, -4.85, -9.65 and -0.183). The weighted sum is the bias's frequency noise as the ring
# sees it, with the correlation between the inputs kept.
RATE_PER_V = {"vreg": 2.013, "vbn": 0.187, "vbp": -1.817, "vfine": 0.0075}
NOISE_BAND = (300e3, 5e6)   # the budget's band for the noise on vbp
WIDE_BAND = (300e3, 25e6)   # the injection passes a share of the noise up to the jitter band's top
CONTRIBUTORS = 8


# MEASUREMENT
def step_response(t, v, t_step, t_end, tolerance=TOLERANCE):
    """Overshoot in % of the step and settling time to tolerance of the step, in reference cycles,
    of a node that steps at t_step and holds until t_end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise BenchError("a step needs finite samples on increasing times")
    if not t[0] <= t_step - BEFORE or not t_end <= t[-1] or not t_end - t_step > 2 * TAIL:
        raise BenchError(f"the step at {t_step:.4g} s has no room for its window in {t[0]:.4g} to {t[-1]:.4g} s")
    ahead = (t >= t_step - BEFORE) & (t < t_step)
    tail = (t >= t_end - TAIL) & (t <= t_end)
    if np.count_nonzero(ahead) < 2 or np.count_nonzero(tail) < 2:
        raise BenchError(f"too few samples around the step at {t_step:.4g} s")
    start = float(np.mean(v[ahead]))
    final = float(np.mean(v[tail]))
    change = final - start
    if abs(change) < SMALLEST_STEP:
        raise BenchError(f"the step at {t_step:.4g} s moved {change * 1e6:.2f} uV, too little to judge")
    band = tolerance * abs(change)
    after = (t >= t_step) & (t <= t_end)
    overshoot = max(0.0, float(np.max(math.copysign(1.0, change) * (v[after] - final)))) / abs(change)
    outside = np.flatnonzero(after & (np.abs(v - final) > band))
    settle = 0.0 if len(outside) == 0 else (t[outside[-1]] - t_step) / T_REF
    # a node still moving at the window's end has no final value to settle to
    return {"start": start, "final": final, "change": change, "overshoot_pct": 100 * overshoot,
            "settle_cycles": settle, "settled": bool(np.ptp(v[tail]) <= band),
            "tail_drift_pct": 100 * float(np.ptp(v[tail])) / abs(change)}


def band_noise(frequency, density, band=NOISE_BAND):
    """rms within band of an output noise density in V/sqrt(Hz)."""
    return math.sqrt(nz.integrate(frequency, np.asarray(density) ** 2, *band))


def contributors(frequency, totals, prefix="xbias.", count=CONTRIBUTORS, band=NOISE_BAND):
    """The devices of one block with the largest rms within band, largest first."""
    shares = [(band_noise(frequency, density, band), device) for device, density in totals.items()
              if prefix in device]
    if not shares:
        raise BenchError(f"the noise analysis has no device under {prefix}")
    return sorted(shares, reverse=True)[:count]


# DECKS
def held_netlist(cfg, drive, enable="vdd"):
    """ldo, bias, DAC and ring core with the ring's outputs held, so that the ring cannot run."""
    held = "\n".join(f"vh_{node} {node} 0 {HELD_LEVEL}" for node in RING_NODES)
    return f"""{deck.includes(cfg)}
{deck.ring_supplies(cfg)}
{drive}
{deck.ring(enable).replace('xbias vreg ', 'xbias vreg_bias ')}
vbias vreg vreg_bias 0
{deck.D2S_LOADS}
{deck.DETECTOR_LOAD}
{held}"""


def stepped_drive(vdd, events):
    """Band and code bits through kit inverters on VREG, stepping at each event's time."""
    lines = []
    for prefix, width, index in (("b", 5, 1), ("d", 10, 2)):
        for k in range(width):
            # the source ahead of each kit inverter holds the inverse level
            levels = [0.0 if (event[index] >> k) & 1 else vdd for event in events]
            points = [f"0 {levels[0]:g}"]
            for (time, *_), before, after in zip(events[1:], levels, levels[1:]):
                points.append(f"{time:.6e} {before:g} {time + EDGE:.6e} {after:g}")
            lines.append(f"v{prefix}{k}_a {prefix}{k}_a 0 pwl({' '.join(points)})")
            lines.append(f"xi{prefix}{k} {prefix}{k}_a 0 0 vreg vreg {prefix}{k} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def step_deck(cfg):
    enable = f"ven en 0 pwl(0 0 {ENABLE_AT:.6e} 0 {ENABLE_AT + EDGE:.6e} {cfg['vdd']:g})"
    return f"""* vbp from enable and through band and DAC steps
{held_netlist(cfg, stepped_drive(cfg['vdd'], EVENTS), "en")}
{enable}
.option num_threads=1 method=trap
.control
set num_threads=1
tran {STEP_MAX:.4g} {STEP_STOP:.4g} 0 {STEP_MAX:.4g}
{deck.wrdata('steps.txt', ['v(vbp)', 'v(vreg)', 'v(vbn)', 'v(vfine)', 'i(vbias)'])}
.endc
.end
"""


def weighted_sum():
    lines, previous = [], "0"
    for index, (node, rate) in enumerate(RATE_PER_V.items()):
        lines.append(f"ew_{index} w{index} {previous} {node} 0 {rate:.6e}")
        previous = f"w{index}"
    return "\n".join(lines), previous


# nodes of the bias whose operating point is logged
OP_NODES = ["vbn", "vbp", "vfine", "xbias.vsw", "xbias.y", "xbias.la1", "xbias.la2", "xbias.ltail", "xbias.lm"]


def op_deck(netlist):
    return f"""* operating point of the bias
{netlist}
.option num_threads=1
.control
set num_threads=1
op
{chr(10).join(f"print v({node})" for node in OP_NODES)}
print i(vbias)
.endc
.end
"""


def noise_decks(cfg, band, code):
    drive = deck.code_drive({**deck.word("b", 5, band), **deck.word("d", 10, code)}, "vreg", cfg["vdd"])
    netlist = held_netlist(cfg, drive)
    weights, output = weighted_sum()
    decks = [(cfg["dir"] / "bias_op.sp", op_deck(netlist))]
    for name, node in (("rate", output), ("vbp", "vbp"), ("vbn", "vbn")):
        text = noise.noise_deck(netlist, [], [({}, {})], f"bias_{name}", extra=weights, output=node)
        decks.append((cfg["dir"] / f"bias_{name}.sp", text))
    return decks


# BENCH
def swings(cfg):
    runs = [(f"swing_b{band:02d}", ring.settings(cfg, band, MID_CODE), 0.55e9 + 0.035e9 * band)
            for band in range(BANDS)]
    waves = ring.run_shared(cfg, "swing", runs, cycles=SWING_CYCLES)
    figures = {}
    for band in range(BANDS):
        wave = waves[f"swing_b{band:02d}"]
        figures[f"swing_b{band:02d}_v"] = wave["swing"]
        log(f"band {band:2d} at code {MID_CODE}: {wave['f'] / 1e6:8.2f} MHz, swing {wave['swing']:.3f} V")
    values = [figures[f"swing_b{band:02d}_v"] for band in range(BANDS)]
    figures["swing_min_v"] = min(values)
    figures["swing_max_v"] = max(values)
    return figures


def steps(cfg):
    wave = deck.read(cfg["dir"] / "steps.txt", ["v(vbp)", "v(vreg)", "i(vbias)"])
    t = wave["time"]
    # the loads see VREG less vbp, and VREG itself settles after every current step
    drive = wave["v(vreg)"] - wave["v(vbp)"]
    figures, band_worst, dac_worst = {}, [], []
    ends = [event[0] for event in EVENTS[1:]] + [STEP_STOP]
    unsettled = []

    def judged(name, start, end):
        result = step_response(t, drive, start, end)
        log(f"VREG less vbp, {name.replace('_', ' ')}: {result['start']:.4f} to {result['final']:.4f} V, overshoot "
            f"{result['overshoot_pct']:.1f} %, settles to 1 % in {result['settle_cycles']:.2f} cycles, still "
            f"moving {result['tail_drift_pct']:.2f} % of the step over the last {TAIL * 1e9:.0f} ns")
        if not result["settled"]:
            unsettled.append(name)
        return result

    enabled = judged("enable", ENABLE_AT, EVENTS[1][0])
    figures["enable_settle_cycles"] = enabled["settle_cycles"]
    for (time, band, code), end, previous in zip(EVENTS[1:], ends[1:], EVENTS):
        kind = "band" if band != previous[1] else "dac"
        name = f"{kind}_{previous[1] if kind == 'band' else previous[2]}_{band if kind == 'band' else code}"
        result = judged(name, time, end)
        figures[f"{name}_overshoot_pct"] = result["overshoot_pct"]
        figures[f"{name}_settle_cycles"] = result["settle_cycles"]
        (band_worst if kind == "band" else dac_worst).append(result)
    for kind, results in (("band", band_worst), ("dac", dac_worst)):
        figures[f"{kind}_overshoot_pct"] = max(r["overshoot_pct"] for r in results)
        figures[f"{kind}_settle_cycles"] = max(r["settle_cycles"] for r in results)
    if unsettled:
        raise BenchError(f"vbp has not settled to 1 % by the end of its window after: {', '.join(unsettled)}")
    settled = (t >= EVENTS[-1][0] - TAIL) & (t < EVENTS[-1][0])
    figures["bias_current_ma"] = float(np.mean(wave["i(vbias)"][settled])) * 1e3
    return figures


def noise_figures(cfg):
    output = (cfg["dir"] / "bias_op.log").read_text(errors="replace")
    levels = deck.values(output, [f"v({node})" for node in OP_NODES] + ["i(vbias)"])
    log("operating point at band %d, code %d: " % (STEP_BAND, MID_CODE)
        + ", ".join(f"{node} {level:.4f} V" for node, level in zip(OP_NODES, levels))
        + f", the bias's supply current {levels[-1] * 1e3:.3f} mA")
    figures = {"bias_op_current_ma": levels[-1] * 1e3}
    for name, unit in (("rate", "ppm"), ("vbp", "uv"), ("vbn", "uv")):
        frequency, totals, _ = noise.read_point(cfg, f"bias_{name}", 0)
        total = np.sqrt(sum(density ** 2 for density in totals.values()))
        bias = np.sqrt(sum(density ** 2 for device, density in totals.items() if "xbias." in device))
        for suffix, band in (("", NOISE_BAND), ("_wide", WIDE_BAND)):
            figures[f"{name}_noise{suffix}_{unit}"] = band_noise(frequency, total, band) * 1e6
            figures[f"{name}_bias{suffix}_{unit}"] = band_noise(frequency, bias, band) * 1e6
        if name == "rate":
            for band in (NOISE_BAND, WIDE_BAND):
                log(f"bias's frequency noise, {band[0] / 1e3:g} kHz to {band[1] / 1e6:g} MHz: "
                    f"{band_noise(frequency, bias, band) * 1e6:.2f} ppm rms; largest devices " + ", ".join(
                        f"{device} {value * 1e6:.2f}" for value, device in contributors(frequency, totals, band=band)))
    return figures


PARTS = ("swing", "steps", "noise")


def parts():
    """The parts to run, all by default; BIAS_PARTS=noise,steps runs some while designing."""
    wanted = [part.strip() for part in os.environ.get("BIAS_PARTS", ",".join(PARTS)).split(",") if part.strip()]
    unknown = [part for part in wanted if part not in PARTS]
    if unknown or not wanted:
        raise BenchError(f"BIAS_PARTS must name some of {', '.join(PARTS)}, got {os.environ.get('BIAS_PARTS')!r}")
    return wanted


def bench(cfg):
    before = deck.cpu_minutes()
    wanted = parts()
    lanes = []
    if "steps" in wanted:
        lanes.append([(cfg["dir"] / "steps.sp", step_deck(cfg))])
    if "noise" in wanted:
        lanes.append(noise_decks(cfg, STEP_BAND, MID_CODE))
    minutes = deck.run_lanes(lanes)
    figures = swings(cfg) if "swing" in wanted else {}
    if "steps" in wanted:
        figures.update(steps(cfg))
    if "noise" in wanted:
        figures.update(noise_figures(cfg))
    log("CPU minutes by deck: " + ", ".join(f"{path.name} {value:.2f}" for path, value in minutes.items()))
    figures["cpu_minutes"] = deck.cpu_minutes() - before
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(bench, "bias"))
