#!/usr/bin/env python3
"""Draws the DAC code and the pulse phase of the sampled loop model from power-up to the lock flag.

Usage: python3 doc/plots/lock_model.py PLANT_JSON OUTPUT_PNG [RESIDUAL], where PLANT_JSON is a plant
parameter file (for example tests/cases/logic/plant_tt.json) and RESIDUAL the fine search's residual around its aim in
counts (default +1). The run is at N = 16 with injection on at phase 0 and the logic's own constants.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import lock, twin  # noqa: E402
from model.loop import PlantParameters  # noqa: E402

N = 16
STATE_COLOURS = {twin.WAIT: "0.85", twin.BAND: "#cfe2f3", twin.FINE: "#d9ead3", twin.TRACK: "white"}


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    parameters = PlantParameters.load(sys.argv[1])
    residual = int(sys.argv[3]) if len(sys.argv) == 4 else 1
    result = lock.run(parameters, N, residual, 0.0)
    stop = result.flag_cycle if result.flag_cycle is not None else len(result.times) - 1
    stop = min(stop + 40, len(result.times) - 1)
    t = np.array(result.times[:stop]) * 1e6
    states = np.array(result.states[:stop])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for axis in (upper, lower):
        changes = np.flatnonzero(np.diff(states)) + 1
        for begin, end in zip(np.concatenate(([0], changes)), np.concatenate((changes, [len(states)]))):
            axis.axvspan(t[begin], t[end - 1], color=STATE_COLOURS.get(states[begin], "white"), lw=0)
    upper.step(t, result.codes[:stop], where="post")
    upper.set_ylabel("DAC code")
    lower.plot(t, np.array(result.phases[:stop]) * 1e12, ".", ms=2)
    lower.set_ylabel("pulse phase from\nlock point (ps)")
    lower.set_xlabel("time from power-up (us)")
    for axis in (upper, lower):
        if result.flag_cycle is not None:
            axis.axvline(result.times[result.flag_cycle] * 1e6, color="k", lw=0.8)
        if result.lock_cycle is not None:
            axis.axvline(result.times[result.lock_cycle] * 1e6, color="k", lw=0.8, ls=":")
    flag = "no flag" if result.flag_cycle is None else f"flag {result.lock_flag_us:.2f} us"
    upper.set_title(f"Loop model, N = 16, {parameters.corner}, residual {residual:+d} count around the aim, {flag}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
