import math
import pathlib
import re
import sys

import numpy as np

import deck

LOAD_A = 3e-3
RIPPLE_V = 10e-3
RIPPLE_HZ = 5e6
SETTLE_CYCLES = 10
MEASURE_CYCLES = 10
STEP_S = 0.25e-9
MIRROR_RATIO = 20

# The load stands in for the ring: an nfet mirror sinking from vreg, so the ldo sees a
# transistor's output conductance rather than an ideal current source. Only its reference
# current comes from an ideal source, on its own supply, so it is not counted in iq.
LOAD = """
vsupply_load vload_supply 0 1.8
iload_ref vload_supply nref {iref}
xload_master nref nref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_out nsink nref 0 0 sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
vload_probe vreg nsink 0
cw_nref nref 0 5f
"""

DRIVE = """
vref_source vref 0 {vref}
ven_source en_drive 0 1.5
ren en_drive en 1k
"""
DUT = DRIVE + "xdut vdd 0 vref en vreg ldo\n"


# LOOP GAIN
# The amplifier's feedback gate is taken out to its own port and fed from vfb through 1 GH, which
# closes the loop at DC only; the test signal reaches the gate through 1 F. The gate draws no DC
# current, so the operating point is that of the closed loop.
LOOP_GATE = re.compile(r"^(xm2 d2 )vfb( tail .*)$", re.MULTILINE)
LOOP_LOADS_A = (LOAD_A, 0.0)          # the ring's top band, and the bleed alone


def opened_ldo(netlist):
    """The netlist's ldo as ldo_opened, with vfb and the amplifier's feedback gate vfbx as ports."""
    if not pathlib.Path(netlist).is_file():
        raise deck.BenchError(f"{netlist}: no such file")
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt ldo vdd vss vref en vreg\s*$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise deck.BenchError(f"{netlist}: no ldo subcircuit with ports vdd vss vref en vreg")
    body, count = LOOP_GATE.subn(r"\1vfbx\2", match.group(1))
    if count != 1:
        raise deck.BenchError(f"{netlist}: {count} feedback gates of the form 'xm2 d2 vfb tail' in the ldo, 1 expected")
    return f".subckt ldo_opened vdd vss vref en vreg vfb vfbx{body}.ends"


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin (degrees) of a loop gain T (complex, on a rising frequency
    grid, with its phase within 90 degrees of zero at the lowest frequency) at T's first fall through 1."""
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))
    if not abs(phase[0]) < math.pi / 2:
        raise deck.BenchError(f"the loop gain's phase at {frequency[0]:.3g} Hz is {math.degrees(phase[0]):.0f} "
                              "degrees, so the feedback is not negative there")
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if len(falls) == 0:
        raise deck.BenchError("the loop gain never falls through 1")
    k = falls[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
    # the trim loop lifts the phase above zero below the crossover, so the phase there is taken in (-360, 0]
    angle = phase[k] + share * (phase[k + 1] - phase[k])
    return crossing, 180 + math.degrees(-((-angle) % (2 * math.pi)))


def run(cfg, name, body):
    text = f"ldo bench {name}\n{deck.includes(cfg, parents=())}\n.option num_threads=1\n{body}\n.end\n"
    return deck.run(cfg["dir"] / f"{name}.sp", text)


def bench(cfg):
    # OPERATING POINT AND AC
    # The mirror is trimmed once to give exactly the load current at the corner.
    log = run(cfg, "operating", f"""
.param iref={LOAD_A / MIRROR_RATIO:.6e}
vdd_source vdd 0 dc {{vdd}} ac 1
{DUT}
{LOAD}
.control
set num_threads=1
op
let load_trim = {LOAD_A}/i(vload_probe)
let iref_new = load_trim*{LOAD_A / MIRROR_RATIO}
alter @iload_ref[dc] = iref_new
echo "iref_trimmed = $&load_trim"
op
echo "load_a_op = $&i(vload_probe)"
echo "vreg_op = $&v(vreg)"
echo "supply_a_op = $&i(vdd_source)"
ac dec 50 1e5 1e8
let psrr = -db(v(vreg))
meas ac psrr_ac find psrr at={RIPPLE_HZ}
.endc
""")
    load_a, vreg_v, supply_a, trim, psrr_ac_db = deck.values(
        log, ["load_a_op", "vreg_op", "supply_a_op", "iref_trimmed", "psrr_ac"])
    supply_a = -supply_a
    if abs(load_a / LOAD_A - 1) > 0.01:
        raise deck.BenchError(f"load trim gave {load_a * 1e3:.3f} mA")
    iq_a = supply_a - load_a  # ground current at full load

    # RIPPLE TRANSIENT
    period = 1 / RIPPLE_HZ
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    start = SETTLE_CYCLES * period
    vectors = ["v(vdd)", "v(vreg)", "i(vload_probe)"]
    (cfg["dir"] / "ripple.txt").unlink(missing_ok=True)
    run(cfg, "ripple", f"""
.param iref={trim * LOAD_A / MIRROR_RATIO:.6e}
vdd_source vdd 0 dc {{vdd}} sin({{vdd}} {RIPPLE_V} {RIPPLE_HZ} 0 0 0)
{DUT}
{LOAD}
.control
set num_threads=1
tran {STEP_S} {stop} 0 {STEP_S}
linearize {" ".join(vectors)}
{deck.wrdata("ripple.txt", vectors)}
.endc
""")
    wave = deck.read(cfg["dir"] / "ripple.txt", vectors)
    time, vdd_wave, vreg_wave, load_wave = (wave[name] for name in ["time"] + vectors)
    window = (time >= start - STEP_S / 2) & (time < stop - STEP_S / 2)
    samples = int(round(MEASURE_CYCLES * period / STEP_S))
    if window.sum() != samples:
        raise deck.BenchError(f"the ripple window holds {window.sum()} samples, not {samples}")
    phase = np.exp(-2j * np.pi * RIPPLE_HZ * time[window])
    vdd_amplitude = 2 * abs(np.mean(vdd_wave[window] * phase))
    vreg_amplitude = 2 * abs(np.mean(vreg_wave[window] * phase))
    if not (0.9 * RIPPLE_V < vdd_amplitude < 1.1 * RIPPLE_V) or vreg_amplitude <= 0:
        raise deck.BenchError(f"ripple amplitudes are off: vdd {vdd_amplitude:.3e}, vreg {vreg_amplitude:.3e}")

    # Compare the first and second half of the window to show the response has settled.
    half = samples // 2
    halves = []
    for part in (slice(0, half), slice(half, samples)):
        halves.append(2 * abs(np.mean(vreg_wave[window][part] * phase[part])))
    if abs(halves[0] / halves[1] - 1) > 0.05:
        raise deck.BenchError(f"vreg ripple is still settling: {halves[0]:.3e} then {halves[1]:.3e} V")

    psrr_db = 20 * math.log10(RIPPLE_V / vreg_amplitude)
    troughs = window & (vdd_wave <= vdd_wave[window].min() + 1e-4)
    dropout_v = float(np.min(vdd_wave[troughs] - vreg_wave[troughs]))
    deck.log(f"ripple run: load {np.mean(load_wave[window]) * 1e3:.3f} mA, "
             f"vreg ripple {vreg_amplitude * 1e3:.4f} mV peak, "
             f"halves {halves[0] * 1e3:.4f} and {halves[1] * 1e3:.4f} mV")

    # LOOP GAIN
    stability = {}
    opened = opened_ldo(cfg["netlist"])
    for load in LOOP_LOADS_A:
        name = f"loop_{load * 1e3:g}ma".replace(".", "p")
        (cfg["dir"] / f"{name}.txt").unlink(missing_ok=True)
        run(cfg, name, f"""
.param iref={trim * load / MIRROR_RATIO:.6e}
vdd_source vdd 0 dc {{vdd}}{DRIVE}{opened}
xdut vdd 0 vref en vreg vfb vfbx ldo_opened
lclose vfb vfbx 1e9
ctest vfbx vtest 1
vtest vtest 0 dc 0 ac 1
{LOAD}
.control
set num_threads=1
ac dec 50 1e4 1e9
let loopgain = -v(vfb) / v(vfbx)
set wr_vecnames
wrdata {name}.txt loopgain
.endc
""")
        data = deck.table(cfg["dir"] / f"{name}.txt")
        frequency, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
        crossing, margin = phase_margin(frequency, gain)
        deck.log(f"loop gain at {load * 1e3:g} mA of load: {20 * math.log10(abs(gain[0])):.1f} dB "
                 f"at {frequency[0]:.3g} Hz, unity at {crossing / 1e6:.2f} MHz, phase margin {margin:.1f} degrees")
        stability[load] = (crossing, margin)

    return {
        "unity_mhz": stability[LOAD_A][0] / 1e6,
        "phase_margin_deg": stability[LOAD_A][1],
        "phase_margin_bleed_deg": stability[0.0][1],
        "vreg_v": vreg_v,
        "psrr_db": psrr_db,
        "psrr_ac_db": psrr_ac_db,
        "iq_ma": iq_a * 1e3,
        "dropout_v": dropout_v,
    }


if __name__ == "__main__":
    sys.exit(deck.main(bench, "ldo"))
