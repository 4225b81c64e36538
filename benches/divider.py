#!/usr/bin/env python3
import sys

import numpy as np

import deck
from deck import BenchError, log
from measure import divider as div
from measure import waveform as wf

N = 16
T_REF = 1 / deck.F_REF
T_RING = T_REF / N
STEPS_PER_CYCLE = 80
REF_DELAY = 0.25 * T_REF
REQUEST_DELAYS = (0.3e-9, 0.6e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9)     # at the logic output, ahead of its kit inverter
FIRST_REQUEST_CYCLE = 8
REQUEST_SPACING = 3
TAIL_CYCLES = 4
LOGIC_EDGE = 50e-12
FAST_CLOCK = 1.27e9
FAST_N = (13, 16)
FAST_CYCLES = 90


def align_source(cfg, delays, spacing, first):
    """PWL ahead of the align inverter: each request high for one reference cycle."""
    vdd = cfg["vdd"]
    points = [(0.0, vdd)]
    for index, delay in enumerate(delays):
        start = REF_DELAY + 0.5e-9 + (first + index * spacing) * T_REF + delay
        for edge, level in ((start, 0.0), (start + T_REF, vdd)):
            points += [(edge - LOGIC_EDGE / 2, points[-1][1]), (edge + LOGIC_EDGE / 2, level)]
    return "valign_a align_a 0 pwl(" + " ".join(f"{time:.5e} {level:g}" for time, level in points) + ")"


# LOCKED DECK
def locked_deck(cfg, null, stop):
    vdd = cfg["vdd"]
    ring_codes = deck.code_drive({**deck.word("b", 5, null["band"]), **deck.word("d", 10, null["code"])},
                                 "vreg", vdd)
    clock_codes = deck.code_drive({**deck.word("n", 5, N), "inj_en": 1}, "vregc", vdd)
    step = T_RING / STEPS_PER_CYCLE
    vectors = ["v(ref_src)", "v(clk_div)", "v(strobe)", "v(pulse)", "v(o1p)", "v(o1n)", "v(window)", "v(align)",
               "v(div4)", "v(xdiv.rst)", "v(xdiv.launchd)", "v(xdiv.clkb)", "v(vregc)"]
    return f"""* divider restart and window at N = {N}, corner {cfg['corner']}
{deck.includes(cfg)}
.option num_threads=1 method=trap

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {cfg['vref']}
vref_src ref_src 0 pulse(0 {vdd} {REF_DELAY} 1n 1n {0.5 * T_REF - 1e-9} {T_REF})
rref ref_src ref_in 1k

* REGULATORS
xldo_ring vdd 0 vref vdd vreg ldo
xldo_clock vdd 0 vref vdd vregc ldo

* RING AT THE NULL
{ring_codes}
{deck.ring()}

* REFERENCE PATH
{clock_codes}
xref vregc 0 ref_in ref_out ref_buffer
xpulse vregc 0 ref_out inj_en pulse pulse_b strobe pulse_gen

* OUTPUT AND DIVIDER CLOCKS
xd2s_out vdd 0 o1p o1n vbn clk_buf d2s
xd2s_div vdd 0 o1p o1n vbn clk_div d2s
cbuf clk_buf 0 10f

* DIVIDER
{align_source(cfg, REQUEST_DELAYS, REQUEST_SPACING, FIRST_REQUEST_CYCLE)}
xialign align_a 0 0 vregc vregc align sky130_fd_sc_hd__inv_1
xdiv vregc 0 clk_div n0 n1 n2 n3 n4 align strobe window div4 tspc_div
xpd vregc 0 o1p o1n o2p o2n strobe window early valid bbpd
xidiv4 div4 0 0 vdd vdd div4_load sky130_fd_sc_hd__inv_1

.ic v(o1p)=1.5 v(o1n)=1.1
.control
set num_threads=1
save {' '.join(vectors)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
{deck.wrdata('locked.txt', vectors)}
.endc
.end
"""


def measure_locked(cfg, stop):
    vectors = ["v(ref_src)", "v(clk_div)", "v(strobe)", "v(pulse)", "v(window)", "v(align)", "v(xdiv.rst)",
               "v(xdiv.launchd)", "v(xdiv.clkb)", "v(vregc)"]
    wave = deck.read(cfg["dir"] / "locked.txt", vectors)
    t = wave["time"]
    half = float(np.median(wave["v(vregc)"][t > 0.5 * stop])) / 2
    ref = wf.crossings(t, wave["v(ref_src)"], cfg["vdd"] / 2, "rise")
    clk = wf.crossings(t, wave["v(clk_div)"], cfg["vdd"] / 2, "rise")
    strobes = wf.crossings(t, wave["v(strobe)"], half, "rise")
    requests = wf.crossings(t, wave["v(align)"], half, "rise")
    restarts = wf.crossings(t, wave["v(xdiv.rst)"], half, "rise")
    launches = wf.crossings(t, wave["v(xdiv.launchd)"], half, "rise")
    captures = wf.crossings(t, wave["v(xdiv.clkb)"], half, "rise")
    windows = div.high_intervals(t, wave["v(window)"], half)

    if len(requests) != len(REQUEST_DELAYS):
        raise BenchError(f"{len(requests)} align requests seen, {len(REQUEST_DELAYS)} applied")
    request_delays = div.landings(ref, requests)
    log("align delay after the reference edge (ns): " + " ".join(f"{d * 1e9:.3f}" for d in request_delays))
    per_request = div.restarts_per_request(requests, restarts)
    log(f"restarts per request: {per_request.tolist()}")
    first_restart = restarts[restarts > requests[0]]
    if len(first_restart) == 0:
        raise BenchError("no restart after the first request")
    first_restart = first_restart[0]

    # windows and strobes after the first restart, each strobe with a whole reference cycle of data
    windows = windows[windows[:, 0] > first_restart]
    strobes = strobes[(strobes > first_restart) & (strobes < t[-1] - T_REF)]
    if len(windows) < 2 or len(strobes) < 2:
        raise BenchError(f"{len(windows)} windows and {len(strobes)} strobes after the first restart")
    counted = div.counted_edges(clk, windows)
    margins = div.window_margins(strobes, windows)
    log("window margin per strobe (ps): " + " ".join(f"{m * 1e12:.0f}" for m in margins))

    # LANDING
    # each restart lands on the first counted edge after it
    landed = restarts[restarts > requests[0]]
    index = div.first_after(counted, landed)
    landing = div.landings(ref, counted[index])
    log("landing after the reference edge (ns): " + " ".join(f"{d * 1e9:.4f}" for d in landing))

    # CAPTURE
    launches = launches[launches > requests[0]]
    capture = div.capture_margins(launches, captures)
    log("capture margin per launch (ps): " + " ".join(f"{m * 1e12:.0f}" for m in capture))

    # STROBE OFFSETS THAT KEEP A QUARTER PERIOD
    # A later strobe moves the launch with it and leaves the ring, the clk and the window in place,
    # so the margins measured here give the range of strobe offsets that still hold a quarter period.
    quarter = T_RING / 4
    offset = float(np.median(strobes - clk[div.nearest(clk, strobes)]))
    pulses = div.high_intervals(t, wave["v(pulse)"], half)
    centres = pulses[pulses[:, 0] > first_restart].mean(axis=1)
    pulse_offset = float(np.median(centres - clk[div.nearest(clk, centres)]))
    after = div.first_after(captures, launches)
    shift_low = [quarter - (launches - captures[after - 1])]
    shift_high = [(captures[after] - launches) - quarter]
    held = div.enclosing(windows, strobes)
    inside = held >= 0
    shift_low.append(quarter - (strobes[inside] - windows[held[inside], 0]))
    shift_high.append((windows[held[inside], 1] - strobes[inside]) - quarter)
    shift_low = float(np.max(np.concatenate(shift_low)))
    shift_high = float(np.min(np.concatenate(shift_high)))

    return {
        "align_cases": len(requests),
        "single_restarts": int(np.sum(per_request == 1)),
        "landing_spread_ps": float(np.ptp(landing)) * 1e12,
        "landing_ns": float(np.median(landing)) * 1e9,
        "window_margin_ps": float(np.min(margins)) * 1e12,
        "window_width_ps": float(np.median(np.diff(windows, axis=1))) * 1e12,
        "capture_margin_ps": float(np.min(capture)) * 1e12,
        "strobe_offset_ps": offset * 1e12,
        "pulse_offset_ps": pulse_offset * 1e12,
        "offset_low_ps": (offset + shift_low) * 1e12,
        "offset_high_ps": (offset + shift_high) * 1e12,
        "quarter_period_ps": quarter * 1e12,
    }


# FAST CLOCK DECK
def fast_deck(cfg, n):
    vdd = cfg["vdd"]
    period = 1 / FAST_CLOCK
    stop = FAST_CYCLES * period
    step = period / 60
    codes = deck.code_drive(deck.word("n", 5, n), "vregc", vdd)
    return f"""* divider at {FAST_CLOCK / 1e9:g} GHz, N = {n}, corner {cfg['corner']}
{deck.includes(cfg, parents=())}
.option num_threads=1 method=trap
vdd vdd 0 {vdd}
vref vref 0 {cfg['vref']}
xldo_clock vdd 0 vref vdd vregc ldo
{codes}
vclk_src clk_src 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12:.4e} {period:.4e})
rclk clk_src clk_in 1k
xiclk clk_in 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
* clock driver as the output stage of d2s
xmclk_n clk clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclk_p clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
valign_a align_a 0 {vdd}
xialign align_a 0 0 vregc vregc align sky130_fd_sc_hd__inv_1
vstrobe_a strobe_a 0 {vdd}
xistrobe strobe_a 0 0 vregc vregc strobe sky130_fd_sc_hd__inv_1
xdiv vregc 0 clk n0 n1 n2 n3 n4 align strobe window div4 tspc_div
cwindow window 0 5f
xidiv4 div4 0 0 vdd vdd div4_load sky130_fd_sc_hd__inv_1
.control
set num_threads=1
save v(clk) v(window) v(div4) v(vregc)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
{deck.wrdata(f'fast_{n}.txt', ['v(clk)', 'v(window)', 'v(div4)', 'v(vregc)'])}
.endc
.end
"""


def measure_fast(cfg, n):
    wave = deck.read(cfg["dir"] / f"fast_{n}.txt", ["v(clk)", "v(window)", "v(div4)", "v(vregc)"])
    t = wave["time"]
    half = float(np.median(wave["v(vregc)"])) / 2
    clk = wf.crossings(t, wave["v(clk)"], cfg["vdd"] / 2, "rise")
    windows = div.high_intervals(t, wave["v(window)"], half)
    quarter = wf.crossings(t, wave["v(div4)"], half, "rise")
    windows = windows[windows[:, 0] > t[-1] / 4]
    quarter = quarter[quarter > t[-1] / 4]
    if len(windows) < 3 or len(quarter) < 3:
        raise BenchError(f"N = {n} at {FAST_CLOCK / 1e9:g} GHz: {len(windows)} windows, {len(quarter)} div4 edges")
    counted = div.counted_edges(clk, windows)
    between = np.diff(np.searchsorted(clk, counted))
    per_quarter = np.diff(np.searchsorted(clk, quarter))
    log(f"N = {n} at {FAST_CLOCK / 1e9:g} GHz: clk edges between windows {between.tolist()}, "
        f"per div4 cycle {per_quarter.tolist()}")
    return max(int(np.max(np.abs(between - n))), int(np.max(np.abs(per_quarter - 4))))


# BENCH
def bench(cfg):
    for n in FAST_N:
        deck.run(cfg["dir"] / f"fast_{n}.sp", fast_deck(cfg, n))
    null = deck.find_null(cfg, N)
    cycles = FIRST_REQUEST_CYCLE + REQUEST_SPACING * (len(REQUEST_DELAYS) - 1) + TAIL_CYCLES
    stop = REF_DELAY + cycles * T_REF
    deck.run(cfg["dir"] / "locked.sp", locked_deck(cfg, null, stop))
    figures = measure_locked(cfg, stop)
    figures["fast_count_error"] = max(measure_fast(cfg, n) for n in FAST_N)
    figures["band"] = null["band"]
    figures["code"] = null["code"]
    figures["cpu_minutes"] = deck.cpu_minutes()
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(bench, "divider"))
