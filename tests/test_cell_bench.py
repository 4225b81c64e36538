import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))  # the model package, ahead of benches/model.py

import cell  # noqa: E402
from deck import BenchError  # noqa: E402

NETLIST = (ROOT / "circuits" / "delay_cell.spice").read_text()


def parsed(text=NETLIST):
    lines = cell.logical_lines(text)
    start, end = cell.delay_cell_body(lines)
    resistors = cell.series_resistors(lines, start, end)
    return lines, start, end, {r[2] for r in resistors}


# NETLIST

def test_loads_and_tail_of_the_cell():
    lines, start, end, load_nets = parsed()
    loads, tail_net, tail = cell.bias_devices(lines, start, end, load_nets)
    assert loads == {"loadn": ("xm3", "sky130_fd_pr__pfet_01v8_lvt"),
                     "loadp": ("xm4", "sky130_fd_pr__pfet_01v8_lvt")}
    assert tail_net == "tail"
    assert tail == ("xm5", "sky130_fd_pr__nfet_01v8")


def test_a_load_off_vbp_is_refused():
    text = NETLIST.replace("xm4 loadp vbp vreg", "xm4 loadp vfine vreg")
    lines, start, end, load_nets = parsed(text)
    with pytest.raises(BenchError, match="loadp"):
        cell.bias_devices(lines, start, end, load_nets)


def test_a_second_tail_on_vbn_is_refused():
    text = NETLIST.replace("* FINE TAIL", "xm99 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1\n* FINE TAIL")
    lines, start, end, load_nets = parsed(text)
    with pytest.raises(BenchError, match="found 2"):
        cell.bias_devices(lines, start, end, load_nets)


def test_inner_device_name():
    assert cell.inner_device("XM3", "sky130_fd_pr__pfet_01v8_lvt") == "@m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt"


# LOW SIDE

def test_low_side_takes_the_larger_drop_in_either_order():
    assert cell.low_side([0.25, 0.05], [0.58, 0.61]) == (0.25, 0.58)
    assert cell.low_side([0.05, 0.25], [0.61, 0.58]) == (0.25, 0.58)


@pytest.mark.parametrize("vds, vdsat", [([], []), ([0.2], [0.5, 0.6])])
def test_low_side_refuses_unpaired_values(vds, vdsat):
    with pytest.raises(BenchError):
        cell.low_side(vds, vdsat)


# EQUAL-GAIN SWEEP

def test_gain_window_around_the_swing_point():
    start, stop, steps = cell.gain_window(0.5)
    assert start == pytest.approx(0.45)
    assert stop == pytest.approx(0.7)
    assert steps == 125


def test_gain_window_is_clipped_at_both_ends():
    start, stop, steps = cell.gain_window(0.02)
    assert (start, steps) == (0.0, 125)
    start, stop, steps = cell.gain_window(1.2)
    assert start == pytest.approx(1.15)
    assert stop == pytest.approx(cell.VREG - 0.2)
    assert steps == 75


@pytest.mark.parametrize("near", [float("nan"), 1.6])
def test_gain_window_refuses_no_room(near):
    with pytest.raises(BenchError):
        cell.gain_window(near)


# BIAS FROM THE BIAS BLOCKS

def test_bias_lines_drive_the_cells_from_the_replica():
    text = cell.bias_lines(16, 512)
    assert "xbias vreg 0 vref en b0 b1 b2 b3 b4 vfine vbn vbp ring_bias" in text
    assert "vb4 b4 0 1.5" in text and "vb3 b3 0 0" in text
    assert "vd9 d9 0 1.5" in text and "vd8 d8 0 0" in text
    assert "\nvbp " not in text and "voffset" not in text


def test_held_or_offset_vbp_leaves_the_replica_its_own_node():
    held = cell.bias_lines(31, 1023, held=0.2)
    assert "vbp vbp 0 0.2" in held and "vfine vbn vbp_replica ring_bias" in held
    moved = cell.bias_lines(16, 512, offset=-0.01)
    assert "voffset vbp vbp_replica -0.01" in moved and "vfine vbn vbp_replica ring_bias" in moved


@pytest.mark.parametrize("band, code, held, offset", [(32, 512, None, 0.0), (16, 1024, None, 0.0),
                                                      (16, -1, None, 0.0), (16, 512, 0.5, 0.01)])
def test_bias_lines_refuse_codes_out_of_range(band, code, held, offset):
    with pytest.raises(BenchError):
        cell.bias_lines(band, code, held, offset)


def test_input_lines_at_the_common_mode():
    assert cell.input_lines("balanced", 1.27) == "vinp inp 0 1.27\nvinn inn 0 1.27\n"
    assert cell.input_lines("steered") == "vinp inp 0 1.5\nvinn inn 0 0\n"


@pytest.mark.parametrize("kind, common_mode", [("balanced", None), ("driven", float("nan")),
                                               ("balanced", 1.6), ("sideways", 1.2)])
def test_input_lines_refuse_a_bad_drive(kind, common_mode):
    with pytest.raises(BenchError):
        cell.input_lines(kind, common_mode)


# ROOM FOR R

def test_room_is_the_drop_left_over_the_current():
    assert cell.room(0.6, 0.2, 500e-6) == pytest.approx(800.0)
    assert cell.room(0.6, 0.7, 500e-6) == pytest.approx(-200.0)


@pytest.mark.parametrize("target, drop, current", [(None, 0.2, 5e-4), (0.6, float("nan"), 5e-4),
                                                   (0.6, 0.2, 0.0), (0.6, 0.2, -5e-4)])
def test_room_refuses_missing_or_garbled_values(target, drop, current):
    with pytest.raises(BenchError):
        cell.room(target, drop, current)
