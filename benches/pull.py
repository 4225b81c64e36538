#!/usr/bin/env python3
import sys

import numpy as np

import deck
from measure import pull
from measure import waveform as wf
from netlist import REF_DELAY, STEPS_PER_CYCLE, T_REF, full_deck, reference, static_logic, supply_line

N = 16
T0 = 1 / (N * deck.F_REF)
SETTLE = 3.2 * T0          # the ring's amplitude recovers within three periods
GUARD = 0.35 * T0
STAGES = [(f"o{k}p", f"o{k}n") for k in range(1, 5)]

# REFERENCE PLAN
# The whole deck at static codes, as the loop runs it: the reference with its own duty and edges, one
# align request, tspc_div's window and the detector on the ring. After the alignment the reference phase
# moves in two parts, each planned as shares of a ring period, and never walks through whole periods, so
# the divider's counted edge stays the ring edge under the pulse.
# - Steps of 0.05, 0.10 and 0.15 up and back, with a pulse between, as a 100 ps phase step is taken: the
#   step's pulse and its recovery place points every few tens of ps within a tenth of a period of the
#   lock point, where the local slope, the decision flip and the comparison's first correction are read.
# - A walk to planned offsets up to half a period either way, a golden-ratio sequence squared towards the
#   lock point, for the rest of the period. Each pulse there also moves every later one by its own pull,
#   so the offsets reached are measured, never taken from the plan.
# A pulse that lands outside the divider's window pulls with the window closed, as it would in the loop.
# The strobe of pulse 5 launches the divider's restart, and pulse 6 still comes without a window at every
# corner, so the curve starts at pulse 7.
ALIGN_AT = REF_DELAY + 4.5 * T_REF
ALIGNED = 7
STEPS = (0.05, 0.10, 0.15)
WALK = 18
WALK_FROM = 3              # start of the golden sequence
WALK_SPAN = 0.5
GOLDEN = 0.6180339887
RETURN = 2                 # pulses at the settled phase after the walk
SAVED = ([f"v({node})" for pair in STAGES for node in pair]
         + ["v(ref_out)", "v(pulse)", "v(strobe)", "v(window)", "v(early)", "v(valid)", "v(vregc)"])


def planned_offsets():
    """Reference phase of each pulse against an even grid, in ring periods."""
    steps = [offset for step in STEPS for offset in (step, step, 0.0, 0.0)]
    u = 2 * ((np.arange(1, WALK + 1) + WALK_FROM) * GOLDEN % 1.0) - 1
    walk = WALK_SPAN * np.sign(u) * u ** 2
    return np.concatenate((np.zeros(ALIGNED), steps, walk, np.zeros(RETURN)))


def reference_edges():
    offsets = planned_offsets()
    return REF_DELAY + T_REF * np.arange(len(offsets)) + offsets * T0


def pull_deck(cfg, band, code, edges, stop):
    control = reference(edges, cfg["vdd"]) + "\n" + static_logic(cfg, band, code, ALIGN_AT)
    return full_deck(cfg, f"pull against pulse phase at band {band}, code {code}, N = {N}, corner {cfg['corner']}",
                     supply_line(cfg), control, stop, STEPS_PER_CYCLE, "pull.txt", SAVED)


def sample(t, v, times):
    return np.interp(times, t, v)


def measure(cfg, wave, edges, stop):
    t = wave["time"]
    vregc = float(np.median(wave["v(vregc)"]))
    diff = wave["v(o1p)"] - wave["v(o1n)"]
    rises = wf.crossings(t, diff, 0.0, "rise")
    falls = wf.crossings(t, diff, 0.0, "fall")

    # PULSES
    up = wf.crossings(t, wave["v(pulse)"], vregc / 2, "rise")
    down = wf.crossings(t, wave["v(pulse)"], vregc / 2, "fall")
    if len(up) != len(edges) or len(down) != len(edges):
        raise deck.BenchError(f"{len(up)} pulses rose and {len(down)} fell for {len(edges)} edges")
    widths = down - up
    if np.any(widths <= 0):
        raise deck.BenchError("a pulse falls before it rises")
    centres = (up + down) / 2
    strobes = wf.crossings(t, wave["v(strobe)"], vregc / 2, "rise")
    ref_rises = wf.crossings(t, wave["v(ref_out)"], vregc / 2, "rise")
    if len(strobes) != len(edges) or len(ref_rises) != len(edges):
        raise deck.BenchError(f"{len(strobes)} strobes and {len(ref_rises)} reference edges "
                              f"for {len(edges)} edges")

    # WINDOW
    # a pulse after the alignment without a decision came with the window closed; it stays in the curve
    # and leaves the decision flip
    early = (sample(t, wave["v(early)"], strobes + 1e-9) > vregc / 2).astype(int)
    valid = (sample(t, wave["v(valid)"], strobes + 1e-9) > vregc / 2).astype(int)
    deck.log(f"decisions from pulse {ALIGNED} on: valid {valid[ALIGNED:].tolist()}, early {early[ALIGNED:].tolist()}")
    closed = np.flatnonzero(valid[ALIGNED:] == 0) + ALIGNED
    deck.log(f"pulses {closed.tolist()} came with the window closed")

    # PULL CURVE
    anchors, period, fall_offset, residual = pull.segment_phases(
        rises, falls, centres[ALIGNED:], T0, SETTLE, GUARD, centres[ALIGNED - 1] + SETTLE)
    deck.log(f"period {period * 1e12:.3f} ps, rise to fall {fall_offset * 1e12:.2f} ps, "
             f"worst fit residual {residual * 1e12:.2f} ps")
    phase, shift = pull.pull_points(anchors, centres[ALIGNED:], period)
    decided, windowed = early[ALIGNED:], valid[ALIGNED:] == 1
    lock, beta, local = pull.lock_point(phase, shift, period)
    fraction, delay, advance = pull.lock_range(phase, shift, period, N)
    deck.log(f"lock point {lock * 1e12:.1f} ps after the rising crossing, beta {beta:.3f} "
             f"from {local} points, pull +{delay * 1e12:.1f} / -{advance * 1e12:.1f} ps, {len(phase)} points")
    for k in np.argsort(phase):
        deck.log(f"  pulse {k + ALIGNED:2d}: phase {phase[k] * 1e12:7.1f} ps, shift {shift[k] * 1e12:7.2f} ps, "
                 + (f"early {decided[k]}" if windowed[k] else "window closed"))

    # STROBE TIMING
    strobe_after_centre = float(np.median(strobes - centres))
    strobe_to_clk = float(pull.wrap(strobe_after_centre + lock, period))

    # UNDERSHOOT
    # o1n's own low level from the ring's settled gap before the pulse nearest the lock point
    o1n = wave["v(o1n)"]
    pulses = centres[ALIGNED:]
    nearest = int(np.argmin(np.abs(pull.wrap(phase - lock, period))))
    quiet = (t > pulses[nearest] - T_REF + SETTLE) & (t < pulses[nearest] - GUARD)
    own_low = float(np.min(o1n[quiet]))
    dips = [own_low - float(np.min(o1n[(t > c - T0 / 2) & (t < c + T0)])) for c in pulses]
    worst = int(np.argmax(dips))
    deck.log(f"o1n own low {own_low:.3f} V, undershoot {dips[nearest] * 1e3:.0f} mV at the pulse "
             f"nearest the lock point, worst {dips[worst] * 1e3:.0f} mV (pulse {worst + ALIGNED})")

    # SPUR FROM THE PULSE
    # the pulse nearest the lock point, its gap's free-running grid from one period before it
    anchor = anchors[nearest]
    grid = anchor + np.floor((pulses[nearest] - anchor) / period - 1) * period
    following = pulses[nearest + 1] - GUARD if nearest + 1 < len(pulses) else stop
    after = rises[(rises > grid - period / 2) & (rises < following)]
    spur = pull.pulse_spur_dbc(after, grid, pulses[nearest], shift[nearest], period, N, deck.F_REF)
    deck.log(f"spur from the pulse {spur:.1f} dBc, from pulse {nearest + ALIGNED} at "
             f"{pull.wrap(phase[nearest] - lock, period) * 1e12:.1f} ps from the lock point")

    figures = {
        "beta": beta,
        "lock_ps": lock * 1e12,
        "lock_range_pct": 100 * fraction,
        "undershoot_v": dips[worst],
        "spur_pulse_dbc": spur,
        "pulse_width_ps": float(np.median(widths)) * 1e12,
        "strobe_delay_ps": float(np.median(strobes - ref_rises)) * 1e12,
        "strobe_to_clk_ps": strobe_to_clk * 1e12,
        "period_ps": period * 1e12,
        "points": len(phase),
        "window_closed": len(closed),
    }

    # DECISION FLIP
    # measured last, so the log keeps every other figure when the detector fails
    deck.log("figures before the decision flip: "
             + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    flip, wrong = pull.decision_flip(phase[windowed], decided[windowed], lock, period)
    deck.log(f"decision flips {flip * 1e12:.1f} ps from the lock point, {wrong} decisions out of order")
    curve = {"phase_s": phase, "shift_s": shift, "period_s": period, "lock_s": lock, "offset_s": flip, "beta": beta}
    return {**figures, "offset_ps": flip * 1e12}, curve


def pull_run(cfg, band, code):
    """The pull deck's text at one band and code, and a function that measures its output once it has
    run as pull.sp in the run folder: the figures and the measured pull points."""
    cfg = {**cfg, "n": N, "period": T0, "ripple": None}
    edges = reference_edges()
    stop = edges[-1] + 0.5 * T_REF

    def measured():
        wave = deck.read(cfg["dir"] / "pull.txt", SAVED)
        return measure(cfg, wave, edges, stop)

    return pull_deck(cfg, band, code, edges, stop), measured


def run_pull(cfg, band, code):
    """The pull deck at one band and code; returns the figures and the measured pull points."""
    text, measured = pull_run(cfg, band, code)
    deck.run(cfg["dir"] / "pull.sp", text)
    return measured()


def bench(cfg):
    null = deck.find_null(cfg, N)
    figures, _ = run_pull(cfg, null["band"], null["code"])
    figures["band"] = null["band"]
    figures["code"] = null["code"]
    figures["cpu_minutes"] = deck.cpu_minutes()
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(bench, "pull"))
