import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import twin  # noqa: E402

BENCH = ROOT / "tests" / "cases" / "logic" / "twin_agreement_tb.sv"
SOURCES = [ROOT / "rtl" / name for name in ("oshen_tick_regs.sv", "oshen_tick_track.sv", "oshen_tick_seq.sv",
                                            "oshen_tick_count.sv", "oshen_tick_logic.sv")]
INPUTS = ("rst_n", "we", "addr", "wdata", "early", "valid", "count_ready", "count", "ref_missing_sync")
COMPARED = twin.OUTPUT_NAMES
COLUMNS = INPUTS + COMPARED + ("trial", "lock", "ref_missing")

SHORT = {"PULL_IN_WAIT": 6, "REG_WAIT": 5, "BAND_SETTLE": 2, "FINE_SETTLE": 3, "COUNT_TIMEOUT": 6,
         "LOCK_WINDOW": 24, "END_LIMIT": 8, "FINE_OFFSET": 9,
         "ACQ_REVERSALS": 1}
RUNS = [({}, 1, 20000), ({}, 2, 20000), (SHORT, 3, 15000), (SHORT, 4, 15000)]


# RTL RUN
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH; the comparison of the RTL with its twin cannot run")
    return path


def simulate(folder, params, seed, cycles):
    image = folder / f"agreement_{seed}.vvp"
    dump = folder / f"agreement_{seed}.txt"
    command = [tool("iverilog"), "-g2012", "-s", "twin_agreement_tb", "-o", str(image)]
    command += [f"-Ptwin_agreement_tb.{name}={value}" for name, value in params.items()]
    subprocess.run(command + [str(path) for path in SOURCES + [BENCH]], check=True)
    result = subprocess.run([tool("vvp"), "-N", str(image), f"+seed={seed}", f"+cycles={cycles}", f"+dump={dump}"],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "twin agreement:" not in result.stdout:
        raise AssertionError(f"vvp failed: {result.stdout[-2000:]} {result.stderr[-2000:]}")
    return dump


def rows(path):
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path}: header does not name the expected columns")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS) or not all(word.isdigit() for word in words):
            raise ValueError(f"{path}:{number}: garbled row {line!r}")
        table.append(dict(zip(COLUMNS, map(int, words))))
    if not table:
        raise ValueError(f"{path}: no rows")
    return table


# COMPARISON
def compare(table, params):
    model = twin.Twin(**{name.lower(): value for name, value in params.items()})
    seen = {"states": set(), "trials": set(), "events": 0, "lock": 0, "cal_fail": 0, "counts": 0,
            "reference_loss": 0, "timeouts": 0}
    for edge, row in enumerate(table):
        out = model.step(twin.Inputs(**{name: row[name] for name in INPUTS}))
        for name in COMPARED:
            if getattr(out, name) != row[name]:
                context = {key: row[key] for key in COLUMNS}
                raise AssertionError(f"edge {edge}: {name} is {row[name]} in the RTL and {getattr(out, name)} "
                                     f"in the twin; row {context}; twin {out}")
        seen["states"].add(out.state)
        if out.state == twin.BAND:
            seen["trials"].add(row["trial"])
        seen["events"] |= model.events
        seen["lock"] |= out.lock_flag
        seen["cal_fail"] |= out.cal_fail
        seen["counts"] += row["count_ready"]
        seen["reference_loss"] |= row["ref_missing_sync"] and out.state == twin.TRACK
    return seen


@pytest.fixture(scope="module")
def agreement(tmp_path_factory):
    folder = tmp_path_factory.mktemp("agreement")
    return [compare(rows(simulate(folder, params, seed, cycles)), params) for params, seed, cycles in RUNS]


def test_rtl_and_twin_agree_at_every_edge(agreement):
    assert len(agreement) == len(RUNS)


def test_agreement_runs_cover_the_sequence(agreement):
    states = set().union(*(run["states"] for run in agreement))
    trials = set().union(*(run["trials"] for run in agreement))
    events = 0
    for run in agreement:
        events |= run["events"]
    assert states == set(range(6))
    assert trials == set(range(twin.TRIAL_ZERO + 1))
    assert events == 0xF
    assert all(run["lock"] and run["cal_fail"] and run["counts"] > 20 for run in agreement)


# PARSER

def test_rows_refuse_a_garbled_dump(tmp_path):
    path = tmp_path / "dump.txt"
    path.write_text(" ".join(COLUMNS) + "\n" + " ".join(["0"] * (len(COLUMNS) - 1)) + "\n")
    with pytest.raises(ValueError):
        rows(path)
    path.write_text(" ".join(COLUMNS) + "\n" + " ".join(["x"] * len(COLUMNS)) + "\n")
    with pytest.raises(ValueError):
        rows(path)
    path.write_text("rst_n we\n")
    with pytest.raises(ValueError):
        rows(path)


def test_compare_finds_a_changed_output():
    model = twin.Twin()
    table = []
    for step in range(8):
        inputs = twin.Inputs(rst_n=int(step > 0))
        out = model.step(inputs)
        row = {name: getattr(inputs, name) for name in INPUTS}
        row.update({name: getattr(out, name) for name in COMPARED})
        row.update(trial=0, lock=0, ref_missing=0)
        table.append(row)
    assert compare(table, {})["states"] == {twin.WAIT}
    table[5]["dac"] ^= 1
    with pytest.raises(AssertionError, match="edge 5: dac"):
        compare(table, {})


# COUNTER MODEL AGAINST THE RTL
COUNTER_BENCH = ROOT / "tests" / "cases" / "logic" / "counter_tb.sv"
# div4 half periods and phases in ps. With the reference's rising edges at 10 + 20k ns, (5000, 5000) and
# (2500, 2500) put a div4 rising edge on every reference edge, and (10000, 0) every div4 rising edge on a
# reference edge. A flop clocked at the instant its input changes takes the old level.
CLOCKS = [(10000, 0), (5000, 5000), (2500, 2500), (2500, 0), (2500, 1234), (3200, 0), (1250, 0), (1250, 100),
          (6400, 3000), (2499, 17), (1000, 400)]


def counter_run(folder, half_ps, phase_ps):
    image = folder / "counter.vvp"
    if not image.exists():
        subprocess.run([tool("iverilog"), "-g2012", "-s", "counter_tb", "-o", str(image)]
                       + [str(path) for path in SOURCES + [COUNTER_BENCH]], check=True)
    dump = folder / f"counter_{half_ps}_{phase_ps}.txt"
    result = subprocess.run([tool("vvp"), "-N", str(image), f"+half_ps={half_ps}", f"+phase_ps={phase_ps}",
                             f"+dump={dump}"], capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "counter dump done" not in result.stdout:
        raise AssertionError(f"vvp failed: {result.stdout[-2000:]} {result.stderr[-2000:]}")
    div4, ref = [], []
    for line in dump.read_text().splitlines():
        words = line.split()
        if words[0] == "D" and len(words) == 2:
            div4.append(int(words[1]))
        elif words[0] == "R" and len(words) == 5:
            ref.append(tuple(int(word) for word in words[1:]))
        else:
            raise ValueError(f"{dump}: garbled line {line!r}")
    return div4, ref


@pytest.mark.parametrize("half_ps, phase_ps", CLOCKS)
def test_counter_model_follows_the_rtl_crossing(tmp_path, half_ps, phase_ps):
    div4, ref = counter_run(tmp_path, half_ps, phase_ps)
    times = [row[0] for row in ref]
    gate = [row[1] for row in ref]           # before each edge
    ready = [k for k, row in enumerate(ref) if row[2]]
    windows = []
    for k in range(1, len(ref)):
        if gate[k] and not gate[k - 1]:
            windows.append([k - 1, None])
        if gate[k - 1] and not gate[k]:
            windows[-1][1] = k - 1 - windows[-1][0]
    windows = [window for window in windows if window[1] is not None]
    assert len(windows) >= 7
    for (rise, length), seen in zip(windows, ready):
        count, ready_edge = twin.frequency_count(div4, times, rise, length)
        assert (count, ready_edge) == (ref[seen][3], seen), (rise, length)
