import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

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
    text = os.environ.get(name, default)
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
    target.write_text(match.group(0) + "\n")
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
def run(deck, text, timeout=None):
    """Write and run one deck in batch mode, return its log; any failure raises."""
    deck = pathlib.Path(deck)
    deck.write_text(text)
    log_path = deck.with_suffix(".log")
    try:
        with open(log_path, "w") as log_file:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log_file,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {deck.name}") from None
    output = log_path.read_text(errors="replace")
    if result.returncode != 0 or FAILURE.search(output):
        tail = "\n".join(output.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    return output


def start(deck, text):
    """Start a deck in its own ngspice process; finish() waits for it."""
    deck = pathlib.Path(deck)
    deck.write_text(text)
    log_file = open(deck.with_suffix(".log"), "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log_file,
                                   stderr=subprocess.STDOUT)
    except FileNotFoundError:
        log_file.close()
        raise BenchError("ngspice is not on PATH") from None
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


def wrdata(path, vectors):
    return ("set wr_singlescale\nset wr_vecnames\n"
            f"wrdata {path} {' '.join(vectors)}")


# FIGURES
def report(figures):
    # signoff files each figure under its bench, so the names carry no prefix
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


def main(bench, name):
    """Run bench(cfg) -> figures; any bench failure prints one line and exits 1."""
    try:
        cfg = settings()
        figures = bench(cfg)
    except (BenchError, ValueError, KeyError, OSError) as error:
        log(f"{name} bench failed: {error}")
        return 1
    report(figures)
    return 0
