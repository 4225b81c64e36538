import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from model import cell  # noqa: E402

R_ON = 10e3
R_OP = 700.0
C_N = 40e-15
C_P = 25e-15
R = 300.0


def parallel(a, b):
    return a * b / (a + b)


def closed_form_poles(r, r_on, r_op, c_n, c_p):
    # Equation 4 written out term by term. The text copy of the paper prints +2 r_op^2 C_N r_on R C_P
    # under the root, but expanding the discriminant of equation 3's denominator gives -2, which is used here.
    b = -r_op * c_p * r_on - r_op * c_n * r_on - r * c_n * r_on - r * r_op * c_p
    root = math.sqrt(
        r_op ** 2 * c_p ** 2 * r_on ** 2
        + 2 * r_op ** 2 * c_p * r_on ** 2 * c_n
        - 2 * r_op * c_p * r_on ** 2 * r * c_n
        + 2 * r_op ** 2 * c_p ** 2 * r_on * r
        + r_op ** 2 * c_n ** 2 * r_on ** 2
        - 2 * r_op ** 2 * c_n * r_on * r * c_p
        + 2 * r_op * c_n ** 2 * r_on ** 2 * r
        + r ** 2 * c_n ** 2 * r_on ** 2
        - 2 * r ** 2 * c_n * r_on * r_op * c_p
        + r ** 2 * r_op ** 2 * c_p ** 2)
    denominator = r * r_op * c_n * c_p * r_on
    return sorted([0.5 * (b + root) / denominator, 0.5 * (b - root) / denominator], key=abs)


# KNOWN ANSWERS

def test_no_resistor_gives_the_merged_pole():
    poles, zero = cell.poles_and_zero(0.0, R_ON, R_OP, C_N, C_P)
    expected = -1.0 / (parallel(R_OP, R_ON) * (C_N + C_P))
    assert len(poles) == 1
    assert zero is None
    assert poles[0] == pytest.approx(expected, rel=1e-12)


def test_merged_pole_by_hand():
    poles, _ = cell.poles_and_zero(0.0, 10e3, 1e3, 100e-15, 50e-15)
    assert poles[0] == pytest.approx(-7.3333e9, rel=1e-4)


def test_zero_matches_equation_5():
    _, zero = cell.poles_and_zero(R, R_ON, R_OP, C_N, C_P)
    assert zero == pytest.approx(-(1.0 / (R * C_P) + 1.0 / (R_OP * C_P)), rel=1e-12)


def test_poles_match_the_closed_form():
    poles, _ = cell.poles_and_zero(R, R_ON, R_OP, C_N, C_P)
    expected = closed_form_poles(R, R_ON, R_OP, C_N, C_P)
    assert poles == pytest.approx(expected, rel=1e-9)
    assert np.all(poles < 0)


def test_poles_are_roots_of_the_denominator():
    poles, zero = cell.poles_and_zero(R, R_ON, R_OP, C_N, C_P)
    numerator, denominator = cell.coefficients(R, R_ON, R_OP, C_N, C_P)
    scale = abs(denominator[2])
    for pole in poles:
        assert abs(np.polyval(denominator, pole)) < 1e-9 * scale
    assert abs(np.polyval(numerator, zero)) < 1e-9 * abs(numerator[1])


def test_small_resistor_approaches_the_merged_pole():
    merged, _ = cell.poles_and_zero(0.0, R_ON, R_OP, C_N, C_P)
    poles, _ = cell.poles_and_zero(1e-3, R_ON, R_OP, C_N, C_P)
    assert poles[0] == pytest.approx(merged[0], rel=1e-5)


def test_dc_gain():
    assert cell.dc_gain(2e-3, R, 10e3, 700.0) == pytest.approx(2e-3 * 10e3 * 1000.0 / 11000.0, rel=1e-12)
    assert cell.dc_gain(2e-3, 0.0, 10e3, 1e3) == pytest.approx(2e-3 * parallel(10e3, 1e3), rel=1e-12)


# BANDWIDTH

def test_bandwidth_is_the_3db_point():
    width = cell.bandwidth(R, R_ON, R_OP, C_N, C_P)
    low = abs(cell.impedance(0.0, R, R_ON, R_OP, C_N, C_P))
    high = abs(cell.impedance(1j * width, R, R_ON, R_OP, C_N, C_P))
    assert high == pytest.approx(low / math.sqrt(2), rel=1e-9)
    assert low == pytest.approx(cell.dc_impedance(R, R_ON, R_OP), rel=1e-12)


def test_bandwidth_without_resistor_is_the_pole():
    poles, _ = cell.poles_and_zero(0.0, R_ON, R_OP, C_N, C_P)
    assert cell.bandwidth(0.0, R_ON, R_OP, C_N, C_P) == pytest.approx(-poles[0], rel=1e-9)


def test_resistor_widens_the_bandwidth_at_equal_gain():
    with_r = cell.bandwidth(R, R_ON, R_OP, C_N, C_P)
    without = cell.bandwidth(0.0, R_ON, R_OP + R, C_N, C_P)
    assert cell.dc_impedance(R, R_ON, R_OP) == pytest.approx(cell.dc_impedance(0.0, R_ON, R_OP + R))
    assert with_r > 1.1 * without
    assert cell.bandwidth_ratio(R, R_ON, R_OP, C_N, C_P) == pytest.approx(with_r / without)


def test_swapping_the_capacitances_changes_the_answer():
    poles, zero = cell.poles_and_zero(R, R_ON, R_OP, C_N, C_P)
    swapped_poles, swapped_zero = cell.poles_and_zero(R, R_ON, R_OP, C_P, C_N)
    assert swapped_zero != pytest.approx(zero, rel=0.05)
    assert swapped_poles[1] != pytest.approx(poles[1], rel=0.05)
    assert cell.bandwidth(R, R_ON, R_OP, C_P, C_N) != pytest.approx(
        cell.bandwidth(R, R_ON, R_OP, C_N, C_P), rel=0.02)


def test_swapping_the_resistances_changes_the_answer():
    assert cell.bandwidth(R, R_OP, R_ON, C_N, C_P) != pytest.approx(
        cell.bandwidth(R, R_ON, R_OP, C_N, C_P), rel=0.02)


# CHOICE OF R

def test_chosen_resistor_follows_the_rule():
    load = R_OP + R
    chosen, width = cell.choose_r(R_ON, load, C_N, C_P)
    assert 0.0 < chosen < load
    poles, zero = cell.poles_and_zero(chosen, R_ON, load - chosen, C_N, C_P)
    assert abs(poles[0]) < abs(zero) <= abs(poles[1]) / cell.LIFT
    assert width == pytest.approx(cell.bandwidth(chosen, R_ON, load - chosen, C_N, C_P))
    assert width > cell.bandwidth(0.0, R_ON, load, C_N, C_P)


def test_chosen_resistor_is_the_widest_allowed():
    load = R_OP + R
    chosen, width = cell.choose_r(R_ON, load, C_N, C_P)
    step = load / cell.GRID_POINTS
    larger = chosen + step
    poles, zero = cell.poles_and_zero(larger, R_ON, load - larger, C_N, C_P)
    assert abs(zero) > abs(poles[1]) / cell.LIFT
    smaller = chosen - step
    assert cell.bandwidth(smaller, R_ON, load - smaller, C_N, C_P) < width


def test_cap_on_the_resistor_is_kept():
    chosen, _ = cell.choose_r(R_ON, R_OP + R, C_N, C_P, r_max=50.0)
    assert 0.0 < chosen <= 50.0


def test_no_resistor_when_the_load_side_is_too_small():
    # |P2| / |zero| is at most about 1 + C_P / C_N at equal gain, so 5 % of C_N leaves no R
    chosen, width = cell.choose_r(R_ON, R_OP + R, C_N, 0.05 * C_N)
    assert chosen == 0.0
    assert width == pytest.approx(cell.bandwidth(0.0, R_ON, R_OP + R, C_N, 0.05 * C_N))


# ARGUMENT CHECKS

@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("bad", [None, 0.0, -1.0, float("nan"), float("inf")])
def test_bad_parameter_raises(position, bad):
    values = [R_ON, R_OP, C_N, C_P]
    values[position] = bad
    with pytest.raises(ValueError):
        cell.poles_and_zero(R, *values)
    with pytest.raises(ValueError):
        cell.bandwidth(R, *values)


@pytest.mark.parametrize("bad", [None, -1.0, float("nan")])
def test_bad_resistor_raises(bad):
    with pytest.raises(ValueError):
        cell.poles_and_zero(bad, R_ON, R_OP, C_N, C_P)


def test_bad_transconductance_raises():
    with pytest.raises(ValueError):
        cell.dc_gain(0.0, R, R_ON, R_OP)
    with pytest.raises(ValueError):
        cell.dc_gain(None, R, R_ON, R_OP)


def test_missing_argument_raises():
    with pytest.raises(TypeError):
        cell.poles_and_zero(R, R_ON, R_OP, C_N)


def test_command_line(capsys):
    assert cell.main(["--r", "300", "--r-on", "10e3", "--r-op", "700", "--c-n", "40e-15",
                      "--c-p", "25e-15", "--gm", "2e-3"]) == 0
    output = capsys.readouterr().out
    assert "zero_ghz" in output and "r_chosen_ohm" in output and "=" not in output
    assert cell.main(["--r", "300", "--r-on", "0", "--r-op", "700", "--c-n", "40e-15",
                      "--c-p", "25e-15"]) == 1


# RESISTOR GEOMETRY

def test_resistor_length_scales_with_the_value():
    assert cell.resistor_length(500.0, 250.0, 4.0) == pytest.approx(8.0, rel=1e-12)
    assert cell.resistor_length(250.0, 500.0, 4.0) == pytest.approx(2.0, rel=1e-12)


def test_resistor_length_of_no_resistor_is_zero():
    assert cell.resistor_length(0.0, 250.0, 4.0) == 0.0


@pytest.mark.parametrize("args", [(-1.0, 250.0, 4.0), (500.0, 0.0, 4.0), (500.0, 250.0, -4.0),
                                  (500.0, None, 4.0), (math.nan, 250.0, 4.0)])
def test_resistor_length_refuses_bad_values(args):
    with pytest.raises(ValueError):
        cell.resistor_length(*args)
