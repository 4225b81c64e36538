import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from deck import BenchError  # noqa: E402

WRDATA = """ time             v(o1p)           i(vcore)
 0.0000000000e+00  1.5000000000e+00 -1.2000000000e-03
 1.0000000000e-11  1.4000000000e+00 -1.3000000000e-03
 2.0000000000e-11  1.3000000000e+00 -1.4000000000e-03
"""


# ENVIRONMENT

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_CORNER": "ss",
        "SIGNOFF_VDD": "1.71",
        "SIGNOFF_TEMP": "125",
        "SIGNOFF_VREF": "1.2",
    }
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    return values


def test_settings_read_the_corner(signoff_env):
    cfg = deck.settings()
    assert cfg["corner"] == "ss"
    assert cfg["vdd"] == 1.71
    assert cfg["temp"] == 125.0
    assert cfg["vref"] == 1.2
    assert cfg["seed"] == 1
    assert cfg["header"] == Path(signoff_env["SIGNOFF_HEADER"]).resolve()
    assert cfg["dir"].is_dir()


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                  "SIGNOFF_CORNER", "SIGNOFF_VDD"])
def test_settings_missing_variable(signoff_env, monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(BenchError, match=name):
        deck.settings()


def test_settings_empty_variable(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        deck.settings()


@pytest.mark.parametrize("name, text", [("SIGNOFF_VDD", "1.8V"), ("SIGNOFF_VDD", "nokit"),
                                        ("SIGNOFF_TEMP", "hot"), ("SIGNOFF_VREF", "1,2"),
                                        ("SIGNOFF_SEED", "seven")])
def test_settings_bad_number(signoff_env, monkeypatch, name, text):
    monkeypatch.setenv(name, text)
    with pytest.raises(BenchError, match=name):
        deck.settings()


def test_settings_empty_seed_outside_samples(signoff_env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert deck.settings()["seed"] == 1
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert deck.settings()["seed"] == 7


def test_settings_missing_header_file(signoff_env, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    with pytest.raises(BenchError, match="absent.spice"):
        deck.settings()


# DIVISION RATIO

@pytest.mark.parametrize("text, value", [("12", 12), ("16", 16), ("14", 14), (" 13\n", 13)])
def test_division_ratio_in_range(text, value):
    assert deck.division_ratio(text) == value


@pytest.mark.parametrize("text", ["11", "17", "0", "-12", "160", "1 6", "16.0", "12.5", "0x10",
                                  "sixteen", "", " "])
def test_division_ratio_rejected(text):
    with pytest.raises(BenchError, match="12 to 16"):
        deck.division_ratio(text)


# CODES

def test_word_bits_lsb_first():
    bits = deck.word("d", 10, 709)  # 0b1011000101
    assert bits == {"d0": 1, "d1": 0, "d2": 1, "d3": 0, "d4": 0,
                    "d5": 0, "d6": 1, "d7": 1, "d8": 0, "d9": 1}
    assert sum(bit << index for index, bit in enumerate(bits.values())) == 709


def test_word_ends():
    assert set(deck.word("b", 5, 0).values()) == {0}
    assert set(deck.word("b", 5, 31).values()) == {1}
    assert list(deck.word("b", 5, 16)) == ["b0", "b1", "b2", "b3", "b4"]
    assert deck.word("b", 5, 16)["b4"] == 1


@pytest.mark.parametrize("value", [32, -1, 1024])
def test_word_out_of_range(value):
    with pytest.raises(BenchError, match="does not fit"):
        deck.word("b", 5, value)


def test_code_drive_inverts_at_the_logic_rail():
    lines = deck.code_drive({"b0": 1, "b1": 0}, "vreg", 1.8).splitlines()
    assert lines == [
        "vb0_a b0_a 0 0",
        "xib0 b0_a 0 0 vreg vreg b0 sky130_fd_sc_hd__inv_1",
        "vb1_a b1_a 0 1.8",
        "xib1 b1_a 0 0 vreg vreg b1 sky130_fd_sc_hd__inv_1",
    ]


def test_code_drive_of_a_word():
    text = deck.code_drive(deck.word("d", 10, 512), "vreg", 1.71)
    assert "vd9_a d9_a 0 0\n" in text
    assert "vd0_a d0_a 0 1.71\n" in text
    assert text.count("sky130_fd_sc_hd__inv_1") == 10


@pytest.mark.parametrize("bit", [2, -1, "1", None, 0.5])
def test_code_drive_bad_level(bit):
    with pytest.raises(BenchError, match="not 0 or 1"):
        deck.code_drive({"b0": bit}, "vreg", 1.8)


def test_kit_inverter_ports_match_code_drive(tmp_path):
    # code_drive wires A VGND VNB VPB VPWR Y, so the kit's own port order is checked here
    target = deck.kit_inverter({"dir": tmp_path})
    first = target.read_text().splitlines()[0].split()
    assert first == [".subckt", "sky130_fd_sc_hd__inv_1", "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert target.read_text().rstrip().endswith(".ends")


def test_kit_inverter_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="nokit"):
        deck.kit_inverter({"dir": tmp_path})


# FAILURE PATTERN

FAILED_LINES = [
    "Error: unknown subckt: xldo vdd 0 vref en vreg ldo",
    "ERROR: no such vector v(o9p)",
    "Error on line 14 : xcore vcore 0 pulse ring_core",
    "  error: measure  psrr_ac  (FIND) : out of interval",
    "Fatal error: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node \"o1p\"",
    "run simulation(s) aborted",
    "simulation aborted",
    " meas ac psrr_ac find psrr at=5000000.0 failed!",
    " .meas tran tlock when v(lock)=0.9 rise=1 failed!",
    "undefined parameter [vreff]",
    "wrdta: no such command available in ngspice",
    "Unable to open input file ring.sp",
    "Too few parameters for subcircuit type \"ldo\" (instance: xxldo)",
]

CLEAN_LINES = [
    "Note: Compatibility modes selected: hs a",
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Note: Simulation executed from .control section ",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "option SCALE: Scale is set to 1e-06 for instance and model parameters",
    "No. of Data Rows : 16008",
    "psrr_ac             =  3.790471e+01",
    "error_v = 1.2e-03",
    "phase_error_ps = 3.1",
    "Circuit: ring bench ends",
    "vload_probe#branch                  0.00300084",
]


@pytest.mark.parametrize("line", FAILED_LINES)
def test_failure_pattern_catches(line):
    assert deck.FAILURE.search(line)
    assert deck.FAILURE.search("\n".join(CLEAN_LINES + [line] + CLEAN_LINES))


@pytest.mark.parametrize("line", CLEAN_LINES)
def test_failure_pattern_passes(line):
    assert deck.FAILURE.search(line) is None


def test_failure_pattern_passes_a_clean_log():
    assert deck.FAILURE.search("\n".join(CLEAN_LINES)) is None


# WRDATA

def test_read_by_name(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text(WRDATA)
    wave = deck.read(path, ["v(o1p)", "i(vcore)"])
    np.testing.assert_allclose(wave["time"], [0, 1e-11, 2e-11])
    np.testing.assert_allclose(wave["v(o1p)"], [1.5, 1.4, 1.3])
    np.testing.assert_allclose(wave["i(vcore)"], [-1.2e-3, -1.3e-3, -1.4e-3])


def test_read_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        deck.read(tmp_path / "absent.txt", ["v(o1p)"])


@pytest.mark.parametrize("text, message", [
    (WRDATA.replace("1.4000000000e+00", "1.4000000000e+0x"), "non-numeric"),
    (WRDATA.replace(" -1.3000000000e-03", ""), "fields"),
    (WRDATA.replace("1.4000000000e+00", "nan"), "non-finite"),
    (WRDATA.replace(" time ", " v-sweep "), "expected 'time'"),
    (WRDATA.splitlines()[0] + "\n", "data rows"),
    ("", "empty"),
])
def test_read_garbled_file(tmp_path, text, message):
    path = tmp_path / "ring.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        deck.read(path, ["v(o1p)"])


def test_read_missing_column(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text(WRDATA)
    with pytest.raises(BenchError, match=r"no column v\(o1n\)"):
        deck.read(path, ["v(o1p)", "v(o1n)"])


def test_wrdata_command_names_its_columns():
    assert deck.wrdata("ring.txt", ["v(o1p)", "i(vcore)"]).splitlines() == [
        "set wr_singlescale", "set wr_vecnames", "wrdata ring.txt v(o1p) i(vcore)"]


# SWEEP TABLES AND PRINTED VALUES

AC_TABLE = """ frequency         gain              gain             
 1.0000000000e+05  2.0993571968e+00 -2.3118449924e-04 
 1.0232929923e+05  2.0993571955e+00 -2.3656947784e-04 
"""


def test_table_keeps_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TABLE)
    data = deck.table(path)
    assert data.shape == (2, 3)
    assert data[1, 0] == pytest.approx(1.0232929923e5)
    assert data[0, 2] == pytest.approx(-2.3118449924e-4)


@pytest.mark.parametrize("text, message", [
    (AC_TABLE.replace("2.0993571955e+00", "2.09935x1955e+00"), "non-numeric"),
    (AC_TABLE.replace(" -2.3656947784e-04", ""), "fields"),
    (AC_TABLE.replace("2.0993571955e+00", "inf"), "no usable data"),
    (AC_TABLE.splitlines()[0] + "\n", "no usable data"),
    ("".join(AC_TABLE.splitlines(keepends=True)[1:]), "no header"),
])
def test_table_garbled(tmp_path, text, message):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        deck.table(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        deck.table(tmp_path / "absent.txt")


LOG = """No. of Data Rows : 1
iref_trimmed = 0.977863
v(o1p) = 1.369812e+00
psrr_ac             =  3.790471e+01
ITAIL = 3.3e-04
itail = 3.31e-04
label = none
"""


def test_values_in_order_last_one_counts():
    assert deck.values(LOG, ["psrr_ac", "iref_trimmed", "v(o1p)", "itail"]) == [
        pytest.approx(37.90471), pytest.approx(0.977863), pytest.approx(1.369812), pytest.approx(3.31e-4)]


@pytest.mark.parametrize("name", ["vreg_op", "label", "no."])
def test_values_missing(name):
    with pytest.raises(BenchError, match="no value"):
        deck.values(LOG, ["psrr_ac", name])


def test_values_not_finite():
    with pytest.raises(BenchError, match="psrr_ac"):
        deck.values(LOG + "psrr_ac = nan\n", ["psrr_ac"])


# MAIN

def test_main_prints_figures(signoff_env, capsys):
    assert deck.main(lambda cfg: {"vdd_v": cfg["vdd"], "count": 3}, "unit") == 0
    assert capsys.readouterr().out.splitlines() == ["vdd_v = 1.71", "count = 3"]


def test_main_fails_without_environment(signoff_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert deck.main(lambda cfg: {"x": 1.0}, "unit") == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "unit bench failed" in output.err and "SIGNOFF_DIR" in output.err


def test_main_fails_on_a_bench_error(signoff_env, capsys):
    def broken(cfg):
        raise BenchError("ring did not oscillate")

    assert deck.main(broken, "unit") == 1
    assert "ring did not oscillate" in capsys.readouterr().err


# DECKS SIDE BY SIDE
# A stand-in for ngspice logs when each deck starts and ends; a deck's second line gives its run time
# in seconds, and a deck holding FAIL exits 1.

FAKE_NGSPICE = """#!/bin/sh
name=$2
echo "start $name $(date +%s.%N)" >> lanes.log
sleep $(sed -n 2p "$name")
if grep -q FAIL "$name"; then echo "error: fake failure"; exit 1; fi
echo "end $name $(date +%s.%N)" >> lanes.log
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(deck, "SLOT_DIR", tmp_path / "slots")
    runs = tmp_path / "runs"
    runs.mkdir()
    return runs


def events(runs):
    rows = [line.split() for line in (runs / "lanes.log").read_text().splitlines()]
    return [(kind, name, float(time)) for kind, name, time in rows]


def test_lanes_run_side_by_side_and_in_turn(fake_ngspice):
    runs = fake_ngspice
    long, first, second = (runs / f"{name}.sp" for name in ("long", "first", "second"))
    minutes = deck.run_lanes([[(long, "* long\n0.6\n")], [(first, "* first\n0.2\n"), (second, "* second\n0.2\n")]],
                             poll=0.05)
    assert set(minutes) == {long, first, second}
    log = events(runs)
    times = {(kind, name): time for kind, name, time in log}
    # the second lane's decks follow one another while the first lane's runs
    assert times[("start", "second.sp")] >= times[("end", "first.sp")]
    assert times[("start", "first.sp")] < times[("end", "long.sp")]
    assert times[("end", "second.sp")] < times[("end", "long.sp")]
    running = 0
    for kind, _, _ in sorted(log, key=lambda row: row[2]):
        running += 1 if kind == "start" else -1
        assert running <= 2


def test_lanes_wait_for_a_free_core(fake_ngspice, monkeypatch):
    runs = fake_ngspice
    monkeypatch.setattr(deck.os, "sched_getaffinity", lambda pid: {0})
    first, second = runs / "first.sp", runs / "second.sp"
    deck.run_lanes([[(first, "* first\n0.3\n")], [(second, "* second\n0.1\n")]], poll=0.05)
    times = {(kind, name): time for kind, name, time in events(runs)}
    assert times[("start", "second.sp")] >= times[("end", "first.sp")]


def test_a_slot_frees_itself_when_its_deck_ends(fake_ngspice, monkeypatch):
    runs = fake_ngspice
    monkeypatch.setattr(deck.os, "sched_getaffinity", lambda pid: {0})
    for name in ("first", "second"):
        deck.run(runs / f"{name}.sp", f"* {name}\n0.05\n", timeout=10)
    assert [kind for kind, _, _ in events(runs)] == ["start", "end", "start", "end"]


def test_a_failed_deck_stops_the_other_lane(fake_ngspice):
    runs = fake_ngspice
    long, bad = runs / "long.sp", runs / "bad.sp"
    with pytest.raises(BenchError, match="bad.sp"):
        deck.run_lanes([[(long, "* long\n2\n")], [(bad, "* bad\n0.1\nFAIL\n")]], poll=0.05)
    assert ("end", "long.sp") not in {(kind, name) for kind, name, _ in events(runs)}


def test_a_deferred_deck_waits_for_the_one_it_needs(fake_ngspice):
    """A lane's entry may be a function that names its deck only once another lane's deck has ended."""
    runs = fake_ngspice
    first, after, beside = (runs / f"{name}.sp" for name in ("first", "after", "beside"))
    done = {}

    def after_first():
        done["first"] = True
        return after, "* after\n0.1\n"

    def beside_after():
        return (beside, "* beside\n0.1\n") if done else None

    minutes = deck.run_lanes([[(first, "* first\n0.3\n"), after_first], [beside_after]], poll=0.05)
    assert set(minutes) == {first, after, beside}
    times = {(kind, name): time for kind, name, time in events(runs)}
    assert times[("start", "after.sp")] >= times[("end", "first.sp")]
    assert times[("start", "beside.sp")] >= times[("end", "first.sp")]


def test_finished_decks_are_named_as_they_end(fake_ngspice):
    """A deferred deck can wait for a deck in another lane by its path in the finished set."""
    runs = fake_ngspice
    first, long, after = (runs / f"{name}.sp" for name in ("first", "long", "after"))
    finished = set()

    def after_first():
        return (after, "* after\n0.1\n") if first in finished else None

    deck.run_lanes([[(first, "* first\n0.2\n")], [(long, "* long\n0.5\n"), after_first]], poll=0.05,
                   finished=finished)
    assert finished == {first, long, after}
    times = {(kind, name): time for kind, name, time in events(runs)}
    assert times[("start", "after.sp")] >= times[("end", "long.sp")] > times[("end", "first.sp")]


def test_a_deck_that_waits_for_nothing_that_runs_fails(fake_ngspice):
    with pytest.raises(BenchError, match="waits"):
        deck.run_lanes([[lambda: None]], poll=0.05)


# IMPORT ORDER

def test_model_package_ahead_of_model_bench_with_root_on_pythonpath():
    """signoff's copies put the root on PYTHONPATH, behind the script's own folder, benches/."""
    import subprocess
    script = ("import sys; sys.path.insert(0, 'benches'); import deck; "
              "from model import lock; import model; print(model.__file__)")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert Path(done.stdout.strip()) == ROOT / "model" / "__init__.py"


# NICENESS

def test_decks_start_at_the_bench_niceness(monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "NICENESS", 0)
    assert deck._command(tmp_path / "a.sp") == ["ngspice", "-b", "a.sp"]
    monkeypatch.setattr(deck, "NICENESS", 5)
    assert deck._command(tmp_path / "a.sp") == ["nice", "-n", "5", "ngspice", "-b", "a.sp"]
