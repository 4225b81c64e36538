import math
import os

import numpy as np

import deck
from deck import BenchError, log
from measure import noise as nz
from measure import waveform as wf

T_REF = 1 / deck.F_REF
RING_NODES = [f"o{k}{side}" for k in range(1, 5) for side in "pn"]
KICKED = ("o1p", "o1n")
STAGES = 4
STEPS_PER_CYCLE = 100
SETTLE = 25e-9              # the ring still drifts slowly after this, which the plain run cancels
KICKS_PER_NODE = 12
KICK_GAP = 2                # ring periods from one ring kick to the next, for the amplitude to settle
OUTPUT_GAP = 1              # ring periods from one output path kick to the next
KICK_CHARGE = 0.2e-15       # about 1 % of a ring node's charge swing
KICK_WIDTH = 4e-12
BIAS_POINTS = 8             # operating points a ring period, a multiple of 2 * STAGES
NOISE_BAND = (1e4, 1e8)
NOISE_POINTS = 4            # a decade

# bias inputs of the ring core, each fed through a zero-volt source in the noise deck
BIAS_NODES = ["vreg", "vbn", "vbp", "vfine"]

# channels of stage 1's devices (from, to, device), current from 'from' to 'to' adds to the channel's
CELL = "xring.x1."
CHANNELS = [("o1n", CELL + "tail", "xm1"), ("o1p", CELL + "tail", "xm2"),
            ("vreg_r", CELL + "loadn", "xm3"), ("vreg_r", CELL + "loadp", "xm4"), (CELL + "tail", "0", "xm5")]
CHANNELS += [(CELL + f"s{k}", "0", f"xm{6 + 2 * k}") for k in range(5)]
CHANNELS += [(CELL + "tail", CELL + f"s{k}", f"xm{7 + 2 * k}") for k in range(5)]
CHANNELS += [(CELL + "tail", "0", "xm16")]



def active_channels(band):
    """Channels of stage 1 that carry current at a band: the pair, loads, base and fine tails, and
    the band tails whose bit is set."""
    off = {f"xm{6 + 2 * k}" for k in range(5) if not (band >> k) & 1}
    off |= {f"xm{7 + 2 * k}" for k in range(5) if not (band >> k) & 1}
    return [channel for channel in CHANNELS if channel[2] not in off]


# output path nodes whose crossings set the output's rising edge
OUTPUT_NODES = ["xd2s_out.xa", "xd2s_out.xb", "xd2s_out.u", "xd2s_out.ub", "xd2s_out.na", "xd2s_out.nb",
                "xd2s_out.v", "xd2s_out.vb", "clk_buf", "xbuf.s1", "xbuf.s2", "clk_out"]
OUTPUT_WINDOW = 0.9         # of a period ahead of the output edge in which crossings count

# reference path nodes whose crossings set the pulse's centre
REFERENCE_NODES = ["xref.n1", "xref.n2", "xref.n3", "ref_out", "xpulse.refb", "xpulse.refd", "xpulse.mid",
                   "xpulse.m2", "xpulse.rdb", "xpulse.x", "xpulse.y", "xpulse.z", "xpulse.y2", "pulse", "pulse_b"]
REFERENCE_CYCLES = 2        # settling cycles of the reference path ahead of the kicks
REFERENCE_STEP = 2e-12
REFERENCE_MAX_STEP = 20e-12    # 40 ps read the reference path 2.6 to 3.5 times higher (doc/model.md, Jitter estimate)

# device groups by instance name
GROUPS = [("ring", ["xring."]), ("bias", ["xbias."]), ("dac", ["xdac.", "xid", "xib"]),
          ("regulator", ["xldo"]), ("output", ["xd2s_out.", "xbuf."]),
          ("reference", ["xref.", "xpulse.", "xin"])]


# RING DECK
def kick_source(node, times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points.append(f"{time:.6e} 0 {time + KICK_WIDTH / 2:.6e} {peak:.6e} {time + KICK_WIDTH:.6e} 0")
    name = node.replace(".", "_")
    return f"ikick_{name} 0 {node} pwl({' '.join(points)})"


def ring_netlist(cfg, band, code, split=False):
    """The free-running ring with its output path into 200 fF. With split, the ring core takes its
    bias inputs and supply through zero-volt sources, so their sensitivities can be read."""
    codes = deck.code_drive({**deck.word("b", 5, band), **deck.word("d", 10, code)}, "vreg", cfg["vdd"])
    core = deck.ring().splitlines()
    if split:
        core[-1] = ("xring vreg_r 0 pulse pulse_b vbn_r vbp_r vfine_r b0 b1 b2 b3 b4 "
                    "o1p o1n o2p o2n o3p o3n o4p o4n ring_core")
        core += [f"vs_{node} {node}_r {node} dc 0" for node in BIAS_NODES]
    core = "\n".join(core)
    return f"""{deck.includes(cfg)}
{deck.ring_supplies(cfg)}
{codes}
{core}
xd2s_out vdd 0 o1p o1n vbn clk_buf d2s
xd2s_div vdd 0 o1p o1n vbn clk_div d2s
xbuf vdd 0 clk_buf clk_out out_buffer
cload clk_out 0 200f
cdiv clk_div 0 15f
{deck.DETECTOR_LOAD}"""


def ring_deck(cfg, band, code, kicks, stop, data, period):
    step = period / STEPS_PER_CYCLE
    sources = "\n".join(kick_source(node, times, KICK_CHARGE) for node, times in kicks.items() if times)
    vectors = [f"v({node})" for node in RING_NODES + OUTPUT_NODES]
    return f"""* ring with charge kicks at band {band}, code {code}
{ring_netlist(cfg, band, code)}
{sources}
.option num_threads=1 method=trap
.ic v(o1p)=1.5 v(o1n)=1.1
.control
set num_threads=1
save {' '.join(vectors)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
{deck.wrdata(data, vectors)}
.endc
.end
"""


def kick_plan(period, start):
    """Ring kick times, KICK_GAP periods apart and stepping through the period, o1p first."""
    plan = {}
    time = start
    for node in KICKED:
        times = []
        for index in range(KICKS_PER_NODE):
            times.append(time + (index + 0.5) / KICKS_PER_NODE * period)
            time += KICK_GAP * period
        plan[node] = times
    return plan, time


def differential(wave, stage=1):
    return wave[f"v(o{stage}p)"] - wave[f"v(o{stage}n)"]


# EDGE PATH CROSSINGS
def node_crossings(t, v, start, stop):
    """Crossings of a node's mid level, either way, inside [start, stop]."""
    inside = (t >= start - 2e-9) & (t <= stop)
    middle = 0.5 * (np.max(v[inside]) + np.min(v[inside]))
    both = np.concatenate([wf.crossings(t, v, middle, "rise"), wf.crossings(t, v, middle, "fall")])
    both = np.sort(both[(both >= start) & (both <= stop)])
    return both, np.max(v[inside]) - np.min(v[inside])


def slope_at(t, v, time):
    index = int(np.clip(np.searchsorted(t, time), 1, len(t) - 1))
    return (v[index] - v[index - 1]) / (t[index] - t[index - 1])


def edge_events(wave, nodes, target_time, window):
    """(node, time, transition width) of every crossing of the nodes within window ahead of target."""
    t = wave["time"]
    events = []
    for node in nodes:
        v = wave[f"v({node})"]
        times, swing = node_crossings(t, v, target_time - window, target_time)
        for time in times:
            slope = abs(slope_at(t, v, time))
            if slope > 0:
                events.append((node, float(time), float(swing / slope)))
    return sorted(events, key=lambda event: event[1])


# NOISE DECK
def noise_deck(netlist, forced, points, name, transfers=(), extra="", output=None, nodes=()):
    """One noise analysis a point. forced lists the nodes held by ideal sources; each point gives
    their voltages and the weight of each forcing source's current in the summed output. transfers
    names sources whose DC transfer to the summed output is written at each point. Each of nodes gets
    a noise analysis of its own voltage at the last point, written as node_NODE_0.raw."""
    lines = [f"vf_{node.replace('.', '_')} {node} 0 dc 0" for node in forced]
    chain = "0"
    for index, node in enumerate(forced):
        lines.append(f"hs_{index} s{index} {chain} vf_{node.replace('.', '_')} 0")
        chain = f"s{index}"
    chain = output or chain
    control = ["set num_threads=1", "set filetype=ascii"]
    for number, (voltages, weights) in enumerate(points):
        for node in forced:
            control.append(f"alter vf_{node.replace('.', '_')} dc = {voltages[node]:.6g}")
        for index, node in enumerate(forced):
            control.append(f"alter hs_{index} gain = {weights.get(node, 0.0):.6e}")
        low, high = NOISE_BAND
        control.append(f"noise v({chain}) vnoise dec {NOISE_POINTS} {low:g} {high:g} 1")
        control.append("setplot noise1")
        control.append(f"write {name}_{number}.raw")
        control.append("destroy all")
        for source in transfers:
            control.append(f"tf v({chain}) {source}")
            control.append(f"write tf_{number}_{source}.raw transfer_function")
            control.append("destroy all")
    for node in nodes:
        control.append(f"noise v({node}) vnoise dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1")
        control.append("setplot noise1")
        control.append(f"write node_{node}_0.raw")
        control.append("destroy all")
    return f"""* noise at frozen operating points
{netlist}
{extra}
{chr(10).join(lines)}
vnoise nin 0 dc 0 ac 1
rnoise nin 0 1k
* KLU breaks the noise analysis, so this deck runs on the default solver
.options sparse
.option num_threads=1
.control
{chr(10).join(control)}
.endc
.end
"""


def read_point(cfg, name, number):
    _, vectors = nz.read_raw(cfg["dir"] / f"{name}_{number}.raw")
    if "frequency" not in vectors:
        raise BenchError(f"{name}_{number}.raw has no frequency vector")
    return vectors["frequency"], nz.device_spectra(vectors), vectors


def transfer_values(cfg, names):
    """DC transfers that the noise deck wrote, one ASCII raw file each."""
    values = {}
    for name in names:
        _, vectors = nz.read_raw(cfg["dir"] / f"{name}.raw")
        found = [vectors[key] for key in ("transfer_function", "v(transfer_function)") if key in vectors]
        if not found:
            raise BenchError(f"{name}.raw holds no transfer function")
        values[name] = float(found[0][0])
    return values


def edge_density(frequency, total, width, rate):
    """Per-edge timing density (s^2/Hz at the edge rate) of one crossing: white over its width,
    flicker as a slow offset over it. total is the weighted output's density (1/Hz)."""
    white = total[-1]
    return width * (white / rate + width * np.maximum(total - white, 0.0))


# BIAS SENSITIVITY CHECK
CHECK_NODE = "vbp"
CHECK_STEP = 0.01
CHECK_STOP = 100e-9


def transient_sensitivity(cfg, band, code, node=CHECK_NODE):
    """The ring's timing rate per volt at one bias input from two free-running transients with that
    input moved by half CHECK_STEP either way, to set beside the frozen points' transfer."""
    base = ring_netlist(cfg, band, code, split=True)
    runs = []
    for sign in (-1, 1):
        name = f"check_{node}_{'low' if sign < 0 else 'high'}"
        text = f"""* ring with {node} moved by {sign * CHECK_STEP / 2:g} V
{base.replace(f'vs_{node} {node}_r {node} dc 0', f'vs_{node} {node}_r {node} dc {sign * CHECK_STEP / 2:g}')}
.option num_threads=1 method=trap
.ic v(o1p)=1.5 v(o1n)=1.1
.control
set num_threads=1
tran 20p {CHECK_STOP:g} 0 20p
{deck.wrdata(name + '.txt', ['v(o1p)', 'v(o1n)'])}
.endc
.end
"""
        runs.append((name, deck.start(cfg["dir"] / f"{name}.sp", text)))
    frequency = []
    for name, started in runs:
        deck.finish(started)
        wave = deck.read(cfg["dir"] / f"{name}.txt", ["v(o1p)", "v(o1n)"])
        frequency.append(wf.frequency(wave["time"], wave["v(o1p)"] - wave["v(o1n)"], 0.0, 0.6 * CHECK_STOP,
                                      CHECK_STOP))
    low, high = frequency
    return (high - low) / (0.5 * (high + low)) / CHECK_STEP


# RING AND OUTPUT PATH
def ring_plan(n):
    """Ring period at N x F_REF, the ring's kicks, their end and the plain run's stop."""
    if not deck.N_RANGE[0] <= n <= deck.N_RANGE[1]:
        raise BenchError(f"N = {n} is outside {deck.N_RANGE[0]} to {deck.N_RANGE[1]}")
    period = 1 / (n * deck.F_REF)
    plan, end = kick_plan(period, SETTLE)
    # the plain run covers the output path's kicks too, at most two crossings a node
    stop = kicked_stop(end + 2 * period, 2 * len(OUTPUT_NODES), period) + 2 * OUTPUT_GAP * period
    return period, plan, end, stop


def kicked_stop(first, events, period):
    """End of the kicked run whose output path kicks start ahead of the output edge at first."""
    return first + (events + 1) * OUTPUT_GAP * period


def ring_noise(cfg, band, code, n):
    period_guess, plan, end, stop = ring_plan(n)
    deck.run(cfg["dir"] / "isf_plain.sp", ring_deck(cfg, band, code, {}, stop, "isf_plain.txt", period_guess))
    vectors = [f"v({node})" for node in RING_NODES + OUTPUT_NODES]
    wave = deck.read(cfg["dir"] / "isf_plain.txt", vectors)
    t = wave["time"]
    rises = wf.crossings(t, differential(wave), 0.0, "rise")
    period = float(np.mean(np.diff(rises[-40:])))

    # output path kicks after the ring's, one at each crossing ahead of one output edge each
    out_edges = wf.crossings(t, wave["v(clk_out)"], cfg["vdd"] / 2, "rise")
    first = out_edges[out_edges > end + period][0]
    events = edge_events(wave, OUTPUT_NODES, first, OUTPUT_WINDOW * period)
    kicks = dict(plan)
    output_times = []
    for index, (node, time, _) in enumerate(events):
        output_times.append(time + index * OUTPUT_GAP * period)
        kicks.setdefault(node, []).append(output_times[-1])
    stop_kicked = kicked_stop(first, len(events), period)
    if stop_kicked > t[-1]:
        raise BenchError(f"{len(events)} output path crossings need a longer plain run")
    deck.run(cfg["dir"] / "isf_kicked.sp", ring_deck(cfg, band, code, kicks, stop_kicked, "isf_kicked.txt",
                                                     period_guess))
    kicked = deck.read(cfg["dir"] / "isf_kicked.txt", vectors)
    kicked_rises = wf.crossings(kicked["time"], differential(kicked), 0.0, "rise")
    kicked_out = wf.crossings(kicked["time"], kicked["v(clk_out)"], cfg["vdd"] / 2, "rise")
    pair = min(len(rises), len(kicked_rises))
    plain_rises, kicked_pair = rises[:pair], kicked_rises[:pair]
    if kicked_pair[-1] < stop_kicked - 2 * period:
        raise BenchError("the kicked ring run stopped early")

    # ring impulse sensitivity, each kick read before the next of any kind
    ring_times = np.array(plan[KICKED[0]] + plan[KICKED[1]])
    shifts = nz.kick_shifts(plain_rises, kicked_pair, np.concatenate([ring_times, output_times[:1]]),
                            KICK_CHARGE)[:len(ring_times)]
    isf = {}
    for index, node in enumerate(KICKED):
        times = np.array(plan[node])
        anchors = np.array([plain_rises[plain_rises < time][-1] for time in times])
        isf[node] = (times - anchors, shifts[index * KICKS_PER_NODE:(index + 1) * KICKS_PER_NODE])
        log(f"impulse sensitivity of {node} (phase: ps a fC): " + ", ".join(
            f"{phase / period:.3f}: {shift * 1e-3:.3f}" for phase, shift in zip(*isf[node])))

    # output path sensitivity: each kick's shift of the next output edge less the ring's own
    output = []
    ring_offset = kicked_pair - plain_rises
    for (node, time, width), kick in zip(events, output_times):
        edge = np.flatnonzero(out_edges > kick)[0]
        moved = kicked_out[edge] - out_edges[edge]
        ring_before = ring_offset[np.flatnonzero(plain_rises < out_edges[edge])[-1]]
        shift = -(moved - ring_before) / KICK_CHARGE
        output.append((node, kick, width, shift))
        log(f"output path: {node} {(out_edges[edge] - kick) * 1e12:.0f} ps ahead of the edge, "
            f"{width * 1e12:.0f} ps wide, {shift * 1e-3:.3f} ps a fC")

    # frozen operating points over one settled period
    anchor = plain_rises[-3]
    points = []
    for index in range(BIAS_POINTS):
        time = anchor + index / BIAS_POINTS * period
        voltages = {node: float(np.interp(time, t, wave[f"v({node})"])) for node in RING_NODES}
        weights = {}
        for stage in range(STAGES):
            for side in "pn":
                phases, values = isf[f"o1{side}"]
                weights[f"o{stage + 1}{side}"] = float(nz.periodic_interpolate(
                    phases, values, period, time - anchor - stage / (2 * STAGES) * period))
        points.append((voltages, weights))
    active = active_channels(band)
    channels = "\n".join(f"itest_{device} {source} {target} dc 0" for source, target, device in active)
    transfers = [f"vs_{node}" for node in BIAS_NODES] + [f"itest_{device}" for _, _, device in active]
    split = ring_netlist(cfg, band, code, split=True)
    output_run = deck.start(cfg["dir"] / "noise_output.sp",
                            noise_deck(ring_netlist(cfg, band, code), RING_NODES + OUTPUT_NODES,
                                       [({name: float(np.interp(kick, t, wave[f"v({name})"]))
                                          for name in RING_NODES + OUTPUT_NODES}, {node: shift})
                                        for node, kick, _, shift in output], "output"))
    deck.run(cfg["dir"] / "noise_ring.sp", noise_deck(split, RING_NODES, points, "ring", transfers,
                                                                channels))
    deck.finish(output_run)
    transfer = transfer_values(cfg, [f"tf_{number}_{source}" for number in range(BIAS_POINTS)
                                     for source in transfers])

    # bias inputs: the ring's timing rate per volt, the period's mean of each point's transfer
    sensitivity = {node: float(np.mean([transfer[f"tf_{j}_vs_{node}"] for j in range(BIAS_POINTS)]))
                   for node in BIAS_NODES}
    log("ring timing rate per volt at its bias inputs: " + ", ".join(
        f"{node} {value:.4g}" for node, value in sensitivity.items()))

    # ring core devices: white part averaged over the period, flicker summed with its sign
    frequency = None
    white = bound = 0.0
    flicker = {}
    moved = BIAS_POINTS // (2 * STAGES)         # points from one stage to the next
    cell_devices = {device for _, _, device in active}
    for number in range(BIAS_POINTS):
        frequency, totals, vectors = read_point(cfg, "ring", number)
        for device, density in totals.items():
            if not device.startswith(("m.xring.", "r.xring.")):
                continue
            slow = vectors.get(f"onoise.{device}.1overf")
            slow = np.zeros_like(density) if slow is None else np.asarray(slow)
            white = white + np.maximum(density ** 2 - slow ** 2, 0.0) / BIAS_POINTS
            bound = bound + slow ** 2 / BIAS_POINTS
            parts = device.split(".")
            sign = 1.0
            if len(parts) > 3 and parts[2][:1] == "x" and parts[2][1:].isdigit() and parts[3] in cell_devices:
                stage = int(parts[2][1:]) - 1
                sign = math.copysign(1.0, transfer[f"tf_{(number - stage * moved) % BIAS_POINTS}_itest_{parts[3]}"])
            # devices outside the cells (injection pair, dummies) are summed without sign
            flicker[device] = flicker.get(device, 0.0) + sign * slow / BIAS_POINTS
    coherent = sum(value ** 2 for value in flicker.values())

    # the slow sources: bias, DAC and regulator through the ring's bias inputs, with their correlation
    slow_points = [(points[0][0], {})]
    weights = "\n".join(f"es_{index} e{index} {'0' if index == 0 else f'e{index - 1}'} {node} 0 {sensitivity[node]:.6e}"
                        for index, node in enumerate(BIAS_NODES))
    # the regulator's output reaches the rail through a zero-volt source, whose transfer gives the
    # ring's sensitivity to VREG with the bias following, to set beside the transient K_vreg
    netlist = ring_netlist(cfg, band, code).replace("xldo vdd 0 vref vdd vreg ldo",
                                                    "xldo vdd 0 vref vdd vreg_ldo ldo\nvs_ldo vreg vreg_ldo dc 0")
    deck.run(cfg["dir"] / "noise_slow.sp", noise_deck(netlist, RING_NODES, slow_points, "slow", ("vs_ldo",), weights,
                                                       f"e{len(BIAS_NODES) - 1}", BIAS_NODES))
    vreg_rate = transfer_values(cfg, ["tf_0_vs_ldo"])["tf_0_vs_ldo"]
    log(f"ring timing rate per volt of VREG with the bias following, from the frozen points: {vreg_rate:.4g}")
    _, totals, _ = read_point(cfg, "slow", 0)
    slow_devices = {device: density for device, density in totals.items()
                    if not device.startswith(("m.xring.", "r.xring."))}
    slow_groups = nz.group_spectra(slow_devices, GROUPS)

    # each bias input's own voltage noise from the same sources, by group (V^2/Hz)
    node_groups = {}
    for node in BIAS_NODES:
        node_frequency, node_totals, _ = read_point(cfg, f"node_{node}", 0)
        node_groups[node] = nz.group_spectra({device: density for device, density in node_totals.items()
                                              if not device.startswith(("m.xring.", "r.xring."))}, GROUPS)

    # output path edges, per edge at the output rate
    edges = np.zeros_like(frequency)
    for number, (node, _, width, _) in enumerate(output):
        _, totals, _ = read_point(cfg, "output", number)
        total = sum(density ** 2 for density in totals.values())
        edges = edges + edge_density(frequency, total, width, 1 / period)

    rates = {"ring": white + coherent}
    for group in ("bias", "dac", "regulator"):
        rates[group] = slow_groups.get(group, np.zeros_like(frequency))
    log("ring core timing rate (1/Hz) at " + ", ".join(f"{f:.3g}" for f in frequency[::4]) + " Hz: white "
        + ", ".join(f"{v:.3g}" for v in white[::4]) + "; flicker with sign "
        + ", ".join(f"{v:.3g}" for v in coherent[::4]) + "; flicker without sign (bound) "
        + ", ".join(f"{v:.3g}" for v in bound[::4]))
    # The check costs about half a CPU minute a corner, and the fault run repeats the model bench, so
    # the sign-off run leaves it out; `make model NOISE_CHECK=1` runs it (doc/model.md, Jitter estimate).
    check = None
    if os.environ.get("NOISE_CHECK", "0") == "1":
        check = transient_sensitivity(cfg, band, code)
        log(f"ring timing rate per volt at {CHECK_NODE} from two transients: {check:.4g}, from the frozen "
            f"points: {sensitivity[CHECK_NODE]:.4g}")
    else:
        log(f"the transient check of the rate per volt at {CHECK_NODE} is not run (NOISE_CHECK=1 runs it); "
            f"from the frozen points: {sensitivity[CHECK_NODE]:.4g}")
    return {"frequency": frequency, "rate": rates, "output": edges, "period": period, "isf": isf,
            "check": check,
            "events": output, "sensitivity": sensitivity, "flicker_bound": bound, "vreg_rate": vreg_rate,
            "slow_devices": slow_devices, "node_groups": node_groups}


# REFERENCE PATH
def reference_netlist(cfg, source):
    vdd = cfg["vdd"]
    enable = deck.code_drive({"inj_en": 1, "window": 1}, "vregc", vdd)
    return f"""{deck.includes(cfg)}
vdd vdd 0 {vdd}
vref vref 0 {cfg['vref']}
xldo_clk vdd 0 vref vdd vregc ldo
{source}
rref ref_src ref_in 1k
{enable}
xref vregc 0 ref_in ref_out ref_buffer
xpulse vregc 0 ref_out inj_en pulse pulse_b strobe pulse_gen
* the injection pair's gates and the detector, inputs held near the ring's crossing
xmi1 vreg pulse itail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 vreg pulse_b itail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vreg vreg 0 1.5
vtail itail 0 0.3
vin_p inp 0 1.31
vin_n inn 0 1.29
xpd vregc 0 inp inn inp inn strobe window early valid bbpd"""


def reference_deck(cfg, edges, kicks, stop, data):
    vdd = cfg["vdd"]
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge - 0.5e-9:.6e} 0 {edge + 0.5e-9:.6e} {vdd}")
        points.append(f"{edge + 0.5 * T_REF - 0.5e-9:.6e} {vdd} {edge + 0.5 * T_REF + 0.5e-9:.6e} 0")
    source = "vref_src ref_src 0 pwl(" + " ".join(points) + ")"
    sources = "\n".join(kick_source(node, times, KICK_CHARGE) for node, times in kicks.items() if times)
    vectors = [f"v({node})" for node in REFERENCE_NODES + ["ref_in"]]
    return f"""* reference path with charge kicks
{reference_netlist(cfg, source)}
{sources}
.option num_threads=1 method=trap
.control
set num_threads=1
save {' '.join(vectors)}
tran {REFERENCE_STEP:.4e} {stop:.4e} 0 {REFERENCE_MAX_STEP:.4e}
{deck.wrdata(data, vectors)}
.endc
.end
"""


def pulse_centres(wave):
    t = wave["time"]
    difference = wave["v(pulse)"] - wave["v(pulse_b)"]
    rises = wf.crossings(t, difference, 0.0, "rise")
    falls = wf.crossings(t, difference, 0.0, "fall")
    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0 or later[0] - rise > 2e-9:
            raise BenchError(f"the pulse that starts at {rise:.4e} s has no end")
        centres.append(0.5 * (rise + later[0]))
    return np.array(centres), rises


def reference_noise(cfg):
    """The pulse centre's timing noise, per reference edge, as a one-sided density at the
    reference rate (s^2/Hz), from charge kicks and frozen operating points along its edges."""
    first = 2e-9
    vectors = [f"v({node})" for node in REFERENCE_NODES + ["ref_in"]]
    settle = [first + k * T_REF for k in range(REFERENCE_CYCLES + 1)]
    deck.run(cfg["dir"] / "ref_plain.sp", reference_deck(cfg, settle, {}, settle[-1] + 4e-9, "ref_plain.txt"))
    wave = deck.read(cfg["dir"] / "ref_plain.txt", vectors)
    centres, rises = pulse_centres(wave)
    if len(centres) < REFERENCE_CYCLES + 1:
        raise BenchError(f"{len(centres)} pulses from {REFERENCE_CYCLES + 1} reference edges")
    edge = settle[-1]
    centre = centres[-1]
    window = centre - edge + 0.6e-9
    events = edge_events(wave, REFERENCE_NODES, edge + window, window + 0.3e-9)

    # one kick a cycle after the settled one, at the same place in its cycle
    count = len(events)
    edges = [first + k * T_REF for k in range(REFERENCE_CYCLES + count + 2)]
    kicks = {}
    for index, (node, time, _) in enumerate(events):
        kicks.setdefault(node, []).append(time + (index + 1) * T_REF)
    stop = edges[-1] + 4e-9
    plain = deck.start(cfg["dir"] / "ref_plain.sp", reference_deck(cfg, edges, {}, stop, "ref_plain.txt"))
    kicked = deck.start(cfg["dir"] / "ref_kicked.sp", reference_deck(cfg, edges, kicks, stop, "ref_kicked.txt"))
    deck.finish(plain)
    deck.finish(kicked)
    wave = deck.read(cfg["dir"] / "ref_plain.txt", vectors)
    plain_centres, _ = pulse_centres(wave)
    kicked_centres, _ = pulse_centres(deck.read(cfg["dir"] / "ref_kicked.txt", vectors))
    if len(plain_centres) != len(kicked_centres):
        raise BenchError("a kick on the reference path added or removed a pulse")
    t = wave["time"]
    points, sensitivities = [], []
    for index, (node, time, width) in enumerate(events):
        kick = time + (index + 1) * T_REF
        pulse = np.flatnonzero(plain_centres > kick)[0]
        shift = -(kicked_centres[pulse] - plain_centres[pulse]) / KICK_CHARGE
        sensitivities.append((node, time - edge, width, shift))
        voltages = {name: float(np.interp(kick, t, wave[f"v({name})"])) for name in REFERENCE_NODES}
        voltages["ref_in"] = float(np.interp(kick, t, wave["v(ref_in)"]))
        points.append((voltages, {node: shift}))
        log(f"reference path: {node} at {(time - edge) * 1e12:.0f} ps after the edge, {width * 1e12:.0f} ps wide, "
            f"{shift * 1e-3:.3f} ps a fC")
    netlist = reference_netlist(cfg, "vref_src ref_src 0 dc 0")
    deck.run(cfg["dir"] / "noise_reference.sp",
             noise_deck(netlist, REFERENCE_NODES + ["ref_in"], points, "reference"))
    density = 0.0
    for number, (_, _, width, _) in enumerate(sensitivities):
        frequency, totals, _ = read_point(cfg, "reference", number)
        total = sum(value ** 2 for value in totals.values())
        density = density + edge_density(frequency, total, width, deck.F_REF)
    return {"frequency": frequency, "density": density, "events": sensitivities}

