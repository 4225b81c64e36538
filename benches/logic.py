import fnmatch
import json
import os
import re
import shutil
import sys
import time
from xml.etree import ElementTree

import deck
from deck import ROOT, BenchError, log

CASES_DIR = ROOT / "tests" / "cases" / "logic"
if str(CASES_DIR) not in sys.path:
    sys.path.insert(0, str(CASES_DIR))

import cases  # noqa: E402

TOP = "oshen_tick_logic"
TEST_MODULE = "closed_loop"
SEED = 1
TIMESCALE = ("1ns", "1ps")


# SOURCES AND TOOLS
def rtl_sources():
    # every module of the logic except the d_cosim wrapper, whose ports only ngspice drives
    sources = sorted(path for path in (ROOT / "rtl").glob("oshen_tick_*.sv") if path.stem != "oshen_tick_cosim")
    if not any(path.stem == TOP for path in sources):
        raise BenchError(f"rtl/{TOP}.sv is missing")
    return sources


def simulator():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH (Icarus Verilog 13 is needed)")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed in {sys.executable} ({error}); run make venv") from None
    return get_runner("icarus")


def netlist_cells(text):
    return re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


# RESULTS
def read_xml(path):
    """Outcome of every cocotb test in a results file: name -> (passed, message)."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, so the simulation ended before cocotb wrote it")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path.name} cannot be parsed: {error}") from None
    outcome = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path.name}: a testcase has no name")
        bad = [child for child in testcase if child.tag in ("failure", "error", "skipped")]
        message = "; ".join(f"{child.tag}: {(child.get('message') or child.text or '').strip()}" for child in bad)
        outcome[name] = (not bad, message)
    if not outcome:
        raise BenchError(f"{path.name} holds no testcase")
    return outcome


def read_records(path):
    """Records that the cases wrote, one JSON object a line: case -> record."""
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, so no case wrote its record")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except json.JSONDecodeError:
            raise BenchError(f"{path.name}:{number}: not a JSON record") from None
        if not isinstance(record, dict) or not isinstance(record.get("case"), str) \
                or not isinstance(record.get("passed"), bool) or not isinstance(record.get("misses"), list):
            raise BenchError(f"{path.name}:{number}: a record needs case, passed and misses")
        if record["case"] in records:
            raise BenchError(f"{path.name}:{number}: {record['case']} recorded twice")
        records[record["case"]] = record
    return records


def verdicts(names, outcome, records):
    """Pass or miss of every case. A case that did not run, or ran without its record, is a miss."""
    result = {}
    for name in names:
        test = cases.test_name(name)
        record = records.get(name)
        misses = []
        if test not in outcome:
            misses.append("did not run")
        elif record is None:
            misses.append("no record written")
        if record is not None:
            misses += [str(miss) for miss in record["misses"]]
            if not record["passed"] and not record["misses"]:
                misses.append("the case reports a miss")
        if test in outcome and not outcome[test][0] and not misses:
            misses.append(outcome[test][1] or "cocotb reports a failure")
        result[name] = (not misses, misses, (record or {}).get("figures", {}))
    return result


def worst_lock(result):
    """Latest phase-settled and flag times of the lock cases that passed, by corner."""
    worst = {}
    for name, (passed, _, figures) in result.items():
        case = cases.by_name(name)
        if case.kind != "lock" or not passed:
            continue
        entry = worst.setdefault(case.corner, {"lock_us": None, "flag_us": None})
        for key in ("lock_us", "flag_us"):
            value = figures.get(key)
            if value is not None and (entry[key] is None or value > entry[key][0]):
                entry[key] = (value, name)
    return worst


def figure_text(figures):
    parts = [f"{key} {value:.2f}" if isinstance(value, float) else f"{key} {value}"
             for key, value in sorted(figures.items())]
    return ", ".join(parts)


# BENCH
def bench(cfg):
    netlist = cfg["netlist"].read_text()
    stray = netlist_cells(netlist)
    if stray:
        raise BenchError(f"the logic bench simulates no analog block, but the netlist defines {', '.join(stray)}")
    runner = simulator()

    names = cases.names()
    selection = os.environ.get("LOGIC_CASES")
    if selection:
        names = [name for name in names if any(fnmatch.fnmatch(name, pattern) for pattern in selection.split(","))]
        if not names:
            raise BenchError(f"LOGIC_CASES={selection} selects no case")
        log(f"case selection {selection}: {len(names)} of {len(cases.names())} cases")

    build = cfg["dir"] / "sim_build"
    results_xml = cfg["dir"] / "results.xml"
    records_path = cfg["dir"] / "records.jsonl"
    for path in (results_xml, records_path):
        path.unlink(missing_ok=True)

    started = time.process_time()
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build, always=True, timescale=TIMESCALE,
                     build_args=["-Wall"], log_file=cfg["dir"] / "build.log")
    except (RuntimeError, SystemExit, ValueError) as error:
        raise BenchError(f"iverilog failed ({error}):\n{tail(cfg['dir'] / 'build.log')}") from None

    environment = {"LOGIC_RECORDS": str(records_path), "COCOTB_LOG_LEVEL": "INFO", "PYTHONDONTWRITEBYTECODE": "1"}
    chosen = "|".join(re.escape(cases.test_name(name)) + "$" for name in names) if selection else None
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=cfg["dir"], seed=SEED,
                    extra_env=environment, results_xml=str(results_xml), log_file=cfg["dir"] / "sim.log",
                    test_filter=chosen)
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"the simulation stopped ({error}):\n{tail(cfg['dir'] / 'sim.log')}") from None

    try:
        outcome = read_xml(results_xml)
    except BenchError as error:
        raise BenchError(f"{error}:\n{tail(cfg['dir'] / 'sim.log')}") from None
    result = verdicts(names, outcome, read_records(records_path))
    for name, (passed, misses, figures) in result.items():
        detail = figure_text(figures)
        log(f"case {name}: {'pass' if passed else 'MISS'}" + (f" ({detail})" if detail else "")
            + ("" if passed else ": " + "; ".join(misses)))
    worst = worst_lock(result)
    for corner in cases.CORNERS:
        locks = [passed for name, (passed, _, _) in result.items()
                 if cases.by_name(name).kind == "lock" and cases.by_name(name).corner == corner]
        if not locks:
            continue
        entry = worst.get(corner, {})
        parts = [f"{key} {value:.2f} ({case})" for key, item in entry.items() if item for value, case in [item]]
        log(f"lock at {corner}: {sum(locks)} of {len(locks)} cases, worst " + (", ".join(parts) or "none"))
    failures = sum(not passed for passed, _, _ in result.values())
    log(f"logic bench: {failures} of {len(result)} cases missed, "
        f"{(time.process_time() - started) / 60 + deck.cpu_minutes():.2f} CPU minutes")
    return {"failures": failures, "cases": len(result)}


def tail(path, lines=20):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"({path.name} was not written)"


if __name__ == "__main__":
    sys.exit(deck.main(bench, "logic"))
