#!/usr/bin/env python3
import sys

import numpy as np

import deck
from measure import pull
from measure import waveform as wf

N = 16
T0 = 1 / (N * deck.F_REF)
STEPS_PER_CYCLE = 100
START = 20e-9              # ldo and bias settled, free-running phase from here
FIRST_EDGE = 32e-9
GAP_PERIODS = 16           # ring periods between pulses, the loop's own spacing at N = 16
SETTLE = 3.2 * T0          # the ring's amplitude recovers within three periods
GUARD = 0.35 * T0
HIGH = 3e-9                # reference high time
WALK = 24                  # pulses walking through the period
WALK_STEP = 0.382 * T0     # golden fraction, so the phases spread whatever the pull does
PULL_IN = 6                # pulses at the free-running spacing, which settle on the lock point
FINE = 14                  # pulses around the lock point
FINE_SPAN = 0.024 * T0     # spacing change either side, the phase follows it over beta
SENSED = ("o1p", "o1n", "o2p", "o2n")
WINDOW_OFF = 2             # last pulses with window low, which must leave early alone and valid low
STAGES = [(f"o{k}p", f"o{k}n") for k in range(1, 5)]


def reference_edges():
    steps = [WALK_STEP] * WALK + [0.0] * PULL_IN + list(np.linspace(-FINE_SPAN, FINE_SPAN, FINE))
    spacing = GAP_PERIODS * T0 + np.array(steps)
    return FIRST_EDGE + np.concatenate(([0.0], np.cumsum(spacing[:-1])))


def reference_source(edges, vdd):
    # 1 ns edges centred on each edge time, high for HIGH
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - 0.5e-9, 0.0), (edge + 0.5e-9, vdd),
                   (edge + HIGH - 0.5e-9, vdd), (edge + HIGH + 0.5e-9, 0.0)]
    return "vref_src ref_src 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def pull_deck(cfg, band, code, edges, stop, steps=STEPS_PER_CYCLE):
    vdd = cfg["vdd"]
    codes = deck.code_drive({**deck.word("b", 5, band), **deck.word("d", 10, code)}, "vreg", vdd)
    held = deck.code_drive({"inj_en": 1}, "vregc", vdd)
    # window drops between the last pulses, through a kit inverter like the divider's logic level
    off = (edges[-WINDOW_OFF - 1] + edges[-WINDOW_OFF]) / 2
    window = (f"vwindow_a window_a 0 pwl(0 0 {off:.6e} 0 {off + 50e-12:.6e} {vdd})\n"
              "xiwindow window_a 0 0 vregc vregc window sky130_fd_sc_hd__inv_1")
    step = T0 / steps
    vectors = ([f"v({node})" for pair in STAGES for node in pair]
               + ["v(ref_in)", "v(pulse)", "v(strobe)", "v(early)", "v(valid)", "v(vregc)"])
    return f"""* pull against pulse phase at band {band}, code {code}
{deck.includes(cfg)}
.option num_threads=1 method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {cfg['vref']}
xldo_ring vdd 0 vref vdd vreg ldo
xldo_clk vdd 0 vref vdd vregc ldo

* CODES AND STATIC LOGIC
{codes}
{held}
{window}

* RING
{deck.ring()}
{deck.D2S_LOADS}

* REFERENCE PATH
{reference_source(edges, vdd)}
rref ref_src ref_in 1k
xref vregc 0 ref_in ref_out ref_buffer
cref_out ref_out 0 5f
xpulse vregc 0 ref_out inj_en pulse pulse_b strobe pulse_gen

* DETECTOR
xpd vregc 0 {" ".join(SENSED)} strobe window early valid bbpd
* each output drives one logic input
xle early 0 0 vregc vregc early_l sky130_fd_sc_hd__inv_1
xlv valid 0 0 vregc vregc valid_l sky130_fd_sc_hd__inv_1

.ic v(o1p)=1.5 v(o1n)=1.1
.control
set num_threads=1
tran {step:.4e} {stop:.4e} 0 {step:.4e}
{deck.wrdata('pull.txt', vectors)}
.endc
.end
"""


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
    ref_rises = wf.crossings(t, wave["v(ref_in)"], cfg["vdd"] / 2, "rise")
    if len(strobes) != len(edges) or len(ref_rises) != len(edges):
        raise deck.BenchError(f"{len(strobes)} strobes and {len(ref_rises)} reference edges "
                              f"for {len(edges)} edges")

    # PULL CURVE
    anchors, period, fall_offset, residual = pull.segment_phases(
        rises, falls, centres, T0, SETTLE, GUARD, START)
    deck.log(f"period {period * 1e12:.3f} ps, rise to fall {fall_offset * 1e12:.2f} ps, "
             f"worst fit residual {residual * 1e12:.2f} ps")
    phase, shift = pull.pull_points(anchors, centres, period)
    lock, beta, local = pull.lock_point(phase, shift, period)
    fraction, delay, advance = pull.lock_range(phase, shift, period, N)
    deck.log(f"lock point {lock * 1e12:.1f} ps after the rising crossing, beta {beta:.3f} "
             f"from {local} points, pull +{delay * 1e12:.1f} / -{advance * 1e12:.1f} ps")
    for k in np.argsort(phase):
        deck.log(f"  pulse {k:2d}: phase {phase[k] * 1e12:7.1f} ps, shift {shift[k] * 1e12:7.2f} ps")

    # DECISIONS
    early = (sample(t, wave["v(early)"], strobes + 1e-9) > vregc / 2).astype(int)
    valid = (sample(t, wave["v(valid)"], strobes + 1e-9) > vregc / 2).astype(int)
    if not (np.all(valid[:-WINDOW_OFF] == 1) and np.all(valid[-WINDOW_OFF:] == 0)):
        raise deck.BenchError(f"valid reads {valid.tolist()}, window was low for the last {WINDOW_OFF}")
    if not np.all(early[-WINDOW_OFF:] == early[-WINDOW_OFF - 1]):
        raise deck.BenchError("early moved on a strobe with window low")
    held_phase, held_early = phase[:-WINDOW_OFF], early[:-WINDOW_OFF]
    settle = []
    for edge in ("rise", "fall"):
        moves = wf.crossings(t, wave["v(early)"], vregc / 2, edge)
        for move in moves:
            before = strobes[strobes < move]
            if len(before):
                settle.append(move - before[-1])
    deck.log(f"early settles within {max(settle, default=0) * 1e12:.0f} ps of its strobe")
    if settle and max(settle) > 1e-9:
        raise deck.BenchError("early settled later than 1 ns after a strobe")
    for k in np.argsort(pull.wrap(phase - lock, period)):
        if abs(pull.wrap(phase[k] - lock, period)) <= pull.DECISION_SPAN * period:
            deck.log(f"  pulse {k:2d}: {pull.wrap(phase[k] - lock, period) * 1e12:7.1f} ps, early {early[k]}")

    # STROBE TIMING
    strobe_after_centre = float(np.median(strobes - centres))
    strobe_to_clk = float(pull.wrap(strobe_after_centre + lock, period))
    for plus, minus in STAGES:
        stage = wave[f"v({plus})"] - wave[f"v({minus})"]
        zero = wf.crossings(t, stage, 0.0, "rise")
        zero = zero[(zero > START) & (zero < edges[0])]
        lag = float(np.median(pull.wrap(zero - anchors[0], period)))
        deck.log(f"  {plus}-{minus} rises {lag * 1e12:7.1f} ps after o1p-o1n; strobe at the lock point "
                 f"sits {pull.wrap(strobe_to_clk - lag, period) * 1e12:7.1f} ps after its rise")

    # IDEAL SAMPLERS
    # the sign of each stage at the strobe, as a sampler without offset or kickback would see it
    for plus, minus in STAGES:
        stage = sample(t, wave[f"v({plus})"] - wave[f"v({minus})"], strobes)
        for sign, name in ((1, f"{plus}-{minus}"), (-1, f"{minus}-{plus}")):
            try:
                ideal, wrong = pull.decision_flip(phase, (sign * stage > 0).astype(int), lock, period, 2)
                deck.log(f"  ideal sampler on {name}: flips {ideal * 1e12:7.1f} ps from the lock point")
            except ValueError as error:
                deck.log(f"  ideal sampler on {name}: {error}")

    # UNDERSHOOT
    o1n = wave["v(o1n)"]
    quiet = (t > START) & (t < edges[0])
    own_low = float(np.min(o1n[quiet]))
    dips = [own_low - float(np.min(o1n[(t > c - T0 / 2) & (t < c + T0)])) for c in centres]
    worst = int(np.argmax(dips))
    nearest = int(np.argmin(np.abs(pull.wrap(phase - lock, period))))
    deck.log(f"o1n own low {own_low:.3f} V, undershoot {dips[nearest] * 1e3:.0f} mV at the pulse "
             f"nearest the lock point, worst {dips[worst] * 1e3:.0f} mV (pulse {worst})")

    # SPUR FROM THE PULSE
    # the pulse nearest the lock point, its gap's free-running grid from one period before it
    grid = anchors[nearest] + np.floor((centres[nearest] - anchors[nearest]) / period - 1) * period
    high = centres[nearest + 1] - GUARD if nearest + 1 < len(centres) else stop
    after = rises[(rises > grid - period / 2) & (rises < high)]
    spur = pull.pulse_spur_dbc(after, grid, centres[nearest], shift[nearest], period, N, deck.F_REF)
    deck.log(f"spur from the pulse {spur:.1f} dBc, from pulse {nearest} at "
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
    }

    # DECISION FLIP
    # measured last, so the log keeps every other figure when the detector fails
    deck.log("figures before the decision flip: "
             + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
    flip, wrong = pull.decision_flip(held_phase, held_early, lock, period)
    deck.log(f"decision flips {flip * 1e12:.1f} ps from the lock point, {wrong} decisions out of order")
    curve = {"phase_s": phase, "shift_s": shift, "period_s": period, "lock_s": lock, "offset_s": flip, "beta": beta}
    return {**figures, "offset_ps": flip * 1e12}, curve


def pull_run(cfg, band, code, steps=STEPS_PER_CYCLE):
    """The pull deck's text at one band and code, and a function that measures its output once it has
    run as pull.sp in the run folder: the figures and the measured pull points."""
    edges = reference_edges()
    stop = edges[-1] + GAP_PERIODS * T0

    def measured():
        wave = deck.read(cfg["dir"] / "pull.txt", ["v(o1p)", "v(o1n)", "v(pulse)", "v(strobe)", "v(early)"])
        return measure(cfg, wave, edges, stop)

    return pull_deck(cfg, band, code, edges, stop, steps), measured


def run_pull(cfg, band, code, steps=STEPS_PER_CYCLE):
    """The pull deck at one band and code; returns the figures and the measured pull points."""
    text, measured = pull_run(cfg, band, code, steps)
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
