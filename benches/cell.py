import math
import re
import sys

import numpy as np

import deck
from deck import BenchError, log
from model import cell as model

VREG = 1.5
INPUT_CM = 1.3
SWING = 0.4
BAND = 16  # b4 alone, a mid band near 800 MHz
VBP_FLOOR = 0.2  # lowest vbp that ring_bias drives at the top band
WIRE = "8f"  # as on every ring_core output
PORTS = "inp inn outp outn vreg vss vbn vbp vfine b0 b1 b2 b3 b4".split()
AC_SWEEP = "dec 100 1e5 1e11"
CURRENT_TOLERANCE = 0.02  # tail currents of the two variants
PROBE_TOLERANCE = 0.02  # R seen by the probes against the netlist
GAIN_SPAN = (-0.2, 0.5)  # vbp from the equal-swing point, start and width of the equal-gain sweep
GAIN_STEP = 0.002
RATE_STEP = 0.02  # vbp step of the bandwidth's rate per volt
TOP_BAND = 31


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

def bias_lines(vfine, vbp, band, inp, inn, drive=False):
    bits = "\n".join(
        f"vb{bit} b{bit} 0 {VREG if (band >> bit) & 1 else 0}" for bit in range(5))
    # The reference is vref over three kit resistors mirrored into vbn, as in ring_bias, so that the tail
    # current and the series resistor move together over the corners as they do in the ring.
    return f"""
vdut vdut 0 {VREG}
vreg vreg 0 {VREG}
vref vref 0 {{vref}}
vsense vref r0 0
xrr1 r0 r1 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrr2 r1 r2 0 sky130_fd_pr__res_high_po w=1 l=60.4
xrr3 r2 0 0 sky130_fd_pr__res_high_po w=1 l=60.4
fref vreg vbn vsense 1
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vfine vfine 0 {vfine}
vbp vbp 0 {vbp}
{bits}
vinp inp 0 dc {inp} {"ac 0.5" if drive else ""}
vinn inn 0 dc {inn} {"ac 0.5 180" if drive else ""}
"""


def ring_load(net):
    # One ring_core output: wire, injection or dummy drain and two d2s gates.
    return f"""cw_{net} {net} 0 {WIRE}
xmd_{net} {net} 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg1_{net} 0 {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2_{net} 0 {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def chain():
    # The device under test (x1) drives x2, its next stage, and x2 drives x3 so that x2 has its
    # own gain and its Miller load on x1 is that of the ring.
    return f"""
x1 inp inn o1p o1n vdut 0 vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x2 o1p o1n o2p o2n vreg 0 vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
x3 o2p o2n o3p o3n vreg 0 vbn vbp vfine b0 b1 b2 b3 b4 delay_cell
{ring_load("o1p")}{ring_load("o1n")}{ring_load("o2p")}{ring_load("o2n")}cw_o3p o3p 0 {WIRE}
cw_o3n o3n 0 {WIRE}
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


def crossing(x, y, level):
    """First x where y falls through level, interpolated linearly."""
    below = np.flatnonzero(y < level)
    if below.size == 0 or below[0] == 0:
        raise BenchError(f"no crossing of {level:.4g}")
    i = below[0]
    return x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1])


# MEASUREMENTS

def fine_bias(runner, netlist):
    """vfine for one and for two band units of fine tail current, the middle and top of its span."""
    body = bias_lines(0, 0.5, 0, INPUT_CM, INPUT_CM) + chain()
    idle, = deck.values(runner.run("unit_off", netlist, body, "op\nlet itail = -i(vdut)\nprint itail"), ["itail"])
    body_on = bias_lines(0, 0.5, 1, INPUT_CM, INPUT_CM) + chain()
    unit_on, = deck.values(runner.run("unit_on", netlist, body_on, "op\nlet itail = -i(vdut)\nprint itail"), ["itail"])
    unit = unit_on - idle
    if unit <= 0:
        raise BenchError("band bit 0 adds no tail current")

    runner.run("fine_sweep", netlist, body,
               "dc vfine 0 1.2 0.002\nlet itail = -i(vdut)\nwrdata fine_sweep.txt itail")
    data = runner.table("fine_sweep.txt")
    added = data[:, 1] - idle
    levels = []
    for units in (1, 2):
        above = np.flatnonzero(added >= units * unit)
        if above.size == 0 or above[0] == 0:
            raise BenchError(f"the fine tail never reaches {units} band units")
        i = above[0]
        levels.append(data[i - 1, 0] + (units * unit - added[i - 1]) * (data[i, 0] - data[i - 1, 0])
                      / (added[i] - added[i - 1]))
    log(f"band unit {unit * 1e6:.3f} uA, vfine {levels[0]:.4f} V for one unit, {levels[1]:.4f} V for two")
    return levels


def room_for_r(runner, netlist, vfine_top):
    """Largest R that leaves the triode load able to set the swing at the top band with vbp at its floor."""
    body = bias_lines(vfine_top, VBP_FLOOR, TOP_BAND, INPUT_CM + SWING / 2, INPUT_CM - SWING / 2) + chain()
    output = runner.run("top_band", netlist, body,
                        "op\nlet itail = -i(vdut)\nlet low = min(v(o1p), v(o1n))\nprint itail\nprint low")
    current, low = deck.values(output, ["itail", "low"])
    drop = VREG - low
    room = (SWING - drop) / current
    log(f"top band: {current * 1e6:.1f} uA, triode load alone drops {drop:.4f} V at vbp {VBP_FLOOR} V, "
        f"room for {room:.1f} ohm of R")
    return room


def swing_bias(runner, name, netlist, vfine, band=BAND):
    """vbp at which the low output sits 0.4 V below VREG with the pair fully steered."""
    body = bias_lines(vfine, 0.5, band, INPUT_CM + SWING / 2, INPUT_CM - SWING / 2) + chain()
    runner.run(f"{name}_vbp", netlist, body,
               f"dc vbp 0 {VREG - 0.2} 0.002\n"
               f"wrdata {name}_vbp.txt v(o1p) v(o1n)")
    data = runner.table(f"{name}_vbp.txt")
    vbp, low = data[:, 0], np.minimum(data[:, 1], data[:, 2])
    target = VREG - SWING
    rising = np.flatnonzero(low < target)
    if rising.size == 0 or rising[0] == 0:
        raise BenchError(f"{name}: no vbp gives {SWING} V swing")
    i = rising[0]
    value = vbp[i - 1] + (target - low[i - 1]) * (vbp[i] - vbp[i - 1]) / (low[i] - low[i - 1])
    log(f"{name}: vbp {value:.4f} V for {SWING} V swing")
    return value


def operating_point(runner, name, netlist, vfine, vbp):
    body = bias_lines(vfine, vbp, BAND, INPUT_CM, INPUT_CM) + chain()
    output = runner.run(f"{name}_op", netlist, body, "op\nlet itail = -i(vdut)\nprint v(o1p)\nprint v(o1n)\nprint itail\nprint v(o2p)")
    outp, outn, current, next_stage = deck.values(output, ["v(o1p)", "v(o1n)", "itail", "v(o2p)"])
    log(f"{name}: output common mode {(outp + outn) / 2:.4f} V, next stage {next_stage:.4f} V, "
        f"tail current {current * 1e6:.2f} uA")
    return (outp + outn) / 2, current


def response(runner, name, netlist, vfine, vbp):
    body = bias_lines(vfine, vbp, BAND, INPUT_CM, INPUT_CM, drive=True) + chain()
    runner.run(f"{name}_ac", netlist, body,
               f"ac {AC_SWEEP}\nlet gain = (v(o1p) - v(o1n)) / (v(inp) - v(inn))\n"
               f"wrdata {name}_ac.txt gain")
    data = runner.table(f"{name}_ac.txt")
    frequency = data[:, 0]
    magnitude = np.abs(data[:, 1] + 1j * data[:, 2])
    gain = magnitude[0]
    if abs(magnitude[1] / gain - 1) > 1e-3:
        raise BenchError(f"{name}: response not flat at the first sweep point")
    width = math.exp(crossing(np.log(frequency), magnitude, gain / math.sqrt(2)))
    log(f"{name}: gain {20 * math.log10(gain):.3f} dB, -3 dB at {width / 1e9:.4f} GHz")
    return gain, width


def gain_window(near):
    """Start, stop and step count of the equal-gain sweep, on the GAIN_STEP grid within 0 to VREG - 0.2 V."""
    if not math.isfinite(near):
        raise BenchError(f"no equal-swing vbp to sweep around ({near})")
    start = min(max(0.0, round((near + GAIN_SPAN[0]) / GAIN_STEP) * GAIN_STEP), VREG - 0.2)
    steps = round((min(VREG - 0.2, start + GAIN_SPAN[1]) - start) / GAIN_STEP)
    if steps < 2:
        raise BenchError(f"vbp {near:.3f} V leaves no room for the equal-gain sweep")
    return start, start + steps * GAIN_STEP, steps


def equal_gain_bias(runner, name, netlist, vfine, target, near):
    """vbp at which the cell's DC gain equals target, from a DC sweep of a 2 mV differential step.

    The sweep spans GAIN_SPAN around near, the same cell's vbp at equal swing. A sweep up to VREG - 0.2 V
    took minutes at ff and could fail to converge once the loads were off.
    """
    start, stop, steps = gain_window(near)
    body = bias_lines(vfine, 0.5, BAND, INPUT_CM, INPUT_CM).replace(
        f"vinp inp 0 dc {INPUT_CM} \nvinn inn 0 dc {INPUT_CM} \n",
        f"vcm cm 0 {INPUT_CM}\nvdiff diff 0 0\neinp inp cm diff 0 0.5\neinn inn cm diff 0 -0.5\n")
    if "vdiff" not in body:
        raise BenchError("could not place the differential input source")
    body += chain()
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


def low_side_load(runner, netlist, vfine, vbp, loads):
    """vds and vdsat of the load on the low side, with the pair fully steered at equal swing."""
    body = bias_lines(vfine, vbp, BAND, INPUT_CM + SWING / 2, INPUT_CM - SWING / 2) + chain()
    lines, names = ["op"], []
    for number, (net, (instance, kind)) in enumerate(sorted(loads.items())):
        lines += [f"let vds{number} = v(vdut) - v(x1.{net})",
                  f"let vdsat{number} = abs({inner_device(instance, kind)}[vdsat])",
                  f"print vds{number}", f"print vdsat{number}"]
        names += [f"vds{number}", f"vdsat{number}"]
    found = deck.values(runner.run("load_low_side", netlist, body, "\n".join(lines)), names)
    vds, vdsat = low_side(found[0::2], found[1::2])
    log(f"low-side load: vds {vds:.4f} V, vdsat {vdsat:.4f} V")
    return vds, vdsat


def low_side(vds, vdsat):
    """vds and vdsat of the load that drops the most."""
    if len(vds) != len(vdsat) or not vds:
        raise BenchError("load vds and vdsat do not pair up")
    return max(zip(vds, vdsat), key=lambda pair: pair[0])


def tail_margin(runner, netlist, vfine, vbp, tail_net, tail):
    """Base tail's vds less its vdsat at the top band with the inputs balanced, where the tail sits lowest."""
    body = bias_lines(vfine, vbp, TOP_BAND, INPUT_CM, INPUT_CM) + chain()
    output = runner.run("tail_margin", netlist, body,
                        f"op\nlet vtail = v(x1.{tail_net})\nlet vdsat = {inner_device(*tail)}[vdsat]\n"
                        "print vtail\nprint vdsat")
    vtail, vdsat = deck.values(output, ["vtail", "vdsat"])
    log(f"top band: tail at {vtail:.4f} V, tail vdsat {vdsat:.4f} V")
    return vtail - vdsat


def bandwidth_rate(runner, netlist, vfine, vbp, step=RATE_STEP):
    """d ln(bandwidth) / d vbp of the cell at fixed tail current."""
    _, low = response(runner, "rate_low", netlist, vfine, vbp - step / 2)
    _, high = response(runner, "rate_high", netlist, vfine, vbp + step / 2)
    return 2 * (high - low) / (step * (high + low))


def impedances(runner, name, netlist, vfine, vbp, nodes):
    """Differential Z matrix of the pair-side and load-side nodes of x1, column by column."""
    columns = []
    probes = [("n", nodes["pair"]), ("p", nodes["load"])]
    for label, (a, b) in probes:
        body = bias_lines(vfine, vbp, BAND, INPUT_CM, INPUT_CM) + chain() + f"""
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

    vfine, vfine_top = fine_bias(runner, netlist_path)
    r_max = room_for_r(runner, shorted, vfine_top)

    vbp_r = swing_bias(runner, "with_r", netlist_path, vfine)
    _, current_r = operating_point(runner, "with_r", netlist_path, vfine, vbp_r)
    gain_r, width_r = response(runner, "with_r", netlist_path, vfine, vbp_r)

    # vbp over the bands, from the least tail current (band 0, no fine current) to the most
    loads, tail_net, tail = bias_devices(lines, start, end, {r[2] for r in resistors})
    vbp_top = swing_bias(runner, "top_band", netlist_path, vfine_top, band=TOP_BAND)
    vbp_bottom = swing_bias(runner, "bottom_band", netlist_path, 0.0, band=0)
    load_vds, load_vdsat = low_side_load(runner, netlist_path, vfine, vbp_r, loads)
    margin = tail_margin(runner, netlist_path, vfine_top, vbp_top, tail_net, tail)
    rate = bandwidth_rate(runner, netlist_path, vfine, vbp_r)
    log(f"vbp {vbp_top:.4f} V at the top band, {vbp_bottom:.4f} V at band 0; bandwidth {rate:.3f} /V of vbp")

    vbp_nor = swing_bias(runner, "without_r", shorted, vfine)
    _, current_nor = operating_point(runner, "without_r", shorted, vfine, vbp_nor)
    gain_nor, width_nor = response(runner, "without_r", shorted, vfine, vbp_nor)

    # bw_ratio compares the cells at equal tail current and equal DC gain, as the reference paper
    # does in Section II. The equal-swing ratio is printed beside it, because the triode load's
    # curvature turns R into gain there rather than bandwidth.
    vbp_gain = equal_gain_bias(runner, "equal_gain", shorted, vfine, gain_r, vbp_nor)
    _, current_gain = operating_point(runner, "equal_gain", shorted, vfine, vbp_gain)
    _, width_gain = response(runner, "equal_gain", shorted, vfine, vbp_gain)

    for other in (current_nor, current_gain):
        if abs(other / current_r - 1) > CURRENT_TOLERANCE:
            raise BenchError(f"tail currents differ: {current_r * 1e6:.2f} and {other * 1e6:.2f} uA")

    frequency, columns = impedances(runner, "with_r", netlist_path, vfine, vbp_r, nodes)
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
        log("model: the triode load cannot set the swing at the top band even without R")
        r_chosen, chosen_width = 0.0, model.bandwidth(0.0, r_on, r_op + r_used, c_n, c_p)
    log(f"model: gm {gm * 1e3:.3f} mS, bandwidth {model_width / 1e9:.4f} GHz, ratio {model_ratio:.4f}, "
        f"R chosen {r_chosen:.1f} ohm for {model.ghz(chosen_width):.4f} GHz")
    if "l" not in params:
        raise BenchError(f"the series resistor {kind} has no length")
    length = model.resistor_length(r_chosen, r_used, float(params["l"]))
    log(f"model: R chosen as {kind}, w {params.get('w', '1')} l {length:.3f}, at this corner")
    log(f"ngspice runs: {runner.count}")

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
        "tail_current_ua": current_r * 1e6,
        "vbp_top_v": vbp_top,
        "vbp_bottom_v": vbp_bottom,
        "load_vds_v": load_vds,
        "load_vdsat_v": load_vdsat,
        "tail_margin_v": margin,
        "bw_rate_per_v": rate,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    return figures


if __name__ == "__main__":
    sys.exit(deck.main(bench, "cell"))
