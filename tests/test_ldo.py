import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))  # bare pytest does not add the root

import ldo  # noqa: E402
from deck import BenchError  # noqa: E402

FREQUENCY = np.geomspace(1e4, 1e9, 751)


def two_poles(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


# PHASE MARGIN

def test_two_pole_loop_crossing_and_margin():
    # 1000 with poles at 10 kHz and 10 MHz crosses near 7.86 MHz, where the second pole takes 38.2 degrees
    crossing, margin = ldo.phase_margin(FREQUENCY, two_poles(1000, 1e4, 1e7))
    expected = math.sqrt((-1 + math.sqrt(1 + 4 * (1000 * 1e4 * 1e7) ** 2 / (1e7 * 1e7) ** 2)) / 2) * 1e7
    assert crossing == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(expected / 1e7)) + math.degrees(
        math.atan(1e4 / expected)), abs=0.2)


def test_margin_falls_with_a_lower_second_pole():
    wide = ldo.phase_margin(FREQUENCY, two_poles(1000, 1e4, 1e7))[1]
    narrow = ldo.phase_margin(FREQUENCY, two_poles(1000, 1e4, 1e6))[1]
    assert narrow < wide - 20


def test_a_loop_past_180_degrees_has_a_negative_margin():
    s = 2j * np.pi * FREQUENCY
    loop = two_poles(1000, 1e4, 1e7) * np.exp(-s * 60e-9)
    assert ldo.phase_margin(FREQUENCY, loop)[1] < 0


def test_positive_feedback_is_refused():
    with pytest.raises(BenchError, match="not negative"):
        ldo.phase_margin(FREQUENCY, -two_poles(1000, 1e4, 1e7))


def test_a_loop_below_one_is_refused():
    with pytest.raises(BenchError, match="never falls"):
        ldo.phase_margin(FREQUENCY, two_poles(0.5, 1e4, 1e7))


# OPENED LDO

LDO_TEXT = """.subckt other a b
xm2 d2 vfb tail vss nfet w=1 l=1
.ends
.subckt ldo vdd vss vref en vreg
xm1 d1 vtrim tail vss nfet w=8 l=1
xm2 d2 vfb tail vss nfet w=8 l=1
xr1 vreg vfb vss res w=1 l=72
.ends
"""


def test_opened_ldo_takes_the_feedback_gate_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LDO_TEXT)
    opened = ldo.opened_ldo(netlist)
    assert opened.startswith(".subckt ldo_opened vdd vss vref en vreg vfb vfbx\n")
    assert "xm2 d2 vfbx tail vss nfet w=8 l=1" in opened and "xr1 vreg vfb vss" in opened
    assert "w=1 l=1" not in opened and opened.rstrip().endswith(".ends")


@pytest.mark.parametrize("text", [LDO_TEXT.replace("xm2 d2 vfb tail vss nfet w=8", "xm2 d2 vfx tail vss nfet w=8"),
                                  LDO_TEXT.replace(".subckt ldo vdd", ".subckt ldo2 vdd"), ""])
def test_opened_ldo_refuses_a_netlist_it_cannot_open(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError):
        ldo.opened_ldo(netlist)


def test_opened_ldo_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        ldo.opened_ldo(tmp_path / "none.spice")
