import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import reset  # noqa: E402
from deck import BenchError  # noqa: E402


def log_text(rows, patterns=None, checked=None, unknown=None):
    lines = [f"pattern {index} checked {c} unknown {u} (addr 0 wdata 00)" for index, (c, u) in enumerate(rows)]
    lines.append(f"patterns {len(rows) if patterns is None else patterns}")
    lines.append(f"outputs_checked {sum(c for c, _ in rows) if checked is None else checked}")
    lines.append(f"unknown_outputs {sum(u for _, u in rows) if unknown is None else unknown}")
    return "\n".join(lines) + "\n"


# LOG PARSING

def test_good_log():
    figures = reset.parse_log(log_text([(388, 0), (388, 0), (388, 0)]))
    assert figures == {"unknown_outputs": 0, "outputs_checked": 1164, "patterns": 3}


def test_log_with_unknown_bits():
    figures = reset.parse_log(log_text([(388, 0), (388, 2), (388, 1)]))
    assert figures["unknown_outputs"] == 3 and figures["outputs_checked"] == 1164


@pytest.mark.parametrize("text", [
    "",
    "vvp: error\n",
    log_text([(388, 0)]).replace("unknown_outputs 0\n", ""),
    log_text([(388, 0)]).replace("outputs_checked 388", "outputs_checked x"),
    log_text([(388, 0), (388, 0)], patterns=3),
    log_text([(388, 0), (388, 0)], checked=700),
    log_text([(388, 1)], unknown=0),
    log_text([(3, 4)]),
    log_text([]),
    log_text([(388, 0)]) + "unknown_outputs 0\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(BenchError):
        reset.parse_log(text)


# ENVIRONMENT AND TOOLS

def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* netlist\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(reset.shutil, "which", lambda name: None if name == "vvp" else "/usr/bin/true")
    assert reset.main() == 1
    assert "vvp is not on PATH" in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.sp"))
    assert reset.main() == 1
    assert "absent.sp is missing" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert reset.main() == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# THE TESTBENCH

def test_reset_bench_on_the_rtl(tmp_path):
    figures = reset.reset_bench(tmp_path)
    # 12 patterns, each with 4 checks of the 33 output bits and 2 reads of the 16 registers
    assert figures == {"unknown_outputs": 0, "outputs_checked": 12 * (4 * 33 + 2 * 16 * 8), "patterns": 12}


def test_reset_bench_counts_a_planted_unknown(tmp_path):
    plant = tmp_path / "plant.sv"
    plant.write_text("module plant;\n  initial force reset_tb.cal_fail = 1'bx;\nendmodule\n")
    image = tmp_path / "reset_tb.vvp"
    figures = reset.reset_bench(tmp_path, extra=[plant], extra_tops=["plant"])
    # the port and the net inside are one net, so STATUS bit 6 is unknown in both register sweeps too
    assert image.exists() and figures["unknown_outputs"] == 12 * (4 + 2)
