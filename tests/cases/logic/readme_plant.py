import json
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
F_REF = 50e6
PULL_N = 16
POINTS = 44
DAC_SPAN = 0.095             # DAC span as a share of frequency, the first ring's

# Ring range (MHz at band 0 code 0 and band 31 code 1023), pull slope, detector offset (ps) and
# K_vreg (/V) by corner, from the results tables of the README
FIGURES = {
    "tt": (406.2, 1131.9, 0.47, 38.1, 0.072),
    "ss": (313.5, 813.4, 0.28, 29.0, 0.018),
    "ff": (528.5, 1550.7, 0.56, 14.6, 0.114),
}


def parameters(corner):
    fmin, fmax, beta, offset_ps, kvreg = FIGURES[corner]
    ratio = (fmax / fmin / (1 + DAC_SPAN)) ** (1 / 31)
    bands = {str(band): [[0, fmin * 1e6 * ratio ** band], [1023, fmin * 1e6 * ratio ** band * (1 + DAC_SPAN)]]
             for band in range(32)}
    period = 1 / (PULL_N * F_REF)
    phase = [period * k / POINTS for k in range(POINTS)]
    shift = [period * beta / (2 * math.pi) * math.sin(2 * math.pi * k / POINTS) for k in range(POINTS)]
    return {
        "format": "oshen-tick plant 1",
        "generated": f"tests/cases/logic/readme_plant.py from the README's figures at {corner}: "
                     "a sinusoidal pull and a straight band table, not from bench runs",
        "corner": corner,
        "pull": {"phase_s": phase, "shift_s": shift, "period_s": period, "lock_s": 0.0,
                 "offset_s": offset_ps * 1e-12, "beta": beta},
        "dac_lag": {"delay_cycles": 0.5, "tau_cycles": 1.0, "direct_share": 0.0},
        "kvreg_per_v": kvreg,
        "bands": bands,
    }


if __name__ == "__main__":
    for corner in (sys.argv[1:] or FIGURES):
        (HERE / f"plant_{corner}.json").write_text(json.dumps(parameters(corner), indent=1) + "\n")
