from measure.waveform import (counts_per_reference, crossings, decisions, drift, frequency,
                              jitter_pp, lock_verdict, phase_errors, power_mw, read_wrdata,
                              spur_dbc)

__all__ = [
    "counts_per_reference",
    "crossings",
    "decisions",
    "drift",
    "frequency",
    "jitter_pp",
    "lock_verdict",
    "phase_errors",
    "power_mw",
    "read_wrdata",
    "spur_dbc",
]
