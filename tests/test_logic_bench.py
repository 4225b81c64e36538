import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# the root goes first, so that model is the package and not benches/model.py
for path in (ROOT / "benches", ROOT / "tests" / "cases" / "logic", ROOT):
    sys.path.insert(0, str(path))

import cases  # noqa: E402
import harness  # noqa: E402
import logic  # noqa: E402
import plant  # noqa: E402
from deck import BenchError  # noqa: E402


# COUNTER AGAINST THE RING
def test_edges_between_counts_the_closing_edge_not_the_opening_one():
    rising = [1000, 6000, 11000, 16000, 21000]
    assert harness.edges_between(rising, 1000, 21000) == 4
    assert harness.edges_between(rising, 999, 21000) == 5
    assert harness.edges_between(rising, 1000, 20999) == 3


def test_edges_between_rejects_a_reversed_window():
    with pytest.raises(ValueError):
        harness.edges_between([0, 5], 10, 5)


@pytest.mark.parametrize("count, agrees", [(255, True), (256, True), (257, True), (254, False), (258, False),
                                           (128, False), (512, False)])
def test_count_within_one_edge(count, agrees):
    assert harness.count_agrees(count, 256) is agrees


# PHASE SETTLING
def test_settled_from_a_decaying_error():
    phases = [300.0, 150.0, 75.0, 37.0, 18.0, 9.0, 4.0, 2.0, 1.0, 0.5]
    # 9 ps is the first value within 10 ps of the last one, and every later value stays within it
    assert harness.settled_from(phases, 10.0) == 5


def test_settled_from_restarts_after_a_late_excursion():
    assert harness.settled_from([0.0, 0.0, 25.0, 0.0, 0.0], 10.0) == 3
    assert harness.settled_from([0.0, 0.0, -25.0, 0.0, 0.0], 10.0) == 3


def test_settled_from_follows_the_sign_of_the_final_value():
    assert harness.settled_from([-40.0, -35.0, 40.0, 35.0], 10.0) == 2
    assert harness.settled_from([40.0, 35.0, -40.0, -35.0], 10.0) == 2


@pytest.mark.parametrize("phases", [[], [1.0, float("nan")], [float("inf")]])
def test_settled_from_rejects_bad_input(phases):
    with pytest.raises(ValueError):
        harness.settled_from(phases, 10.0)


# DAC PRESETS
def test_torn_codes_mix_one_byte_of_each_preset():
    old, new = 0x1F0, 0x20F
    assert harness.torn(0x10F, old, new)
    assert harness.torn(0x2F0, old, new)
    assert not harness.torn(old, old, new)
    assert not harness.torn(new, old, new)
    assert not harness.torn(0x300, old, new)


# CASE LIST
def test_case_list_covers_the_lock_grid_and_every_scenario():
    names = cases.names()
    assert len(names) == len(set(names))
    locks = [cases.by_name(name) for name in names if name.startswith("lock_")]
    assert len(locks) == 3 * 5 * 2 * 4
    assert {case.n for case in locks} == {12, 13, 14, 15, 16}
    assert {case.residual for case in locks} == {1, -1}
    assert len({case.phase for case in locks}) >= 4
    kinds = {case.kind for case in cases.all_cases()}
    assert kinds >= {"slip", "harmonic", "unreachable", "write_n", "write_dac", "reference_stop", "dac_end", "bad_n"}


def test_unknown_case_name_fails():
    with pytest.raises(KeyError):
        cases.by_name("lock_xx_n16_plus_p0")


# RESULTS
XML = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="closed_loop" tests="3">
<testcase classname="closed_loop" name="run_case/case=slip" time="1.0" />
<testcase classname="closed_loop" name="run_case/case=bad_n" time="1.0"><failure message="N_ERROR low" /></testcase>
<testcase classname="closed_loop" name="run_case/case=harmonic" time="1.0"><skipped /></testcase>
</testsuite></testsuites>
"""


def record(name, passed=True, misses=(), **figures):
    return json.dumps({"case": name, "passed": passed, "misses": list(misses), "figures": figures})


def test_read_xml_passes_only_clean_testcases(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(XML)
    outcome = logic.read_xml(path)
    assert outcome["run_case/case=slip"] == (True, "")
    assert outcome["run_case/case=bad_n"][0] is False
    assert "N_ERROR low" in outcome["run_case/case=bad_n"][1]
    assert outcome["run_case/case=harmonic"][0] is False


@pytest.mark.parametrize("text", [None, "", "<testsuites><testsuite>", "<testsuites></testsuites>"])
def test_read_xml_rejects_missing_or_garbled_results(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        logic.read_xml(path)


@pytest.mark.parametrize("lines", [None, ["{not json"], ['{"case": "slip"}'], [record("slip"), record("slip")]])
def test_read_records_rejects_missing_or_garbled_records(tmp_path, lines):
    path = tmp_path / "records.jsonl"
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        logic.read_records(path)


def test_verdicts_need_both_cocotb_and_the_record():
    names = ["slip", "bad_n", "harmonic", "dac_end", "write_n"]
    outcome = {cases.test_name("slip"): (True, ""), cases.test_name("bad_n"): (False, "failure: x"),
               cases.test_name("harmonic"): (True, ""), cases.test_name("write_n"): (True, "")}
    records = {"slip": json.loads(record("slip")), "bad_n": json.loads(record("bad_n", False, ["N_ERROR low"])),
               "harmonic": json.loads(record("harmonic", False, ["lock rose"]))}
    result = logic.verdicts(names, outcome, records)
    assert result["slip"][0] is True
    assert result["bad_n"][0] is False and "N_ERROR low" in result["bad_n"][1]
    assert result["harmonic"][0] is False
    # never run, and run without a record
    assert result["dac_end"] == (False, ["did not run"], {})
    assert result["write_n"][0] is False and result["write_n"][1] == ["no record written"]


@pytest.mark.parametrize("first, second", [(9.5, 12.25), (12.25, 9.5)])
def test_worst_lock_takes_the_latest_time_in_either_order(first, second):
    a, b = cases.lock_name("ss", 12, 1, 0), cases.lock_name("ss", 16, -1, 90)
    result = {a: (True, [], {"lock_us": first, "flag_us": first + 5}),
              b: (True, [], {"lock_us": second, "flag_us": second + 5})}
    worst = logic.worst_lock(result)
    assert worst["ss"]["lock_us"] == (12.25, a if first > second else b)
    assert worst["ss"]["flag_us"] == (17.25, a if first > second else b)


def test_worst_lock_leaves_out_missed_cases():
    a, b = cases.lock_name("tt", 12, 1, 0), cases.lock_name("tt", 13, 1, 0)
    result = {a: (False, ["no lock flag"], {"lock_us": 40.0}), b: (True, [], {"lock_us": 10.0, "flag_us": 14.0})}
    assert logic.worst_lock(result)["tt"]["lock_us"] == (10.0, b)


def test_netlist_cells_found():
    text = "* The cells of bench logic\n.subckt ldo vdd vss\n.ends\n  .SUBCKT bbpd a b\n"
    assert logic.netlist_cells(text) == ["ldo", "bbpd"]
    assert logic.netlist_cells("* The cells of bench logic\n") == []


def test_missing_simulator_is_an_error(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(BenchError, match="iverilog"):
        logic.simulator()


def test_missing_cocotb_is_an_error(monkeypatch):
    monkeypatch.setitem(sys.modules, "cocotb_tools.runner", None)
    with pytest.raises(BenchError, match="cocotb"):
        logic.simulator()


# PLANT AS THE BENCH DRIVES IT

F_REF = 50e6


def started(case, band=16, code=500):
    bench_plant = plant.make(case)
    for _ in range(3):
        bench_plant.cycle(band, code, 0, 0, case.n, 1)
    return bench_plant


@pytest.mark.parametrize("residual", [1, -1])
def test_residual_is_one_count_around_the_aim_at_the_first_pulse(residual):
    case = cases.Case("x", "lock", "tt", 13, residual, 90)
    bench_plant = started(case)
    bench_plant.cycle(16, 500, 1, 0, 13, 1)
    share = bench_plant.model.free_running(16, 500) / (13 * F_REF) - 1
    # the fine search aims at 28N, with no offset
    assert share == pytest.approx(residual / (28 * 13), rel=1e-9)


def test_harmonic_holds_only_while_injecting():
    case = cases.Case("x", "harmonic", "tt", 14)
    bench_plant = started(case)
    bench_plant.hold_harmonic(1)
    free = bench_plant.model.free_running(16, 500)
    bench_plant.cycle(16, 500, 1, 0, 14, 1)
    assert bench_plant.model.free_running(16, 500) == pytest.approx(free * 15 / 14)
    bench_plant.cycle(16, 500, 0, 0, 14, 1)
    assert bench_plant.model.free_running(16, 500) == pytest.approx(free)


def test_unreachable_plant_tops_out_below_600_mhz():
    bench_plant = started(cases.Case("x", "unreachable", "tt", 16))
    assert bench_plant.model.free_running(31, 1023) < 600e6
    assert started(cases.Case("x", "lock", "tt", 16)).model.free_running(31, 1023) > 800e6


def test_div4_edges_follow_the_ring():
    bench_plant = started(cases.Case("x", "lock", "tt", 16))
    step = bench_plant.cycle(16, 500, 0, 0, 16, 1)
    frequency = bench_plant.model.free_running(16, 500)
    assert len(step.div4_ps) in (int(frequency * 20e-9 / 4), int(frequency * 20e-9 / 4) + 1)
    assert bench_plant.div4_period_ps == pytest.approx(4e12 / frequency, rel=1e-3)


def test_missing_plant_parameters_fail():
    with pytest.raises(plant.PlantError, match="plant_nokit"):
        plant.make(cases.Case("x", "lock", "nokit", 16))
