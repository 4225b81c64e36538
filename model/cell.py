import argparse
import math
import sys

import numpy as np

LIFT = 1.1  # least |P2| / |zero|; a closer pair lifts the response by under 1 dB, so counts as cancelled
GRID_POINTS = 2000


# ARGUMENT CHECKS

def _positive(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _resistor(r):
    if r is None:
        raise ValueError("r is missing")
    r = float(r)
    if not math.isfinite(r) or r < 0.0:
        raise ValueError(f"r must be zero or positive, got {r}")
    return r


def _check(r, r_on, r_op, c_n, c_p):
    return (_resistor(r), _positive("r_on", r_on), _positive("r_op", r_op),
            _positive("c_n", c_n), _positive("c_p", c_p))


# TRANSFER FUNCTION

def coefficients(r, r_on, r_op, c_n, c_p):
    """Numerator and denominator of Z_sig, highest power of s first.

    Z_sig is the impedance that the pair's signal current sees in the reference paper "A High
    Frequency Ring-VCO with Wide Tuning Range", Section II, equation 3: r_on and C_N at the pair
    drain, R in series, r_op and C_P at the triode load. Frequencies are in rad/s throughout.
    """
    r, r_on, r_op, c_n, c_p = _check(r, r_on, r_op, c_n, c_p)
    numerator = np.array([r * r_op * c_p, r + r_op])
    denominator = np.array([
        r * r_op * c_n * c_p,
        r_op * c_p + r_op * c_n + r * c_n + r * r_op * c_p / r_on,
        (r + r_op + r_on) / r_on,
    ])
    return numerator, denominator


def impedance(s, r, r_on, r_op, c_n, c_p):
    numerator, denominator = coefficients(r, r_on, r_op, c_n, c_p)
    s = np.asarray(s, dtype=complex)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def _scale(r_on, r_op, c_n, c_p):
    # Roots are found in units of the merged pole so that the coefficients stay near one.
    return 1.0 / ((r_on * r_op / (r_on + r_op)) * (c_n + c_p))


def _roots(coefficients_high_first, scale):
    powers = np.arange(len(coefficients_high_first) - 1, -1, -1)
    scaled = np.asarray(coefficients_high_first, dtype=float) * scale ** powers
    nonzero = np.flatnonzero(scaled != 0.0)
    if nonzero.size == 0:
        return np.array([])
    return np.roots(scaled[nonzero[0]:]) * scale


def poles_and_zero(r, r_on, r_op, c_n, c_p):
    """Poles (equation 4) sorted by magnitude and the zero (equation 5), in rad/s.

    With r = 0 there is one pole (equation 2) and no zero, returned as None.
    """
    r, r_on, r_op, c_n, c_p = _check(r, r_on, r_op, c_n, c_p)
    numerator, denominator = coefficients(r, r_on, r_op, c_n, c_p)
    scale = _scale(r_on, r_op, c_n, c_p)
    if r == 0.0:
        return np.array([-denominator[2] / denominator[1]]), None
    poles = _roots(denominator, scale)
    if np.any(np.abs(poles.imag) > 1e-9 * np.abs(poles.real)):
        raise ValueError(f"complex poles {poles}: not an RC network")
    poles = np.sort(poles.real)[::-1]
    zero = -numerator[1] / numerator[0]
    return poles, zero


def dc_impedance(r, r_on, r_op):
    r = _resistor(r)
    r_on = _positive("r_on", r_on)
    r_op = _positive("r_op", r_op)
    return r_on * (r + r_op) / (r_on + r + r_op)


def dc_gain(gm, r, r_on, r_op):
    return _positive("gm", gm) * dc_impedance(r, r_on, r_op)


def bandwidth(r, r_on, r_op, c_n, c_p):
    """-3 dB frequency of |Z_sig| in rad/s.

    |Z(jw)|^2 = Z(0)^2 / 2 is a quadratic in x = w^2 whose constant term is negative, so it has
    exactly one positive root.
    """
    numerator, denominator = coefficients(r, r_on, r_op, c_n, c_p)
    n1, n0 = numerator
    d2, d1, d0 = denominator
    quadratic = [d2 ** 2,
                 d1 ** 2 - 2.0 * d0 * d2 - 2.0 * (d0 * n1 / n0) ** 2,
                 -d0 ** 2]
    scale = _scale(r_on, r_op, c_n, c_p) ** 2
    roots = _roots(quadratic, scale)
    positive = [x.real for x in roots if abs(x.imag) <= 1e-9 * abs(x.real) and x.real > 0.0]
    if len(positive) != 1:
        raise ValueError(f"no unique -3 dB point, roots {roots}")
    return math.sqrt(positive[0])


def bandwidth_ratio(r, r_on, r_op, c_n, c_p):
    """Bandwidth with R over that of the same cell without R at equal gain and tail current.

    Without R the triode load alone must give the same DC load, so its resistance is r_op + R.
    """
    r, r_on, r_op, c_n, c_p = _check(r, r_on, r_op, c_n, c_p)
    return bandwidth(r, r_on, r_op, c_n, c_p) / bandwidth(0.0, r_on, r_op + r, c_n, c_p)


# CHOICE OF R

def choose_r(r_on, r_load, c_n, c_p, r_max=None, lift=LIFT, points=GRID_POINTS):
    """R for a cell whose DC load r_op + R is r_load.

    Rule: with r_op + R held at r_load (equal gain at equal tail current) and the capacitances
    held, take the R with the widest -3 dB bandwidth among those whose zero lies above P1 and at
    least a factor `lift` below P2, because closer to P2 the pair cancels and the zero no longer
    flattens the roll-off of P1. At equal gain the bandwidth rises with R, so in practice the
    choice is the largest R that meets the bounds. r_max caps R where the triode load must keep
    enough of the load to set the swing at the top band.
    Returns (r, bandwidth in rad/s). R = 0 comes back when no R meets the rule.
    """
    r_on = _positive("r_on", r_on)
    r_load = _positive("r_load", r_load)
    c_n = _positive("c_n", c_n)
    c_p = _positive("c_p", c_p)
    lift = _positive("lift", lift)
    top = r_load if r_max is None else min(r_load, _positive("r_max", r_max))
    if points < 2:
        raise ValueError("points must be at least 2")

    best_r, best_bandwidth = 0.0, bandwidth(0.0, r_on, r_load, c_n, c_p)
    for r in np.linspace(top / points, top, points, endpoint=False):
        r_op = r_load - r
        poles, zero = poles_and_zero(r, r_on, r_op, c_n, c_p)
        if not abs(poles[0]) < abs(zero) <= abs(poles[1]) / lift:
            continue
        width = bandwidth(r, r_on, r_op, c_n, c_p)
        if width > best_bandwidth:
            best_r, best_bandwidth = float(r), width
    return best_r, best_bandwidth


def resistor_length(r_chosen, r_used, length_used):
    """Length of the kit resistor, at its own width, that gives r_chosen where length_used gives r_used.

    The poly resistor's value is taken as proportional to its length, which holds within a few percent
    above a few squares.
    """
    return _resistor(r_chosen) * _positive("length_used", length_used) / _positive("r_used", r_used)


# COMMAND LINE

def ghz(angular):
    return abs(angular) / (2.0 * math.pi * 1e9)


def report(r, r_on, r_op, c_n, c_p, gm=None, r_max=None):
    poles, zero = poles_and_zero(r, r_on, r_op, c_n, c_p)
    lines = [f"pole1_ghz {ghz(poles[0]):.4g}"]
    if len(poles) > 1:
        lines.append(f"pole2_ghz {ghz(poles[1]):.4g}")
    if zero is not None:
        lines.append(f"zero_ghz {ghz(zero):.4g}")
    lines.append(f"bw_r_ghz {ghz(bandwidth(r, r_on, r_op, c_n, c_p)):.4g}")
    lines.append(f"bw_nor_ghz {ghz(bandwidth(0.0, r_on, r_op + r, c_n, c_p)):.4g}")
    lines.append(f"bw_ratio {bandwidth_ratio(r, r_on, r_op, c_n, c_p):.4g}")
    if gm is not None:
        lines.append(f"gain_r_db {20.0 * math.log10(dc_gain(gm, r, r_on, r_op)):.4g}")
        lines.append(f"gain_nor_db {20.0 * math.log10(dc_gain(gm, 0.0, r_on, r_op + r)):.4g}")
    chosen, width = choose_r(r_on, r_op + r, c_n, c_p, r_max=r_max)
    lines.append(f"r_chosen_ohm {chosen:.4g}")
    lines.append(f"bw_chosen_ghz {ghz(width):.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Poles, zero, bandwidth and R of the delay cell")
    parser.add_argument("--r", type=float, required=True, help="series resistor, ohm")
    parser.add_argument("--r-on", type=float, required=True, help="pair output resistance, ohm")
    parser.add_argument("--r-op", type=float, required=True, help="triode load resistance, ohm")
    parser.add_argument("--c-n", type=float, required=True, help="pair drain capacitance, F")
    parser.add_argument("--c-p", type=float, required=True, help="load side capacitance, F")
    parser.add_argument("--gm", type=float, help="pair transconductance, S")
    parser.add_argument("--r-max", type=float, help="largest R the swing tuning allows, ohm")
    args = parser.parse_args(argv)
    try:
        print(report(args.r, args.r_on, args.r_op, args.c_n, args.c_p, args.gm, args.r_max))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
