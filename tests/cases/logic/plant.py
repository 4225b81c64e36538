import math
import pathlib
from dataclasses import dataclass

HERE = pathlib.Path(__file__).resolve().parent
UNREACHABLE = -0.5           # share of frequency taken off every band, so that the top band misses 600 MHz


class PlantError(Exception):
    pass


@dataclass
class Step:
    early: int
    valid: int
    div4_ps: list            # div4 rising edges from the start of the cycle
    phase_ps: float          # pulse phase from the lock point at the edge that ends the cycle
    pulsed: bool


class Plant:
    """The loop model as the logic's bench drives it, one reference cycle at a time.

    The case's residual, in counts around the fine search's aim (FINE_OFFSET sixteenths of a count
    above 28N), and its injection-on phase are imposed at the first pulse of every injection run, at
    the band and code that the logic has just loaded.
    """

    def __init__(self, case):
        try:
            from model import loop
            from model import lock
        except ImportError as error:
            raise PlantError(f"the loop model cannot be imported ({error})") from None
        self.loop = loop
        self.aim = lock.Constants().aim        # counts above 28N at which the fine search aims
        try:
            parameters = loop.PlantParameters.load(HERE / f"plant_{case.corner}.json")
            self.model = loop.Plant(parameters, case.n)
        except loop.ParameterError as error:
            raise PlantError(str(error)) from None
        self.case = case
        self.harmonic = 0
        self.injecting = False
        if case.kind == "unreachable":
            self.model.offset = UNREACHABLE

    @property
    def div4_period_ps(self):
        frequency = self.model.frequency_hz
        return 4e12 / frequency if frequency else math.inf

    def cycle(self, band, dac, inj_en, align_req, div_n, ldo_en, reference=True):
        """One cycle from a reference edge; inj_en is the level that gates the pulse at its end."""
        pulse = bool(inj_en and reference)
        if pulse and not self.injecting:
            self.inject(band, dac)
        if not inj_en and self.injecting:
            self.model.harmonic = 0
        self.injecting = bool(inj_en)
        try:
            early, valid, edges = self.model.step(band, dac, inj_en, align_req, ldo_en=bool(ldo_en),
                                                  reference=reference, n=div_n)
        except self.loop.ParameterError as error:
            raise PlantError(str(error)) from None
        return Step(early, valid, [time * 1e12 for time in edges], self.model.phase_s * 1e12, self.model.pulsed)

    def inject(self, band, dac):
        if self.case.residual:
            # the count's residual lies around the search's aim
            self.model.impose_residual(self.aim + self.case.residual, band, dac)
        self.model.next_phase = self.model.lock_share() + self.case.phase / 360
        self.model.harmonic = self.harmonic

    # DISTURBANCES
    def kick(self, periods):
        self.model.kick = periods

    def hold_harmonic(self, offset):
        # from the next injection on, the ring runs at (N + offset) / N of the code's frequency
        self.harmonic = offset

    def lsb(self, band):
        return self.model.table.relative_slope(band)

    def drift(self, per_cycle):
        self.model.drift = per_cycle


def make(case):
    return Plant(case)
