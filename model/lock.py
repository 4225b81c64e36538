import math
from dataclasses import dataclass, field, replace

import numpy as np

from model import twin as logic
from model.loop import F_REF, N_RANGE, T_REF, Plant, count_share

LOCK_TOLERANCE = 10e-12        # the lock_time row's phase band
SETTLED_CYCLES = 64            # cycles at the end of a run that give the final phase
RUN_AFTER_FLAG = 192
RUN_LIMIT = 2500               # 50 us
NO_LOCK_US = 999.0             # printed when a run ends without the flag
PHASES = 16
RESIDUALS = (-1, 1)            # counts of the 112-cycle fine count around the fine search's aim
RESET_CYCLES = 2
TIMING_NOISE = 4.1e-12         # rms at the detector, see doc/model.md
TABLE_NOISE = 6e-12            # rms at the detector that the final gear's table is sized for
PULL_IN_CYCLES = 256
PULL_IN_PHASES = 32


@dataclass(frozen=True)
class Constants:
    """Values of the logic that the lock sweep sizes; the defaults are the RTL's."""
    acq: int = logic.Twin().acq
    gain: int = logic.Twin().gain
    pull_in_wait: int = logic.PULL_IN_WAIT
    fine_settle: int = logic.FINE_SETTLE
    band_settle: int = logic.BAND_SETTLE
    fine_offset: int = logic.FINE_OFFSET
    acq_reversals: int = logic.ACQ_REVERSALS

    def twin(self):
        return logic.Twin(pull_in_wait=self.pull_in_wait, fine_settle=self.fine_settle,
                          band_settle=self.band_settle, fine_offset=self.fine_offset,
                          acq_reversals=self.acq_reversals)

    @property
    def aim(self):
        """Counts above 28N at which the fine search aims."""
        return self.fine_offset / 16

    def register_writes(self):
        default = logic.Twin()
        if (self.acq, self.gain) == (default.acq, default.gain):
            return []
        return [(logic.GAIN, (self.acq << 4) | self.gain)]


@dataclass
class Run:
    n: int
    residual: object
    phase: object
    times: list = field(default_factory=list)      # reference edge of each cycle, seconds
    states: list = field(default_factory=list)
    codes: list = field(default_factory=list)
    bands: list = field(default_factory=list)
    phases: list = field(default_factory=list)     # pulse phase from the lock point, nan without a pulse
    flags: list = field(default_factory=list)
    gears: list = field(default_factory=list)
    searches: int = 0
    slips: int = 0
    cal_fail: bool = False
    flag_cycle: object = None
    lock_cycle: object = None
    track_entry: object = None                     # band and code at the first entry to TRACK
    period: float = 0.0

    @property
    def lock_flag_us(self):
        return NO_LOCK_US if self.flag_cycle is None else self.times[self.flag_cycle] * 1e6

    @property
    def lock_us(self):
        # phases[k] belongs to the pulse at the edge that ends cycle k
        return NO_LOCK_US if self.lock_cycle is None else (self.times[self.lock_cycle] + T_REF) * 1e6


# CLOSED LOOP
# One reference cycle of the loop: the logic's rising edge, then the plant from that edge to the
# next. The detector's outputs for the pulse at an edge are taken by the logic one edge later.

def run(parameters, n, residual=None, phase=None, constants=Constants(), limit=RUN_LIMIT, plant=None,
        after_flag=RUN_AFTER_FLAG, stop_at_track=False, disturbance=None):
    """disturbance, if given, is called with the cycle count from the flag on and returns the ring's
    kick in ring cycles and the cycle's length in seconds."""
    plant = plant or Plant(parameters, n)
    twin = constants.twin()
    writes = list(constants.register_writes())
    if n != 16:
        writes.append((logic.N, n))
    result = Run(n, residual, phase, period=1 / (n * F_REF))

    ref_edges, div4_edges = [0.0], []
    held = (0, 0)           # detector outputs the logic sees at the next edge
    latest = (0, 0)
    gate_edge = gate_length = None
    ready = None            # (edge, count)
    previous = None
    for edge in range(limit):
        inputs = logic.Inputs(rst_n=int(edge >= RESET_CYCLES), early=held[0], valid=held[1])
        if edge > RESET_CYCLES + 2 and writes:
            inputs.we, (inputs.addr, inputs.wdata) = 1, writes.pop(0)
        if ready is not None and ready[0] == edge:
            inputs.count_ready, inputs.count = 1, ready[1]
            ready = None
        out = twin.step(inputs)

        # counter
        if out.gate and gate_edge is None:
            gate_edge = edge
        elif not out.gate and gate_edge is not None and gate_length is None:
            gate_length = edge - gate_edge
        if out.state not in (logic.BAND, logic.FINE):
            gate_edge = gate_length = None

        # search, residual and injection phase
        if out.state == logic.BAND and (previous is None or previous.state != logic.BAND):
            result.searches += 1
        if out.state == logic.TRACK and previous is not None and previous.state == logic.FINE:
            if result.track_entry is None:
                result.track_entry = (out.band, out.dac)
                if stop_at_track:
                    return result
                if residual is not None:
                    # the count's residual lies around the search's aim
                    plant.impose_residual(constants.aim + residual, out.band, out.dac)
                if phase is not None:
                    plant.next_phase = phase
        previous = out

        period = T_REF
        if disturbance is not None and result.flag_cycle is not None:
            kick, period = disturbance(edge - result.flag_cycle)
            plant.kick += kick
        early, valid, edges = plant.step(out.band, out.dac, out.inj_en, out.align_req, ldo_en=out.ldo_en,
                                         period=period)
        held, latest = latest, (early, valid)
        start = ref_edges[-1]
        div4_edges.extend(start + t for t in edges)
        ref_edges.append(start + period)

        if gate_length is not None:
            count, ready_edge = logic.frequency_count(div4_edges, ref_edges, gate_edge, gate_length)
            if ready_edge is not None:
                ready = (ready_edge, count)
                gate_edge = gate_length = None

        result.times.append(start)
        result.states.append(out.state)
        result.codes.append(out.dac)
        result.bands.append(out.band)
        result.phases.append(plant.phase_s if plant.pulsed else math.nan)
        result.flags.append(out.lock_flag)
        result.gears.append(out.gear)
        result.cal_fail = result.cal_fail or bool(out.cal_fail)
        if out.state == logic.TRACK and out.gear and not valid and plant.pulsed:
            result.slips += 1
        if result.flag_cycle is None and out.lock_flag:
            result.flag_cycle = edge
        if result.flag_cycle is not None and edge >= result.flag_cycle + after_flag:
            break
        if out.cal_fail:
            break
    result.lock_cycle = settled_cycle(result)
    return result


def settled_cycle(result):
    """First cycle from which the pulse phase stays within the tolerance of its final value, or None
    when a pulse of the last SETTLED_CYCLES, which give that value, lies outside it."""
    if result.flag_cycle is None:
        return None
    phases = np.array(result.phases)
    tail = phases[-SETTLED_CYCLES:]
    if len(phases) < result.flag_cycle + SETTLED_CYCLES or not np.all(np.isfinite(tail)):
        return None
    angle = np.angle(np.mean(np.exp(2j * np.pi * tail / result.period)))
    final = angle / (2 * np.pi) * result.period
    away = np.abs((phases - final + result.period / 2) % result.period - result.period / 2)
    outside = np.flatnonzero(~(away <= LOCK_TOLERANCE))
    if len(outside) == 0:
        return 0
    if outside[-1] >= len(phases) - SETTLED_CYCLES:
        return None
    return int(outside[-1]) + 1


def milestones(result):
    """Cycles at which the first search, the fine search, TRACK and the final gear last began."""
    states, gears = np.array(result.states), np.array(result.gears)

    def first(mask):
        hits = np.flatnonzero(mask)
        return int(hits[0]) if len(hits) else None

    track = np.flatnonzero((states == logic.TRACK) & (np.roll(states, 1) != logic.TRACK))
    last_track = int(track[-1]) if len(track) else None
    final = None
    if last_track is not None:
        final = first((np.arange(len(gears)) >= last_track) & (gears == 1) & (states == logic.TRACK))
    return {"band": first(states == logic.BAND), "fine": first(states == logic.FINE),
            "track": last_track, "final_gear": final, "lock": result.lock_cycle, "flag": result.flag_cycle}


# SWEEP

@dataclass
class Worst:
    n: int
    lock_us: float
    lock_flag_us: float
    lock_case: tuple
    flag_case: tuple
    failed: list
    flag_run: object = None


def sweep(parameters, constants=Constants(), ns=N_RANGE, phases=PHASES, residuals=RESIDUALS, log=None):
    """Worst lock and flag times at each N over residuals and injection-on phases."""
    worst = {}
    for n in ns:
        lock = (-1.0, None)
        flag = (-1.0, None, None)
        failed = []
        for residual in residuals:
            for k in range(phases):
                result = run(parameters, n, residual, k / phases, constants)
                case = (residual, k / phases)
                if result.flag_cycle is None:
                    failed.append((case, "cal_fail" if result.cal_fail else "no flag"))
                if result.lock_us > lock[0]:
                    lock = (result.lock_us, case)
                if result.lock_flag_us > flag[0]:
                    flag = (result.lock_flag_us, case, result)
        worst[n] = Worst(n, lock[0], flag[0], lock[1], flag[1], failed, flag[2])
        if log:
            log(f"N = {n}: lock {lock[0]:.2f} us ({describe(lock[1])}), flag {flag[0]:.2f} us "
                f"({describe(flag[1])}), {len(failed)} of {len(residuals) * phases} without the flag")
    return worst


def describe(case):
    residual, phase = case
    return f"residual {residual:+g} count around the aim, injection at {phase:.3f} of a period"


# PULL-IN

def pulls_in(parameters, n, error, phases=PULL_IN_PHASES, cycles=PULL_IN_CYCLES):
    """True if the ring, off by a share of frequency with the DAC still, settles from every phase."""
    drift = error * n                       # ring cycles gained a reference cycle
    psi = np.arange(phases) / phases
    last = []
    for cycle in range(cycles):
        psi = psi - parameters.curve.shift(psi) + drift
        if cycle >= cycles - 32:
            last.append(psi)
    spread = np.ptp(np.array(last), axis=0) / (n * F_REF)
    return bool(np.all(spread <= LOCK_TOLERANCE))


def pull_in_limits(parameters, n, resolution=1e-5, phases=PULL_IN_PHASES, cycles=PULL_IN_CYCLES):
    """Largest share of frequency on each side from which injection pulls in: (slow ring, fast ring)."""
    limits = []
    if not pulls_in(parameters, n, 0.0, phases, cycles):
        return 0.0, 0.0
    for sign in (-1, 1):
        low, high = 0.0, 0.02
        while high - low > resolution:
            middle = (low + high) / 2
            if pulls_in(parameters, n, sign * middle, phases, cycles):
                low = middle
            else:
                high = middle
        limits.append(low)
    return tuple(limits)


# TRACKING BANDWIDTH
# Linearised bang-bang loop: the decision's mean is sqrt(2/pi) x / sigma for a phase x in Gaussian
# timing noise sigma, the pull settles the phase at drift / slope, and one decision moves the drift
# by the final gear's step. The loop is then a single integrator with this crossover.

def track_bandwidth(lsb_pct, slope, step, noise=TIMING_NOISE):
    """step: the final gear's step in accumulator units (1/128 LSB), as model.twin.final_step gives it."""
    if not lsb_pct > 0 or not slope > 0 or not noise > 0 or not step > 0:
        raise ValueError(f"lsb {lsb_pct} %, slope {slope}, step {step}, noise {noise}: all must be positive")
    step = step / 128 * lsb_pct / 100 * T_REF
    per_cycle = step * math.sqrt(2 / math.pi) / noise / slope
    return per_cycle * F_REF / (2 * math.pi)


def settle_step(parameters, n, gain):
    """The final gear's step in accumulator units at the band where N settles."""
    point = parameters.settle.get(n)
    if point is None:
        raise ValueError(f"N = {n} has no settle point at corner {parameters.corner}")
    return logic.final_step(gain, point["band"])


def settle_bandwidth(parameters, n, gain, noise):
    """Tracking bandwidth in Hz at the band and code where N settles, with the step the logic takes there."""
    step = settle_step(parameters, n, gain)
    slope = parameters.curve.slope(Plant(parameters, n).zero_share())
    return track_bandwidth(parameters.settle[n]["lsb_pct"], slope, step, noise)


def residual_share(n, counts=1):
    return count_share(n, counts)


def with_constants(constants, **changes):
    return replace(constants, **changes)
