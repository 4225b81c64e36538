#!/usr/bin/env python3
"""Draws the output's phase noise by source, an estimate from .noise and impulse sensitivity through
the sampled loop model, and the free-running ring's for comparison.

Usage: python3 doc/plots/phase_noise.py JITTER_JSON OUTPUT_PNG, where JITTER_JSON is the jitter.json
that the model bench writes in its run folder.
"""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SMOOTH = 9          # Welch bins averaged for the plot


def smooth(values):
    kernel = np.ones(SMOOTH) / SMOOTH
    return np.convolve(values, kernel, mode="same")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    path = pathlib.Path(sys.argv[1])
    record = json.loads(path.read_text())
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    free = record["free_running"]
    axis.semilogx(free["frequency_hz"], free["dbc_hz"], color="0.6", ls="--", label="free-running ring")
    for name, curve in record["output"].items():
        values = np.array(curve["dbc_hz"])
        if name not in ("output",):
            values = 10 * np.log10(smooth(10 ** (values / 10)))
        label = f"{name} ({record['jitter_ps'].get(name, record['total_ps']):.2f} ps)"
        style = {"color": "k", "lw": 1.6, "zorder": 1} if name == "total" else {"lw": 1.0, "zorder": 2}
        axis.semilogx(curve["frequency_hz"], values, label=label, **style)
    if "pn_1mhz_dbc" in record:
        axis.plot([1e6], [record["pn_1mhz_dbc"]], "o", color="0.4", ms=4)
        axis.annotate(f"free-running {record['pn_1mhz_dbc']:.1f} dBc/Hz at 1 MHz, FOM {record['fom_db']:.1f} dB",
                      (1e6, record["pn_1mhz_dbc"]), xytext=(1.2e4, -52), fontsize=7, color="0.3")
    axis.set_xlim(1e4, 25e6)
    axis.set_ylim(-160, -40)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz), estimate")
    axis.set_title(f"Output phase noise by source at {record['carrier_hz'] / 1e6:.0f} MHz, rms over 10 kHz to 25 MHz",
                   fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
