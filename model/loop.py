import json
import math
import pathlib

import numpy as np

from measure import pull as pull_fit
from model.twin import FINE_LENGTH

F_REF = 50e6
T_REF = 1 / F_REF
DAC_TOP = 1023
MID_CODE = 512
BANDS = 32
N_RANGE = range(12, 17)
PULL_N = 16                # the pull bench runs at N = 16
COUNT_CYCLES = FINE_LENGTH  # the fine search's last count, which sets a count's share of frequency
GRID = 4096                # points of the tabulated pull over one period
LOCAL_SPAN = 0.1           # of a period around the lock point, the pull bench's local fit
BLEND = (0.05, 0.08)       # of a period: local fit inside the first, Fourier fit beyond the second
WINDOW_PERIODS = 1.0       # divider window width
FORMAT = "oshen-tick plant 1"


class ParameterError(ValueError):
    pass


def count_share(n, counts=1):
    """Share of frequency that a number of counts of the fine search's last count stands for."""
    return counts / (COUNT_CYCLES * n / 4)


# PULL CURVE
# The pull is tabulated as a share of the ring period against the phase as a share of the period:
# a cubic through the points near the lock point, and beyond it straight lines between the measured
# points, around the period. A smooth fit of three harmonics rounded off the pull's knee at ff, where it
# turns from its steep part near the lock point to its flat part, and took a tenth of the first
# correction off the phase-step comparison (doc/failures/model-pull-knee.md). At N other than 16 the
# N = 16 curve is used at that scale, so the shift in seconds follows the ring period. The detector's
# offset is a time and is not scaled.

class PullCurve:
    def __init__(self, phase, shift, period, lock, offset):
        phase = np.asarray(phase, dtype=float)
        shift = np.asarray(shift, dtype=float)
        self.period = float(period)
        self.lock = float(lock) % self.period
        self.offset = float(offset)
        if len(phase) < 2 or phase.shape != shift.shape:
            raise ParameterError(f"{len(phase)} pull points, at least 2 needed")

        # local cubic through the lock point, from the points the pull bench's own fit takes
        distance = pull_fit.wrap(phase - self.lock, self.period) / self.period
        near = np.abs(distance) <= LOCAL_SPAN
        if np.count_nonzero(near) < 4:
            raise ParameterError(f"{np.count_nonzero(near)} pull points near the lock point, at least 4 needed")
        basis = np.stack([distance[near], distance[near] ** 2, distance[near] ** 3], axis=1)
        self.local, *_ = np.linalg.lstsq(basis, shift[near] / self.period, rcond=None)

        grid = np.arange(GRID) / GRID
        x = pull_fit.wrap(grid - self.lock / self.period, 1.0)
        weight = np.clip((BLEND[1] - np.abs(x)) / (BLEND[1] - BLEND[0]), 0.0, 1.0)
        cubic = self.local[0] * x + self.local[1] * x ** 2 + self.local[2] * x ** 3
        lines = np.interp(grid, np.mod(phase / self.period, 1.0), shift / self.period, period=1.0)
        self.table = weight * cubic + (1 - weight) * lines
        self.grid = grid

    @property
    def beta(self):
        return float(self.local[0])

    def shift(self, fraction):
        """Shift as a share of the period for a pulse at a phase share of the period (delay positive)."""
        position = np.mod(fraction, 1.0) * GRID
        index = np.floor(position).astype(int)
        weight = position - index
        return self.table[index % GRID] * (1 - weight) + self.table[(index + 1) % GRID] * weight

    def extremes(self):
        """Largest delaying and advancing shifts, as shares of the period."""
        return float(np.max(self.table)), float(-np.min(self.table))

    def slope(self, fraction):
        step = 1.0 / GRID
        return (self.shift(fraction + step) - self.shift(fraction - step)) / (2 * step)


# RING FREQUENCY

class RingTable:
    """Free-running frequency against band and code, piecewise linear through the measured points.

    measure, if given, is called as measure(band, code) -> Hz for the DAC ends and mid code of a band
    in use that the table lacks. Without it, a band with one point takes the relative slope of the
    nearest band with two, and a band with none is interpolated in band number between the nearest
    measured bands.
    """

    ANCHORS = (0, MID_CODE, DAC_TOP)

    def __init__(self, points=None, measure=None):
        self.points = {}
        self.measure = measure
        self.estimated = set()               # bands used far from any measured code of their own
        for band, rows in (points or {}).items():
            for code, frequency in rows:
                self.add(int(band), int(code), float(frequency))

    def add(self, band, code, frequency):
        if not 0 <= band < BANDS or not 0 <= code <= DAC_TOP:
            raise ParameterError(f"band {band}, code {code} outside the ring's range")
        if not math.isfinite(frequency) or frequency <= 0:
            raise ParameterError(f"band {band}, code {code}: frequency {frequency!r}")
        self.points.setdefault(band, {})[code] = frequency

    def ensure(self, band, codes):
        if self.measure is None:
            return
        for code in codes:
            if code not in self.points.get(band, {}):
                self.add(band, code, self.measure(band, code))

    def require(self, band, code):
        """Measures what a band needs before the ring runs at code: that code if it is a DAC end or
        mid code, else both DAC ends."""
        self.ensure(band, [code] if code in self.ANCHORS else [0, DAC_TOP])

    def relative_slope(self, band):
        lined = [b for b in self.points if len(self.points[b]) >= 2]
        if not lined:
            raise ParameterError("no band has two measured codes")
        nearest = min(lined, key=lambda b: (abs(b - band), b))
        codes = sorted(self.points[nearest])
        low, high = self.points[nearest][codes[0]], self.points[nearest][codes[-1]]
        return (high - low) / (0.5 * (high + low)) / (codes[-1] - codes[0])

    def frequency(self, band, code):
        rows = self.points.get(band)
        if not rows:
            self.estimated.add(band)
            return self.between_bands(band, code)
        codes = sorted(rows)
        values = [rows[c] for c in codes]
        if len(codes) == 1:
            if code == codes[0]:
                return values[0]
            if abs(code - codes[0]) > 64:
                self.estimated.add(band)
            return values[0] * (1 + self.relative_slope(band) * (code - codes[0]))
        if code < codes[0]:
            return values[0] + (values[1] - values[0]) / (codes[1] - codes[0]) * (code - codes[0])
        if code > codes[-1]:
            return values[-1] + (values[-1] - values[-2]) / (codes[-1] - codes[-2]) * (code - codes[-1])
        return float(np.interp(code, codes, values))

    def between_bands(self, band, code):
        measured = sorted(self.points)
        if len(measured) < 2:
            raise ParameterError(f"band {band} was not measured, and fewer than two bands were")
        below = [b for b in measured if b < band]
        above = [b for b in measured if b > band]
        if below and above:
            first, second = below[-1], above[0]
        elif below:
            first, second = below[-2], below[-1]
        else:
            first, second = above[0], above[1]
        f_first, f_second = self.frequency(first, code), self.frequency(second, code)
        return f_first + (f_second - f_first) * (band - first) / (second - first)

    def to_json(self):
        return {str(band): [[code, rows[code]] for code in sorted(rows)] for band, rows in sorted(self.points.items())}


# DAC TO FREQUENCY
# After a pure delay a share of a code step reaches the ring at once and the rest through one pole, the
# DAC's RC filter and vbp's replica loop together. The first share is negative where the ring first moves
# the wrong way, which a larger tail does at fixed vbp until the replica lowers vbp. The code holds from
# the reference edge for the cycle.
LAG_KEYS = ("delay_cycles", "tau_cycles", "direct_share")

class DacLag:
    def __init__(self, delay_cycles, tau_cycles, code=MID_CODE, direct=0.0):
        if not delay_cycles >= 0 or not tau_cycles > 0 or not -1 <= direct <= 1:
            raise ParameterError(f"DAC delay {delay_cycles}, time constant {tau_cycles} cycles, "
                                 f"direct share {direct}")
        self.delay = float(delay_cycles)
        self.tau = float(tau_cycles)
        self.direct = float(direct)
        self.output = float(code)
        self.history = [(-math.inf, float(code))]   # (cycle from which the code holds, code)
        self.now = 0.0

    def step(self, code, length=1.0):
        """Apply code from now for length cycles; returns the filter's mean output over them."""
        self.history.append((self.now, float(code)))
        start, stop = self.now - self.delay, self.now + length - self.delay
        edges = [start] + [t for t, _ in self.history if start < t < stop] + [stop]
        total = 0.0
        for a, b in zip(edges[:-1], edges[1:]):
            held = [c for t, c in self.history if t <= a][-1]
            span = b - a
            decay = math.exp(-span / self.tau)
            filtered = held * span + (self.output - held) * self.tau * (1 - decay)
            total += self.direct * held * span + (1 - self.direct) * filtered
            self.output = held + (self.output - held) * decay
        self.now += length
        keep = [i for i, (t, _) in enumerate(self.history) if t <= self.now - self.delay]
        self.history = self.history[keep[-1]:] if keep else self.history
        return total / length


# PARAMETERS

def _number(data, key, where, low=-math.inf, high=math.inf):
    if key not in data:
        raise ParameterError(f"{where}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is {value!r}, not a number")
    if not low <= value <= high:
        raise ParameterError(f"{where}: {key} = {value} outside {low} to {high}")
    return float(value)


def _numbers(data, key, where, length=None):
    values = data.get(key)
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{where}: {key} must be a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{where}: {key} holds {value!r}")
    if length is not None and len(values) != length:
        raise ParameterError(f"{where}: {key} holds {len(values)} values, {length} expected")
    return np.array(values, dtype=float)


class PlantParameters:
    """What the plant takes from the benches at one corner."""

    def __init__(self, corner, pull, dac_lag, kvreg, bands, settle=None, generated=None, table=None):
        self.corner = corner
        self.pull = pull                     # phase_s, shift_s, period_s, lock_s, offset_s, beta
        self.dac_lag = dac_lag               # delay_cycles, tau_cycles
        self.kvreg = float(kvreg)            # (df/f)/dVREG
        self.table = table if table is not None else RingTable(bands)
        self.settle = settle or {}           # n -> band, code, lsb_pct
        self.generated = generated
        self.curve = None
        if pull is not None:
            self.curve = PullCurve(pull["phase_s"], pull["shift_s"], pull["period_s"], pull["lock_s"],
                                   pull["offset_s"])

    def to_json(self, generated):
        return {
            "format": FORMAT,
            "generated": generated,
            "corner": self.corner,
            "pull": {key: (list(map(float, value)) if isinstance(value, (list, np.ndarray)) else float(value))
                     for key, value in self.pull.items()},
            "dac_lag": {key: float(value) for key, value in self.dac_lag.items()},
            "kvreg_per_v": self.kvreg,
            "bands": self.table.to_json(),
            "settle": {str(n): dict(value) for n, value in sorted(self.settle.items())},
        }

    @classmethod
    def from_json(cls, data, where="plant parameters"):
        if not isinstance(data, dict):
            raise ParameterError(f"{where}: not a JSON object")
        if data.get("format") != FORMAT:
            raise ParameterError(f"{where}: format is {data.get('format')!r}, expected {FORMAT!r}")
        if not isinstance(data.get("generated"), str) or not data["generated"]:
            raise ParameterError(f"{where}: no 'generated' note")
        corner = data.get("corner")
        if not isinstance(corner, str) or not corner:
            raise ParameterError(f"{where}: no corner")
        raw = data.get("pull")
        if not isinstance(raw, dict):
            raise ParameterError(f"{where}: no pull")
        phase = _numbers(raw, "phase_s", f"{where} pull")
        pull = {
            "phase_s": phase,
            "shift_s": _numbers(raw, "shift_s", f"{where} pull", len(phase)),
            "period_s": _number(raw, "period_s", f"{where} pull", 1e-10, 1e-8),
            "lock_s": _number(raw, "lock_s", f"{where} pull"),
            "offset_s": _number(raw, "offset_s", f"{where} pull", -1e-9, 1e-9),
            "beta": _number(raw, "beta", f"{where} pull", 0, 2),
        }
        lag = data.get("dac_lag")
        if not isinstance(lag, dict):
            raise ParameterError(f"{where}: no dac_lag")
        dac_lag = {"delay_cycles": _number(lag, "delay_cycles", f"{where} dac_lag", 0, 100),
                   "tau_cycles": _number(lag, "tau_cycles", f"{where} dac_lag", 1e-3, 100),
                   "direct_share": _number(lag, "direct_share", f"{where} dac_lag", -1, 1)}
        kvreg = _number(data, "kvreg_per_v", where, -10, 10)
        bands = data.get("bands")
        if not isinstance(bands, dict) or not bands:
            raise ParameterError(f"{where}: no bands")
        points = {}
        for band, rows in bands.items():
            if not band.isdigit() or not isinstance(rows, list) or not rows:
                raise ParameterError(f"{where}: band {band!r} is garbled")
            for row in rows:
                if not (isinstance(row, list) and len(row) == 2 and all(
                        isinstance(v, (int, float)) and not isinstance(v, bool) for v in row)):
                    raise ParameterError(f"{where}: band {band} holds {row!r}")
            points[int(band)] = [(int(code), float(f)) for code, f in rows]
        settle = {}
        for n, value in (data.get("settle") or {}).items():
            if not isinstance(value, dict):
                raise ParameterError(f"{where}: settle {n!r} is garbled")
            settle[int(n)] = {"band": int(_number(value, "band", f"{where} settle {n}", 0, BANDS - 1)),
                              "code": _number(value, "code", f"{where} settle {n}", 0, DAC_TOP),
                              "lsb_pct": _number(value, "lsb_pct", f"{where} settle {n}", 0, 1)}
        return cls(corner, pull, dac_lag, kvreg, points, settle, data["generated"])

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        return cls.from_json(data, str(path))


# PLANT
# The ring's phase psi counts its rising crossings. A pulse at phase share u = frac(psi) moves psi back
# by the pull's share sigma(u); between pulses psi advances by f T. Everything runs in ring cycles.

class Plant:
    def __init__(self, parameters, n, *, phase=0.0, divider_phase=0, div4_phase=0, dac=MID_CODE):
        if n not in N_RANGE:
            raise ParameterError(f"N must be 12 to 16, not {n!r}")
        self.parameters = parameters
        self.curve = parameters.curve
        self.table = parameters.table
        self.n = n
        self.psi = float(phase)
        self.counted = int(divider_phase)     # a ring edge the divider counts from
        self.div4_phase = int(div4_phase) % 4
        self.lag = DacLag(parameters.dac_lag["delay_cycles"], parameters.dac_lag["tau_cycles"], dac,
                          parameters.dac_lag.get("direct_share", 0.0))
        self.armed = False
        self.early = 0
        self.time = 0.0
        self.offset = 0.0                     # share of frequency, set by impose_residual and drift
        self.drift = 0.0                      # share of frequency a reference cycle
        self.vreg = 0.0                       # VREG less its nominal, volts
        self.harmonic = 0                     # run at (N + harmonic) / N of the tuned frequency
        self.kick = 0.0                       # ring cycles added at the next pulse
        self.next_phase = None                # phase share forced at the next pulse
        self.band = None
        self.code = float(dac)
        self.frequency_hz = None
        self.phase_s = math.nan               # pulse phase from the lock point, last pulse
        self.pulsed = False
        self.last_crossing = math.floor(self.psi)

    # The lock point and the detector's zero at this N: the pull scales with the ring period,
    # the detector's offset is a time
    def period(self):
        return 1 / (self.n * F_REF)

    def lock_share(self):
        return self.curve.lock / self.curve.period if self.curve else 0.0

    def zero_share(self):
        return self.lock_share() + self.curve.offset / self.period()

    def free_running(self, band, code):
        frequency = self.table.frequency(band, code)
        frequency *= (1 + self.parameters.kvreg * self.vreg) * (1 + self.offset)
        return frequency * (self.n + self.harmonic) / self.n

    def impose_residual(self, counts, band, code):
        """Sets the ring's error at (band, code) to a number of counts of the fine search's last count."""
        self.offset = 0.0
        self.harmonic = 0
        target = self.n * F_REF * (1 + count_share(self.n, counts))
        self.offset = target / self.free_running(band, code) - 1

    def step(self, band, dac, inj_en, align_req, *, ldo_en=True, reference=True, period=T_REF, n=None):
        """One reference cycle from a rising edge to the next, with the logic's outputs of that cycle.

        Returns early and valid for the pulse at the edge that ends the cycle (the logic takes them at
        the edge after it) and the div4 rising-edge times within the cycle, from its start.
        """
        if not 0 <= band < BANDS or not 0 <= dac <= DAC_TOP:
            raise ParameterError(f"band {band}, code {dac} outside the ring's range")
        if ldo_en:
            self.table.require(band, dac)
        if n is not None and n != self.n:
            if n not in N_RANGE:
                raise ParameterError(f"N must be 12 to 16, not {n!r}")
            self.counted += self.n * math.floor((self.psi - self.counted) / self.n)
            self.n = n
        if align_req:
            self.armed = True
        self.offset += self.drift
        self.band = band

        # drift
        self.code = self.lag.step(dac, period / T_REF)
        start = self.psi
        if ldo_en:
            self.frequency_hz = self.free_running(band, self.code)
            self.psi += self.frequency_hz * period
        else:
            self.frequency_hz = 0.0
        self.time += period
        edges = self.div4_edges(start, self.psi, period)

        # pulse
        self.pulsed = bool(reference and inj_en and ldo_en)
        valid = 0
        if self.pulsed:
            if self.curve is None:
                raise ParameterError("the plant has no pull curve, so injection cannot run")
            if self.next_phase is not None:
                self.psi = math.floor(self.psi) + self.next_phase % 1.0
                self.next_phase = None
            self.psi += self.kick
            self.kick = 0.0
            fraction = self.psi % 1.0
            self.phase_s = pull_fit.wrap(fraction - self.lock_share(), 1.0) * self.period()
            from_counted = (self.psi - self.lock_share() - self.counted + self.n / 2) % self.n - self.n / 2
            if self.armed:
                # the strobe launches the restart, so this pulse has no window
                self.counted = round(self.psi - self.lock_share())
                self.armed = False
            elif abs(from_counted) < WINDOW_PERIODS / 2:
                valid = 1
                self.early = int(pull_fit.wrap(fraction - self.zero_share(), 1.0) > 0)
            self.psi -= self.curve.shift(fraction)
        return self.early, valid, edges

    def div4_edges(self, start, stop, period):
        # A crossing that a pulse moved the phase back over is not counted twice, and one that it
        # moved the phase forward over comes at the start of the cycle.
        if stop <= start:
            return []
        first = self.last_crossing + 1
        first += (self.div4_phase - first) % 4
        crossings = np.arange(first, math.floor(stop) + 1, 4, dtype=float)
        self.last_crossing = max(self.last_crossing, math.floor(stop))
        return list(np.clip((crossings - start) / (stop - start), 0.0, 1.0) * period)

    def frequency_error(self):
        """Share by which the ring runs off N times the reference, last cycle."""
        return self.frequency_hz / (self.n * F_REF) - 1
