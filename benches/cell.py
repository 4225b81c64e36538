import math
import re
import sys

import numpy as np

import deck
from deck import BenchError, log
from model import cell as model

VREG = 1.5
INPUT_CM = 1.2  # first guess, before the cell's own output common mode is known
BAND = 16  # b4 alone, a mid band near 800 MHz
CODE = 512  # mid DAC code
TOP_BAND, TOP_CODE = 31, 1023  # most tail current, where ring.fmax_mhz is read
BOTTOM_BAND, BOTTOM_CODE = 0, 0
VBP_FLOOR = 0.2  # lowest vbp that ring_bias drives at the top band
WIRE = "8f"  # as on every ring_core output
BIAS_WIRE = "20f"  # ring_core's wires on vbp, vbn and vfine
PORTS = "inp inn outp outn vreg vss vbn vbp vfine b0 b1 b2 b3 b4".split()
AC_SWEEP = "dec 100 1e5 1e11"
CURRENT_TOLERANCE = 0.02  # tail currents of the two variants
PROBE_TOLERANCE = 0.02  # R seen by the probes against the netlist
GAIN_SPAN = (-0.05, 0.25)  # vbp from the equal-swing point, start and width of the equal-gain sweep
GAIN_STEP = 0.002
RATE_STEP = 0.02  # vbp step of the bandwidth's rate per volt


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def device(line):
    """Instance name, nets and model of a kit subcircuit instance, or None."""
    tokens = re.sub(r"\s*=\s*", "=", line.split("$")[0]).split()
    if not tokens or not tokens[0].lower().startswith("x"):
        return None
    plain = [t for t in tokens[1:] if "=" not in t]
    if len(plain) < 2:
        return None
    return tokens[0], [t.lower() for t in plain[:-1]], plain[-1].lower()


def delay_cell_body(lines):
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "delay_cell":
            start = index
            if [w.lower() for w in words[2:]] != PORTS:
                raise BenchError(f"delay_cell ports are {words[2:]}, expected {PORTS}")
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise BenchError("no complete delay_cell subcircuit in the netlist")
    return start, end


def series_resistors(lines, start, end):
    """The two series resistors as (line index, pair-side net, load-side net)."""
    pfet_drains = set()
    resistors = []
    for index in range(start + 1, end):
        found = device(lines[index])
        if found is None:
            continue
        _, nets, kind = found
        if "pfet" in kind:
            pfet_drains.add(nets[0])
        elif kind.startswith("sky130_fd_pr__res_"):
            resistors.append((index, nets[0], nets[1]))
    if len(resistors) != 2:
        raise BenchError(f"expected two series resistors in delay_cell, found {len(resistors)}")

    placed = []
    for index, first, second in resistors:
        if second in pfet_drains and first not in pfet_drains:
            placed.append((index, first, second))
        elif first in pfet_drains and second not in pfet_drains:
            placed.append((index, second, first))
        else:
            raise BenchError(f"resistor on line {index + 1} does not sit between a pair drain and a load")
    return placed


def bias_devices(lines, start, end, load_nets):
    """The loads whose gate is vbp, by their load-side net, and the tail whose gate is vbn and whose
    drain is the pair's common source, each as (instance, model)."""
    devices = [found for found in (device(lines[i]) for i in range(start + 1, end)) if found]
    loads = {}
    for name, nets, kind in devices:
        if "pfet" in kind and len(nets) == 4 and nets[1] == "vbp" and nets[0] in load_nets:
            loads.setdefault(nets[0], (name, kind))
    if set(loads) != set(load_nets):
        raise BenchError(f"no load with its gate on vbp on {sorted(set(load_nets) - set(loads))}")

    sources = {nets[2] for _, nets, kind in devices if "nfet" in kind and len(nets) == 4 and nets[1] in ("inp", "inn")}
    if len(sources) != 1:
        raise BenchError(f"the input pair has {len(sources)} common sources, expected one")
    tail = sources.pop()
    tails = [(name, kind) for name, nets, kind in devices
             if "nfet" in kind and len(nets) == 4 and nets[0] == tail and nets[1] == "vbn"]
    if len(tails) != 1:
        raise BenchError(f"expected one tail with its gate on vbn at {tail}, found {len(tails)}")
    return loads, tail, tails[0]


def inner_device(instance, kind):
    """ngspice's name for the transistor inside a kit instance of x1."""
    return f"@m.x1.{instance.lower()}.m{kind}"


def shorted_netlist(lines, resistors):
    # Each series resistor becomes a 0 V source, so the pair drain and the load drain are one node.
    edited = list(lines)
    for index, pair_net, load_net in resistors:
        name = device(lines[index])[0]
        edited[index] = f"vshort_{name} {pair_net} {load_net} 0"
    return "\n".join(edited) + "\n"


def resistor_geometry(line):
    params = dict(re.findall(r"(\w+)\s*=\s*([^\s$]+)", line.split("$")[0]))
    return device(line)[2], params


# DECKS

def bias_lines(band, code, held=None, offset=0.0):
    """Supplies, codes, ring_bias and tail_dac, with ring_core's own loads on vbp, vbn and vfine.

    The replica drives the cells' vbp unless held gives a source for it or offset puts a source in
    series; either way the replica keeps a node of its own.
    """
    if held is not None and offset:
        raise BenchError("vbp is either held or offset from the replica, not both")
    codes = {**deck.word("b", 5, band), **deck.word("d", 10, code)}
    lines = [f"vdut vdut 0 {VREG}", f"vreg vreg 0 {VREG}", "vref vref 0 {vref}", f"ven en 0 {VREG}"]
    lines += [f"v{name} {name} 0 {VREG if level else 0}" for name, level in codes.items()]
    replica = "vbp"
    if held is not None:
        lines.append(f"vbp vbp 0 {held:.6g}")
        replica = "vbp_replica"
    elif offset:
        lines.append(f"voffset vbp vbp_replica {offset:.6g}")
        replica = "vbp_replica"
    lines += [
        f"xbias vreg 0 vref en b0 b1 b2 b3 b4 vfine vbn {replica} ring_bias",
        "xdac vreg 0 vbn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vfine tail_dac",
        # the injection tail's gate and the bias wires of ring_core; the four cells are in chain()
        "xinj vreg vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22",
        f"cw_vbp vbp 0 {BIAS_WIRE}",
        f"cw_vbn vbn 0 {BIAS_WIRE}",
        f"cw_vfine vfine 0 {BIAS_WIRE}",
    ]
    return "\n" + "\n".join(lines) + "\n"


def input_lines(kind, common_mode=None):
    if kind == "steered":
        # as the replica's cells, one input at VREG and the other at ground
        return f"vinp inp 0 {VREG}\nvinn inn 0 0\n"
    if common_mode is None or not math.isfinite(common_mode) or not 0 < common_mode < VREG:
        raise BenchError(f"input common mode {common_mode} is not within the supply")
    if kind == "balanced":
        return f"vinp inp 0 {common_mode:.6g}\nvinn inn 0 {common_mode:.6g}\n"
    if kind == "driven":
        return f"vinp inp 0 dc {common_mode:.6g} ac 0.5\nvinn inn 0 dc {common_mode:.6g} ac 0.5 180\n"
    if kind == "differential":
        return (f"vcm cm 0 {common_mode:.6g}\nvdiff diff 0 0\n"
                "einp inp cm diff 0 0.5\neinn inn cm diff 0 -0.5\n")
    raise BenchError(f"unknown input drive {kind!r}")


def ring_load(net):
    # One ring_core output: wire, injection or dummy drain and two d2s gates.
    return f"""cw_{net} {net} 0 {WIRE}
xmd_{net} {net} 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg1_{net} 0 {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2_{net} 0 {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def chain():
    # The device under test (x1) drives x2, its next stage, and x2 drives x3 so that x2 has its
    # own gain and its Miller load on x1 is that of the ring. x4 makes four cells on the bias
    # lines, as in ring_core.
    return f"""
x1 inp inn o1p o1n vdut 0 vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x2 o1p o1n o2p o2n vreg 0 vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x3 o2p o2n o3p o3n vreg 0 vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x4 o3p o3n o4p o4n vreg 0 vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
{ring_load("o1p")}{ring_load("o1n")}{ring_load("o2p")}{ring_load("o2n")}{ring_load("o3p")}{ring_load("o3n")}cw_o4p o4p 0 {WIRE}
cw_o4n o4n 0 {WIRE}
"""


def cell_deck(title, includes, body, control):
    return f"""* {title}
{includes}
{body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


class Runner:
    def __init__(self, cfg):
        self.cfg = cfg
        self.folder = cfg["dir"]
        self.count = 0

    def run(self, name, netlist, body, control):
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        includes = deck.includes({**self.cfg, "netlist": netlist}, parents=())
        output = deck.run(self.folder / f"{name}.sp", cell_deck(f"cell bench: {name}", includes, body, control))
        self.count += 1
        return output

    def table(self, name):
        return deck.table(self.folder / name)

    def values(self, name, netlist, body, expressions):
        """Named expressions at the operating point."""
        control = ["op"] + [f"let {key} = {value}" for key, value in expressions.items()]
        control += [f"print {key}" for key in expressions]
        found = deck.values(self.run(name, netlist, body, "\n".join(control)), list(expressions))
        return dict(zip(expressions, found))


def crossing(x, y, level):
    """First x where y falls through level, interpolated linearly."""
    below = np.flatnonzero(y < level)
    if below.size == 0 or below[0] == 0:
        raise BenchError(f"no crossing of {level:.4g}")
    i = below[0]
    return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])


# MEASUREMENTS

def running_point(runner, netlist):
    """Bias voltages that ring_bias and tail_dac give at the bench's band and code, and the output
    common mode of the cell with R, which the bench then takes as its input common mode, as the
    ring's next stage does."""
    body = bias_lines(BAND, CODE) + input_lines("balanced", INPUT_CM) + chain()
    found = runner.values("running_point", netlist, body, {
        "vbp_dc": "v(vbp)", "vbn_dc": "v(vbn)", "vfine_dc": "v(vfine)", "vsw_dc": "v(xbias.vsw)",
        "common_mode": "(v(o1p) + v(o1n)) / 2", "itail": "-i(vdut)"})
    point = {"vbp": found["vbp_dc"], "vbn": found["vbn_dc"], "vfine": found["vfine_dc"],
             "vsw": found["vsw_dc"], "common_mode": found["common_mode"]}
    log(f"band {BAND} at code {CODE}: vbp {point['vbp']:.4f} V, vbn {point['vbn']:.4f} V, "
        f"vfine {point['vfine']:.4f} V, vsw {point['vsw']:.4f} V, output common mode "
        f"{point['common_mode']:.4f} V, tail current {found['itail'] * 1e6:.2f} uA")
    return point


def room(target, drop, current):
    """Largest R whose drop at current still fits beside the load's own drop within target."""
    for name, value in (("target", target), ("drop", drop), ("current", current)):
        if value is None or not math.isfinite(value):
            raise BenchError(f"room for R: {name} is {value}")
    if current <= 0:
        raise BenchError(f"room for R: tail current {current} is not positive")
    return (target - drop) / current


def room_for_r(runner, netlist):
    """Largest R that leaves the triode load able to hold the replica's drop, VREG - vsw, at the top
    band and code with vbp at its floor."""
    body = bias_lines(TOP_BAND, TOP_CODE, held=VBP_FLOOR) + input_lines("steered") + chain()
    found = runner.values("top_band_room", netlist, body, {
        "itail": "-i(vdut)", "drop": f"{VREG} - v(o1n)", "target": f"{VREG} - v(xbias.vsw)"})
    current, target, drop = found["itail"], found["target"], found["drop"]
    value = room(target, drop, current)
    log(f"band {TOP_BAND} at code {TOP_CODE}: {current * 1e6:.1f} uA, triode load alone drops {drop:.4f} V "
        f"at vbp {VBP_FLOOR} V against the replica's {target:.4f} V, room for {value:.1f} ohm of R")
    return value


def band_end(runner, netlist, band, code, common_mode, tail_net=None, tail=None):
    """The replica's vbp at a band and code, and with a tail given, its vds less its vdsat."""
    body = bias_lines(band, code) + input_lines("balanced", common_mode) + chain()
    expressions = {"vbp_dc": "v(vbp)"}
    if tail is not None:
        expressions.update(vtail=f"v(x1.{tail_net})", vdsat=f"{inner_device(*tail)}[vdsat]")
    found = runner.values(f"band{band}_code{code}", netlist, body, expressions)
    vbp = found["vbp_dc"]
    if tail is None:
        log(f"band {band} at code {code}: vbp {vbp:.4f} V")
        return vbp, None
    vtail, vdsat = found["vtail"], found["vdsat"]
    log(f"band {band} at code {code}: vbp {vbp:.4f} V, tail at {vtail:.4f} V, tail vdsat {vdsat:.4f} V")
    return vbp, vtail - vdsat


def response(runner, name, netlist, common_mode, held=None, offset=0.0):
    """DC gain and -3 dB frequency of x1, with its tail current and vbp."""
    body = bias_lines(BAND, CODE, held, offset) + input_lines("driven", common_mode) + chain()
    output = runner.run(f"{name}_ac", netlist, body,
                        "op\nlet itail = -i(vdut)\nlet vbp_dc = v(vbp)\nprint itail\nprint vbp_dc\n"
                        f"ac {AC_SWEEP}\nlet gain = (v(o1p) - v(o1n)) / (v(inp) - v(inn))\n"
                        f"wrdata {name}_ac.txt gain")
    current, vbp = deck.values(output, ["itail", "vbp_dc"])
    data = runner.table(f"{name}_ac.txt")
    frequency = data[:, 0]
    magnitude = np.abs(data[:, 1] + 1j * data[:, 2])
    gain = magnitude[0]
    if abs(magnitude[1] / gain - 1) > 1e-3:
        raise BenchError(f"{name}: response not flat at the first sweep point")
    width = math.exp(crossing(np.log(frequency), magnitude, gain / math.sqrt(2)))
    log(f"{name}: vbp {vbp:.4f} V, tail current {current * 1e6:.2f} uA, gain {20 * math.log10(gain):.3f} dB, "
        f"-3 dB at {width / 1e9:.4f} GHz")
    return gain, width, vbp, current


def gain_window(near):
    """Start, stop and step count of the equal-gain sweep, on the GAIN_STEP grid within 0 to VREG - 0.2 V."""
    if not math.isfinite(near):
        raise BenchError(f"no equal-swing vbp to sweep around ({near})")
    start = min(max(0.0, round((near + GAIN_SPAN[0]) / GAIN_STEP) * GAIN_STEP), VREG - 0.2)
    steps = round((min(VREG - 0.2, start + GAIN_SPAN[1]) - start) / GAIN_STEP)
    if steps < 2:
        raise BenchError(f"vbp {near:.3f} V leaves no room for the equal-gain sweep")
    return start, start + steps * GAIN_STEP, steps


def equal_gain_bias(runner, name, netlist, common_mode, target, near):
    """vbp at which the cell's DC gain equals target, from a DC sweep of a 2 mV differential step.

    The sweep spans GAIN_SPAN around near, the same cell's vbp at equal swing. A sweep up to VREG - 0.2 V
    took minutes at ff and could fail to converge once the loads were off.
    """
    start, stop, steps = gain_window(near)
    body = bias_lines(BAND, CODE, held=start) + input_lines("differential", common_mode) + chain()
    runner.run(f"{name}_gain", netlist, body,
               f"dc vdiff -0.001 0.001 0.002 vbp {start:.4f} {stop:.4f} {GAIN_STEP}\n"
               f"let out = v(o1p) - v(o1n)\nwrdata {name}_gain.txt out")
    data = runner.table(f"{name}_gain.txt")
    if data.shape[0] % 2:
        raise BenchError(f"{name}: odd row count in the gain sweep")
    low, high = data[0::2], data[1::2]
    vbp = start + np.arange(len(low)) * GAIN_STEP  # wrdata keeps only the inner sweep as its scale
    if len(low) != steps + 1:
        raise BenchError(f"{name}: gain sweep has {len(low)} steps")
    gain = (high[:, 1] - low[:, 1]) / 0.002
    gain = -gain if np.median(gain) < 0 else gain
    best = int(np.argmax(gain))
    if gain[best] < target:
        raise BenchError(f"{name}: no vbp reaches a DC gain of {target:.3f}")
    above = np.flatnonzero(gain[:best + 1] >= target)
    i = above[0]
    if i == 0:
        raise BenchError(f"{name}: DC gain above target already at vbp = {start:.3f} V")
    value = vbp[i - 1] + (target - gain[i - 1]) * (vbp[i] - vbp[i - 1]) / (gain[i] - gain[i - 1])
    log(f"{name}: vbp {value:.4f} V for a DC gain of {target:.4f}")
    return value


def low_side_load(runner, netlist, loads):
    """vds and vdsat of the load on the low side and the low output's drop, with the pair steered as
    in the replica."""
    body = bias_lines(BAND, CODE) + input_lines("steered") + chain()
    expressions = {"drop": f"{VREG} - min(v(o1p), v(o1n))", "target": f"{VREG} - v(xbias.vsw)"}
    for number, (net, (instance, kind)) in enumerate(sorted(loads.items())):
        expressions[f"vds{number}"] = f"v(vdut) - v(x1.{net})"
        expressions[f"vdsat{number}"] = f"abs({inner_device(instance, kind)}[vdsat])"
    found = runner.values("load_low_side", netlist, body, expressions)
    vds, vdsat = low_side([found[f"vds{n}"] for n in range(len(loads))],
                          [found[f"vdsat{n}"] for n in range(len(loads))])
    drop = found["drop"]
    log(f"steered: low output {drop:.4f} V below VREG against the replica's {found['target']:.4f} V, "
        f"low-side load vds {vds:.4f} V, vdsat {vdsat:.4f} V")
    return vds, vdsat, drop


def low_side(vds, vdsat):
    """vds and vdsat of the load that drops the most."""
    if len(vds) != len(vdsat) or not vds:
        raise BenchError("load vds and vdsat do not pair up")
    return max(zip(vds, vdsat), key=lambda pair: pair[0])


def bandwidth_rate(runner, netlist, common_mode, step=RATE_STEP):
    """d ln(bandwidth) / d vbp of the cell at fixed tail current, with the cells' vbp moved either side
    of the replica's by a series source."""
    _, low, _, _ = response(runner, "rate_low", netlist, common_mode, offset=-step / 2)
    _, high, _, _ = response(runner, "rate_high", netlist, common_mode, offset=step / 2)
    return 2 * (high - low) / (step * (high + low))


def impedances(runner, name, netlist, common_mode, nodes):
    """Differential Z matrix of the pair-side and load-side nodes of x1, column by column."""
    columns = []
    probes = [("n", nodes["pair"]), ("p", nodes["load"])]
    for label, (a, b) in probes:
        body = bias_lines(BAND, CODE) + input_lines("balanced", common_mode) + chain() + f"""
iprobe_a 0 {a} dc 0 ac 1
iprobe_b 0 {b} dc 0 ac 1 180
"""
        pair_a, pair_b = nodes["pair"]
        load_a, load_b = nodes["load"]
        runner.run(f"{name}_probe_{label}", netlist, body,
                   f"ac {AC_SWEEP}\nlet zn = (v({pair_a}) - v({pair_b})) / 2\n"
                   f"let zp = (v({load_a}) - v({load_b})) / 2\n"
                   f"wrdata {name}_probe_{label}.txt zn zp")
        data = runner.table(f"{name}_probe_{label}.txt")
        columns.append((data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]))
    frequency = data[:, 0]
    return frequency, columns


def small_signal(frequency, columns, at):
    """r_on, r_op, R, C_N and C_P from the admittance matrix of the two nodes."""
    (z_nn, z_pn), (z_np, z_pp) = columns

    def admittance(i):
        return np.linalg.inv(np.array([[z_nn[i], z_np[i]], [z_pn[i], z_pp[i]]]))

    low = admittance(0)
    r_on = 1 / (low[0, 0] + low[0, 1]).real
    r_op = 1 / (low[1, 1] + low[1, 0]).real
    r_series = -1 / low[0, 1].real

    i = int(np.argmin(np.abs(frequency - at)))
    y = admittance(i)
    omega = 2 * math.pi * frequency[i]
    c_n = (y[0, 0] + y[0, 1]).imag / omega
    c_p = (y[1, 1] + y[1, 0]).imag / omega
    for probe in (frequency[i] / 10, frequency[i] * 3):
        j = int(np.argmin(np.abs(frequency - probe)))
        yj = admittance(j)
        wj = 2 * math.pi * frequency[j]
        log(f"  C_N {(yj[0, 0] + yj[0, 1]).imag / wj * 1e15:.2f} fF, "
            f"C_P {(yj[1, 1] + yj[1, 0]).imag / wj * 1e15:.2f} fF at {frequency[j] / 1e9:.3g} GHz")
    return r_on, r_op, r_series, c_n, c_p, frequency[i]


def resistor_value(runner, netlist, line):
    kind, params = resistor_geometry(line)
    values = " ".join(f"{k}={v}" for k, v in params.items())
    shown = ", ".join(f"{k} {v}" for k, v in params.items())
    extra = " 0" if kind in ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po") else ""  # body terminal
    body = f"vr a 0 1\nxrcheck a 0{extra} {kind} {values}\n"
    current, = deck.values(runner.run("resistor", netlist, body, "op\nprint -i(vr)"), ["-i(vr)"])
    if current <= 0:
        raise BenchError("the series resistor carries no current")
    log(f"series resistor {kind} ({shown}): {1 / current:.2f} ohm")
    return 1 / current, kind, params


# MAIN

def bench(cfg):
    netlist_path = cfg["netlist"]
    folder = cfg["dir"]
    runner = Runner(cfg)

    lines = logical_lines(netlist_path.read_text())
    start, end = delay_cell_body(lines)
    resistors = series_resistors(lines, start, end)
    shorted = folder / "delay_cell_shorted.spice"
    shorted.write_text(shorted_netlist(lines, resistors))

    # Port nets of x1 map to the bench's nets, inner nets are reached by their hierarchical name.
    outside = dict(zip(PORTS, ["inp", "inn", "o1p", "o1n", "vdut", "0", "vbn", "vbp", "vfine",
                               "b0", "b1", "b2", "b3", "b4"]))

    def bench_net(net):
        return outside.get(net, f"x1.{net}")

    nodes = {"pair": tuple(bench_net(r[1]) for r in resistors),
             "load": tuple(bench_net(r[2]) for r in resistors)}
    if set(nodes["pair"]) != {"o1p", "o1n"}:
        log(f"note: the series resistors do not end on the cell outputs ({nodes['pair']})")

    r_used, kind, params = resistor_value(runner, netlist_path, lines[resistors[0][0]])

    # cell with R, biased by ring_bias and tail_dac
    point = running_point(runner, netlist_path)
    common_mode = point["common_mode"]
    gain_r, width_r, vbp_r, current_r = response(runner, "with_r", netlist_path, common_mode)

    loads, tail_net, tail = bias_devices(lines, start, end, {r[2] for r in resistors})
    load_vds, load_vdsat, drop = low_side_load(runner, netlist_path, loads)
    vbp_top, margin = band_end(runner, netlist_path, TOP_BAND, TOP_CODE, common_mode, tail_net, tail)
    vbp_bottom, _ = band_end(runner, netlist_path, BOTTOM_BAND, BOTTOM_CODE, common_mode)
    rate = bandwidth_rate(runner, netlist_path, common_mode)
    log(f"vbp {vbp_top:.4f} V at the top band, {vbp_bottom:.4f} V at band 0; bandwidth {rate:.3f} /V of vbp")
    r_max = room_for_r(runner, shorted)

    # Without R at equal swing the replica, built from the same shorted cell, sets vbp, so it holds
    # the same drop as for the cell with R.
    gain_nor, width_nor, vbp_nor, current_nor = response(runner, "without_r", shorted, common_mode)

    # bw_ratio compares the cells at equal tail current and equal DC gain, as the reference paper
    # does in Section II. The equal-swing ratio is printed beside it, because the triode load's
    # curvature turns R into gain there rather than bandwidth.
    vbp_gain = equal_gain_bias(runner, "equal_gain", shorted, common_mode, gain_r, vbp_nor)
    _, width_gain, _, current_gain = response(runner, "equal_gain", shorted, common_mode, held=vbp_gain)

    for other in (current_nor, current_gain):
        if abs(other / current_r - 1) > CURRENT_TOLERANCE:
            raise BenchError(f"tail currents differ: {current_r * 1e6:.2f} and {other * 1e6:.2f} uA")

    frequency, columns = impedances(runner, "with_r", netlist_path, common_mode, nodes)
    r_on, r_op, r_series, c_n, c_p, at = small_signal(frequency, columns, width_r)
    log(f"operating point at {at / 1e9:.3g} GHz: r_on {r_on:.1f} ohm, r_op {r_op:.1f} ohm, "
        f"R {r_series:.1f} ohm, C_N {c_n * 1e15:.2f} fF, C_P {c_p * 1e15:.2f} fF")
    if abs(r_series / r_used - 1) > PROBE_TOLERANCE:
        raise BenchError(f"probe sees R = {r_series:.1f} ohm against {r_used:.1f} ohm in the netlist")

    z_dc = model.dc_impedance(r_used, r_on, r_op)
    gm = gain_r / z_dc
    poles, zero = model.poles_and_zero(r_used, r_on, r_op, c_n, c_p)
    model_width = model.bandwidth(r_used, r_on, r_op, c_n, c_p) / (2 * math.pi)
    model_ratio = model.bandwidth_ratio(r_used, r_on, r_op, c_n, c_p)
    if r_max > 0:
        r_chosen, chosen_width = model.choose_r(r_on, r_op + r_used, c_n, c_p, r_max=r_max)
    else:
        log("model: the triode load cannot hold the replica's drop at the top band even without R")
        r_chosen, chosen_width = 0.0, model.bandwidth(0.0, r_on, r_op + r_used, c_n, c_p)
    log(f"model: gm {gm * 1e3:.3f} mS, bandwidth {model_width / 1e9:.4f} GHz, ratio {model_ratio:.4f}, "
        f"R chosen {r_chosen:.1f} ohm for {model.ghz(chosen_width):.4f} GHz")
    if "l" not in params:
        raise BenchError(f"the series resistor {kind} has no length")
    length = model.resistor_length(r_chosen, r_used, float(params["l"]))
    log(f"model: R chosen as {kind}, w {params.get('w', '1')} l {length:.3f}, at this corner")
    log(f"ngspice runs: {runner.count}, {deck.cpu_minutes():.2f} CPU minutes")

    figures = {
        "bw_ratio": width_r / width_gain,
        "bw_ratio_equal_swing": width_r / width_nor,
        "bw_r_ghz": width_r / 1e9,
        "bw_nor_ghz": width_gain / 1e9,
        "bw_nor_equal_swing_ghz": width_nor / 1e9,
        "gain_r_db": 20 * math.log10(gain_r),
        "gain_nor_equal_swing_db": 20 * math.log10(gain_nor),
        "pole1_ghz": model.ghz(poles[0]),
        "pole2_ghz": model.ghz(poles[1]),
        "zero_ghz": model.ghz(zero),
        "r_chosen_ohm": r_chosen,
        "r_used_ohm": r_used,
        "r_chosen_l_um": length,
        "r_room_ohm": r_max,
        "tail_current_ua": current_r * 1e6,
        "vbp_v": vbp_r,
        "vbn_v": point["vbn"],
        "vfine_v": point["vfine"],
        "common_mode_v": common_mode,
        "drop_v": drop,
        "vbp_nor_equal_swing_v": vbp_nor,
        "vbp_top_v": vbp_top,
        "vbp_bottom_v": vbp_bottom,
        "load_vds_v": load_vds,
        "load_vdsat_v": load_vdsat,
        "tail_margin_v": margin,
        "bw_rate_per_v": rate,
        "cpu_minutes": deck.cpu_minutes(),
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(bench, "cell"))
