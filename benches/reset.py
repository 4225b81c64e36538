import os
import pathlib
import re
import shutil
import subprocess
import sys

import deck
from deck import BenchError, log

BENCH = deck.ROOT / "tests" / "cases" / "logic" / "reset_tb.sv"
WRAPPER = "oshen_tick_cosim.sv"
TIMEOUT_S = 300
LINE = re.compile(r"^(patterns|outputs_checked|unknown_outputs) (\d+)$")
PATTERN = re.compile(r"^pattern (\d+) checked (\d+) unknown (\d+) \(.*\)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def sources():
    found = sorted(path for path in (deck.ROOT / "rtl").glob("*.sv") if path.name != WRAPPER)
    if not found:
        raise BenchError("no RTL found in rtl/")
    return found


def parse_log(text):
    totals = {}
    patterns = []
    for line in text.splitlines():
        line = line.strip()
        match = LINE.match(line)
        if match:
            if match.group(1) in totals:
                raise BenchError(f"reset log repeats {match.group(1)}")
            totals[match.group(1)] = int(match.group(2))
            continue
        match = PATTERN.match(line)
        if match:
            patterns.append(tuple(int(group) for group in match.groups()))
    missing = [name for name in ("patterns", "outputs_checked", "unknown_outputs") if name not in totals]
    if missing:
        raise BenchError("reset log lacks " + ", ".join(missing))
    if [index for index, _, _ in patterns] != list(range(totals["patterns"])) or not patterns:
        raise BenchError(f"reset log holds {len(patterns)} pattern lines for {totals['patterns']} patterns")
    if sum(checked for _, checked, _ in patterns) != totals["outputs_checked"] \
            or sum(unknown for _, _, unknown in patterns) != totals["unknown_outputs"]:
        raise BenchError("reset log totals do not add up over its patterns")
    if totals["unknown_outputs"] > totals["outputs_checked"]:
        raise BenchError("reset log counts more unknown bits than it checked")
    return {"unknown_outputs": totals["unknown_outputs"], "outputs_checked": totals["outputs_checked"],
            "patterns": totals["patterns"]}


def settings():
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"missing environment: {name}")
    # signoff takes figures only from a command that reads its netlist. The logic has no SPICE view,
    # so the netlist is read and left unused.
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    netlist.read_bytes()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reset_bench(folder, extra=(), extra_tops=()):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = folder / "reset_tb.vvp"
    command = [iverilog, "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image)]
    command += [option for top in extra_tops for option in ("-s", top)]
    command += [str(path) for path in sources()] + [str(BENCH)] + [str(path) for path in extra]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[-2000:]}")
    try:
        ran = subprocess.run([vvp, "-N", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {TIMEOUT_S} s") from None
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp ended with status {ran.returncode}: {ran.stderr.strip()[-2000:]}")
    return parse_log(ran.stdout)


def main():
    try:
        figures = reset_bench(settings())
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        log(f"reset bench failed: {error}")
        return 1
    deck.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
