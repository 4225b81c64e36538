import fcntl
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
# The root goes first even when PYTHONPATH already holds it (signoff's copies set it), so that
# "from model import ..." finds the model package and not benches/model.py, the script's own folder.
if sys.path[:1] != [str(ROOT)]:
    sys.path[:] = [str(ROOT)] + [entry for entry in sys.path if entry != str(ROOT)]

from measure import waveform  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(?s?\)? aborted|timestep too small|no such command|"
                     r"^undefined parameter|unable to open input file|too (few|many) parameters for subcircuit|"
                     r"\bmeas(ure)?\b.*failed", re.MULTILINE | re.IGNORECASE)
N_RANGE = (12, 16)


class BenchError(Exception):
    pass


def log(*args):
    print(*args, file=sys.stderr, flush=True)


# ENVIRONMENT
def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    cfg = {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": number_from_env("SIGNOFF_VDD"),
        "vref": number_from_env("SIGNOFF_VREF", "1.2"),
        "temp": number_from_env("SIGNOFF_TEMP", "27"),
        "seed": int(number_from_env("SIGNOFF_SEED", "1")),
    }
    for key in ("header", "netlist"):
        if not cfg[key].is_file():
            raise BenchError(f"{cfg[key]} is missing")
    cfg["dir"].mkdir(parents=True, exist_ok=True)
    return cfg


def number_from_env(name, default=None):
    # signoff sets SIGNOFF_SEED empty outside mismatch samples, so an empty value takes the default
    text = os.environ.get(name) or default
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{name} must be a number, got {text!r}") from None


def division_ratio(text):
    low, high = N_RANGE
    if not re.fullmatch(r"\d+", text.strip()) or not low <= int(text) <= high:
        raise BenchError(f"N must be an integer from {low} to {high}, got {text!r}")
    return int(text)


# NETLIST PIECES
def includes(cfg, parents=("ring_core",)):
    lines = [f".include {cfg['header']}", f".include {cfg['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in parents]
    lines.append(f".include {kit_inverter(cfg)}")
    return "\n".join(lines)


def kit_inverter(cfg):
    """Copy sky130_fd_sc_hd__inv_1 from the kit into the run folder, once."""
    target = cfg["dir"] / "kit_inv.spice"
    if target.is_file():
        return target
    source = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    if not source.is_file():
        raise BenchError(f"{source} is missing")
    match = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", source.read_text(),
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"sky130_fd_sc_hd__inv_1 not found in {source}")
    # decks started side by side may ask at once, so the copy lands whole or not at all
    partial = target.with_name(f"kit_inv.{os.getpid()}.{threading.get_ident()}.tmp")
    partial.write_text(match.group(0) + "\n")
    os.replace(partial, target)
    return target


def code_drive(bits, supply, vdd, ground="0"):
    """Static logic levels through kit inverters on the supply of the block they drive.

    bits maps a node name to 0 or 1. The source ahead of each inverter holds the
    inverse level at the 1.8 V logic rail, as a logic output would.
    """
    lines = []
    for name, bit in bits.items():
        if bit not in (0, 1):
            raise BenchError(f"{name}: logic level {bit!r} is not 0 or 1")
        lines.append(f"v{name}_a {name}_a {ground} {0 if bit else vdd}")
        lines.append(f"xi{name} {name}_a {ground} {ground} {supply} {supply} {name} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def word(prefix, width, value):
    if not 0 <= value < 1 << width:
        raise BenchError(f"{prefix}: {value} does not fit {width} bits")
    return {f"{prefix}{k}": (value >> k) & 1 for k in range(width)}


# NGSPICE
# Niceness that this process gives the ngspice runs it starts. The model bench raises it, so that where the
# sign-off run has more decks than cores, the loop and ripple decks, which are the longest single runs, keep
# their share of a core. The ring bench keeps 0: it holds one of the sign-off run's first eight places, and
# at niceness 5 it took 25 minutes and kept a ripple bench waiting (doc/failures/ci-cpu-budget.md).
NICENESS = 0


def _command(deck):
    prefix = ["nice", "-n", str(NICENESS)] if NICENESS else []
    return prefix + ["ngspice", "-b", deck.name]


# SLOTS
# No more ngspice processes run at once on the machine than it has cores, whichever bench or run starts
# them, because every process beyond that slows all of them (about 1.5 times a deck with 23 processes on
# 8 cores). A slot is a lock on one of the slot files; ngspice inherits the locked descriptor, so the
# slot frees itself when the process exits, reaped or not.
SLOT_DIR = pathlib.Path(tempfile.gettempdir()) / "oshen-tick-ngspice-slots"
SLOT_POLL = 0.5


def slot():
    """A locked slot file's descriptor, once one is free."""
    SLOT_DIR.mkdir(exist_ok=True)
    while True:
        for index in range(len(os.sched_getaffinity(0))):
            descriptor = os.open(SLOT_DIR / f"slot{index}", os.O_CREAT | os.O_RDWR, 0o666)
            try:
                fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return descriptor
            except BlockingIOError:
                os.close(descriptor)
        time.sleep(SLOT_POLL)


def spawn(deck, log_file):
    """ngspice on one deck in a slot of its own."""
    descriptor = slot()
    try:
        return subprocess.Popen(_command(deck), cwd=deck.parent, stdout=log_file, stderr=subprocess.STDOUT,
                                pass_fds=(descriptor,))
    finally:
        os.close(descriptor)


def run(deck, text, timeout=None):
    """Write and run one deck in batch mode, return its log; any failure raises."""
    deck = pathlib.Path(deck)
    deck.write_text(text)
    log_path = deck.with_suffix(".log")
    try:
        with open(log_path, "w") as log_file:
            process = spawn(deck, log_file)
            try:
                code = process.wait(timeout=timeout)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
                raise BenchError(f"ngspice timed out on {deck.name}") from None
    except FileNotFoundError:
        raise BenchError(f"{_command(deck)[0]} is not on PATH") from None
    output = log_path.read_text(errors="replace")
    if code != 0 or FAILURE.search(output):
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {code}):\n{tail}")
    return output


def start(deck, text):
    """Start a deck in its own ngspice process; finish() waits for it."""
    deck = pathlib.Path(deck)
    deck.write_text(text)
    log_file = open(deck.with_suffix(".log"), "w")
    try:
        process = spawn(deck, log_file)
    except FileNotFoundError:
        log_file.close()
        raise BenchError(f"{_command(deck)[0]} is not on PATH") from None
    return deck, process, log_file


def finish(started):
    deck, process, log_file = started
    code = process.wait()
    log_file.close()
    output = deck.with_suffix(".log").read_text(errors="replace")
    if code != 0 or FAILURE.search(output):
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {code}):\n{tail}")
    return output


def stop(started):
    """Ends a deck that start() began and that is no longer wanted."""
    _, process, log_file = started
    if process.poll() is None:
        process.kill()
    process.wait()
    log_file.close()


def run_lanes(lanes, poll=1.0, finished=None):
    """Runs decks side by side, one ngspice process a lane, each lane's decks in turn.

    lanes is a list of lists of (path, text), or of functions that return (path, text) when the lane
    comes to them, or None while a deck that they need has not finished. finished, a set, gets the path
    of each deck as it ends. Returns the CPU minutes of each deck by path. A failed deck stops the
    others and raises.
    """
    queues = [list(lane) for lane in lanes]
    running, minutes = {}, {}
    try:
        while True:
            for index, queue in enumerate(queues):
                if index not in running and queue:
                    entry = queue[0]
                    if callable(entry):
                        entry = entry()
                        if entry is None:
                            continue
                    queue.pop(0)
                    running[index] = start(*entry)
            if not running:
                if any(queues):
                    raise BenchError("a deck waits for one that no lane runs")
                return minutes
            ended = False
            for index in list(running):
                # poll reaps the process, so its CPU time is taken around the poll
                before = cpu_minutes()
                if running[index][1].poll() is None:
                    continue
                spent = cpu_minutes() - before
                started = running.pop(index)
                ended = True
                finish(started)
                minutes[started[0]] = spent
                if finished is not None:
                    finished.add(started[0])
            if not ended:
                time.sleep(poll)
    finally:
        for started in running.values():
            stop(started)


def read(path, columns=()):
    """wrdata columns by name; a missing file or column raises."""
    try:
        data = waveform.read_wrdata(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    missing = [name for name in columns if name not in data]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return data


def table(path):
    """Rows of a wrdata file of any sweep (dc, ac), header dropped; complex vectors take two columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if lines and re.fullmatch(r"[\s0-9eE.+-]+", lines[0]):
        raise BenchError(f"{path}: no header line, the file was written without wr_vecnames")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise BenchError(f"{path}:{number}: non-numeric field") from None
        if len(rows[-1]) != len(rows[0]):
            raise BenchError(f"{path}:{number}: {len(rows[-1])} fields, the first row has {len(rows[0])}")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] == 0 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds no usable data")
    return data


def values(output, names):
    """Values that print, echo or meas wrote as 'name = number'; the last of each name counts."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if not math.isfinite(found.get(name.lower(), math.nan))]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return [found[name.lower()] for name in names]


def wrdata(path, vectors):
    return ("set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {path} {' '.join(vectors)}")


def ring_supplies(cfg):
    """Supply, VREF, the ring's ldo and the injection switches held off."""
    return (f"vdd vdd 0 {cfg['vdd']}\nvref vref 0 {cfg['vref']}\nxldo vdd 0 vref vdd vreg ldo\n"
            "vpulse pulse 0 0\nvpulse_b pulse_b 0 1.5")


# both d2s on stage 1, each into its next stage's load
D2S_LOADS = """xd2s_out vdd 0 o1p o1n vbn clk_buf d2s
xd2s_div vdd 0 o1p o1n vbn clk_div d2s
cbuf clk_buf 0 10f
cdiv clk_div 0 15f"""


def ring(enable="vdd"):
    """ring_bias, tail_dac and ring_core on VREG, with the codes on nodes b0..b4 and d0..d9."""
    return (f"xbias vreg 0 vref {enable} b0 b1 b2 b3 b4 vfine vbn vbp ring_bias\n"
            "xdac vreg 0 vbn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 vfine tail_dac\n"
            "xring vreg 0 pulse pulse_b vbn vbp vfine b0 b1 b2 b3 b4 o1p o1n o2p o2n o3p o3n o4p o4n ring_core")


# FIGURES
def cpu_minutes():
    """CPU minutes of every ngspice and compiler run this bench has waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def report(figures):
    # signoff files each figure under its bench, so the names carry no prefix
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


def main(bench, name):
    """Run bench(cfg) -> figures; any bench failure prints one line and exits 1."""
    try:
        cfg = settings()
        figures = bench(cfg)
    except (BenchError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        log(f"{name} bench failed: {error}")
        return 1
    report(figures)
    return 0


# BAND TABLE NULL
F_REF = 50e6
BANDS = 32
CODES = 1024
FREE_STOP = 120e-9

# The band search reads each band's mid code from a deck a third as long as the others. Such a probe read
# 0.03, 0.07 and 0.17 % below the full deck at ff, tt and ss (the sign-off run of f8e64ff against signoff sim
# of the ripple bench at 4a9001e). Where two bands lie within twice PROBE_TOLERANCE of equal distance from
# the target, both run again at full length, so the band is always the one that full decks give.
PROBE_STOP = 40e-9
PROBE_TOLERANCE = 0.003

# First guess at the mid code, start + band x step in MHz, fitted to the band search of the sign-off
# run of f8e64ff at each corner. A corner not listed takes tt's.
MID_CODE_MHZ = {"tt": (459.2, 21.45), "ss": (357.6, 14.56), "ff": (554.0, 32.20)}


def free_running(cfg, band, code, tag, stop=FREE_STOP):
    """Frequency of the free-running ring at one band and code, injection off, over the second half of
    the run.

    The ring runs from the ldo with its bias and DAC, the codes reach the switches
    through kit inverters on VREG, stage 1 carries both d2s loads, and stages 1 and 2
    carry the bbpd's input pairs, held with strobe and window low.
    """
    data = cfg["dir"] / f"free_{tag}.txt"
    codes = code_drive({**word("b", 5, band), **word("d", 10, code)}, "vreg", cfg["vdd"])
    text = f"""* free-running ring at band {band}, code {code}
{includes(cfg)}
.option num_threads=1 method=trap
{ring_supplies(cfg)}
{codes}
{ring()}
{D2S_LOADS}
{DETECTOR_LOAD}
.ic v(o1p)=1.5 v(o1n)=1.1
.control
set num_threads=1
tran 20p {stop} 0 20p
{wrdata(data.name, ['v(o1p)', 'v(o1n)'])}
.endc
.end
"""
    before = cpu_minutes()
    run(cfg["dir"] / f"free_{tag}.sp", text)
    wave = read(data, ["v(o1p)", "v(o1n)"])
    try:
        frequency = waveform.frequency(wave["time"], wave["v(o1p)"] - wave["v(o1n)"], 0.0, stop / 2, stop)
    except ValueError as error:
        raise BenchError(f"free_{tag}: {error}") from None
    log(f"band {band} at code {code}, {stop * 1e9:.0f} ns: {frequency / 1e6:.3f} MHz, "
        f"{60 * (cpu_minutes() - before):.1f} CPU s")
    return frequency


# VREG stands in for the clock rail, both at 1.5 V
DETECTOR_LOAD = "xpd vreg 0 o1p o1n o2p o2n 0 0 pd_early pd_valid bbpd"


def band_guess(corner, target):
    start, step = MID_CODE_MHZ.get(corner, MID_CODE_MHZ["tt"])
    return math.ceil((target / 1e6 - start) / step), step * 1e6


def nearest_band(measure, target, guess, step):
    """Of the two bands whose mid-code frequencies bracket the target, the nearer one.

    measure(band, full) is a band's mid-code frequency from a probe, or from a full deck with full set.
    guess is the first band probed and step the guessed frequency step from one band to the next. The
    mid-code frequency rises with the band. A target below band 0 gives band 0, and above band 31 the
    nearer of bands 30 and 31.
    """
    probes = {}
    below, above = -1, BANDS
    band = min(max(guess, 0), BANDS - 1)
    while True:
        probes[band] = measure(band, False)
        if probes[band] < target:
            below = band
        else:
            above = band
        if above - below <= 1:
            break

        # secant through the two probes nearest the target, the guessed step while only one is known
        nearest = sorted(probes, key=lambda b: abs(probes[b] - target))[:2]
        if len(nearest) == 2 and nearest[0] != nearest[1]:
            (b1, f1), (b2, f2) = ((b, probes[b]) for b in nearest)
            step = (f2 - f1) / (b2 - b1)
        if not step > 0:
            raise BenchError(f"mid-code frequency does not rise with the band: {probes}")
        estimate = math.ceil(nearest[0] + (target - probes[nearest[0]]) / step)
        band = min(max(estimate, below + 1), above - 1)

    low = min(above, BANDS - 1)
    candidates = [b for b in (low - 1, low) if b >= 0]
    for b in candidates:
        if b not in probes:
            probes[b] = measure(b, False)
    distance = {b: abs(probes[b] - target) for b in candidates}
    if len(candidates) == 2 and abs(distance[candidates[0]] - distance[candidates[1]]) < 2 * PROBE_TOLERANCE * target:
        log(f"bands {candidates[0]} and {candidates[1]} lie within the probes' tolerance of equal distance, "
            "so both run again at full length")
        distance = {b: abs(measure(b, True) - target) for b in candidates}
    return min(candidates, key=lambda b: distance[b])


def find_null(cfg, n, margin=4):
    """Band and DAC code where the free-running ring runs at n times the reference.

    The band from short probes at mid code, then both ends of the band and one
    correction of the code along the band's line, on full decks. Returns band, code,
    the unrounded code, the band's end frequencies and the slope. The code keeps margin
    codes from either end.
    """
    target = n * F_REF

    def mid_code(band, full):
        if full:
            return free_running(cfg, band, CODES // 2, f"b{band}_mid")
        return free_running(cfg, band, CODES // 2, f"b{band}_probe", PROBE_STOP)

    guess, step = band_guess(cfg["corner"], target)
    band = nearest_band(mid_code, target, guess, step)
    f_low = free_running(cfg, band, 0, f"b{band}_lo")
    f_high = free_running(cfg, band, CODES - 1, f"b{band}_hi")
    if not f_low <= target <= f_high:
        raise BenchError(f"band {band} spans {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz "
                         f"and misses {target / 1e6:.1f} MHz")
    slope = (f_high - f_low) / (CODES - 1)
    first = int(round((target - f_low) / slope))
    f_code = free_running(cfg, band, first, f"b{band}_null")
    exact = first + (target - f_code) / slope
    code = min(max(int(round(exact)), margin), CODES - 1 - margin)
    log(f"null: band {band}, code {code} ({exact:.2f} before rounding, {f_code / 1e6:.3f} MHz at code {first})")
    return {"band": band, "code": code, "code_exact": exact, "f_low": f_low, "f_high": f_high, "lsb_hz": slope}
