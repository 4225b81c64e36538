import bisect
from dataclasses import dataclass, fields

# STATES
OFF, WAIT, BAND, FINE, TRACK, FAIL = range(6)
STATE_NAMES = ("OFF", "WAIT", "BAND", "FINE", "TRACK", "FAIL")

# Steps of a count in BAND and FINE
SETTLE, GATE, READY, DIVIDE = range(4)

# REGISTER MAP
CTRL, N, BAND_PRESET, DAC_LO, DAC_HI, GAIN, STATUS, DAC_NOW_LO, DAC_NOW_HI, SLIPS = range(10)
SEQ, EVENTS, COUNT_LO, COUNT_HI = 0xA, 0xB, 0xC, 0xD

EVENT_LOST, EVENT_SLIP, EVENT_END, EVENT_REFERENCE = 1, 2, 4, 8

# PARAMETERS
# Defaults of the SystemVerilog parameters of oshen_tick_logic
PULL_IN_WAIT = 12
REG_WAIT = 50
BAND_SETTLE = 4
FINE_SETTLE = 5
COUNT_TIMEOUT = 6
LOCK_WINDOW = 128
END_LIMIT = 64
FINE_OFFSET = 0             # sixteenths of a count that the fine search aims above 28N
ACQ_REVERSALS = 2           # held reversals that end the acquisition gear

# Fixed values of the RTL
DAC_RESET = 512
DAC_TOP = 1023
ACC_TOP = (1 << 17) - 1
LSB_MID = 64
ALIGN_PULSE = 8
ALIGN_HOLDOFF = 2
ACQUIRE_LIMIT = 200
REVERSAL_HOLD = 4
COUNT_TOP = 1023
ERROR_NONE = 2047           # search's starting error, above any count's
DIVIDE_BITS = 10
FINE_LENGTH = 112          # reference cycles of a fine count, whose target is FINE_LENGTH / 4 N = 28N
N_MIN, N_MAX = 12, 16

# Final gear's step by band at GAIN = 4, accumulator units (1/128 LSB), from `python3 -m model.sizing --table`
FINAL_STEP = (17, 18, 20, 20, 22, 19, 20, 19, 18, 19, 19, 20, 21, 21, 23, 23,
              17, 17, 18, 19, 19, 20, 21, 21, 21, 22, 23, 23, 24, 24, 25, 25)
FINAL_GAIN = 4

# Search trials: 0 to 4 successive approximation, 5 band 0
TRIAL_ZERO = 5


@dataclass
class Inputs:
    rst_n: int = 1
    we: int = 0
    addr: int = 0
    wdata: int = 0
    early: int = 0
    valid: int = 0
    count_ready: int = 0
    count: int = 0
    ref_missing_sync: int = 0


@dataclass(frozen=True)
class Outputs:
    band: int
    dac: int
    inj_en: int
    align_req: int
    gate: int
    lock_flag: int
    cal_fail: int
    ldo_en: int
    div_n: int
    state: int
    gear: int
    acc: int
    slips: int
    rdata: int


OUTPUT_NAMES = tuple(field.name for field in fields(Outputs))


def final_step(gain, band):
    """Final gear's step in accumulator units: the band's entry scaled by 2^(GAIN - 4), never below one unit."""
    if not 0 <= gain <= 7 or not 0 <= band < len(FINAL_STEP):
        raise ValueError(f"GAIN {gain!r} or band {band!r} outside the logic's range")
    return max((FINAL_STEP[band] << gain) >> FINAL_GAIN, 1)


def search_length(trial):
    return 16 if trial < 3 else 32


class Twin:
    def __init__(self, pull_in_wait=PULL_IN_WAIT, reg_wait=REG_WAIT, band_settle=BAND_SETTLE,
                 fine_settle=FINE_SETTLE, count_timeout=COUNT_TIMEOUT, lock_window=LOCK_WINDOW,
                 end_limit=END_LIMIT, fine_offset=FINE_OFFSET, acq_reversals=ACQ_REVERSALS):
        for name, value, low in (("pull_in_wait", pull_in_wait, 0), ("reg_wait", reg_wait, 1),
                                 ("band_settle", band_settle, 1), ("fine_settle", fine_settle, 1),
                                 ("count_timeout", count_timeout, 1), ("lock_window", lock_window, 1),
                                 ("end_limit", end_limit, 1), ("fine_offset", fine_offset, 0),
                                 ("acq_reversals", acq_reversals, 1)):
            if not isinstance(value, int) or value < low:
                raise ValueError(f"{name} must be an integer of at least {low}, got {value!r}")
        self.pull_in_wait = pull_in_wait
        self.reg_wait = reg_wait
        self.band_settle = band_settle
        self.fine_settle = fine_settle
        self.count_timeout = count_timeout
        self.lock_window = lock_window
        self.end_limit = end_limit
        if fine_offset > 15:
            raise ValueError(f"fine_offset must be below 16 sixteenths of a count, got {fine_offset!r}")
        self.fine_offset = fine_offset
        if acq_reversals > 3:
            raise ValueError(f"acq_reversals must be 1 to 3, got {acq_reversals!r}")
        self.acq_reversals = acq_reversals
        self.pulse_limit = max(pull_in_wait + 1, ALIGN_PULSE)
        self.reset_pipe = 0
        self._reset()

    # RESET STATE
    def _reset(self):
        # registers
        self.track_mode = 0
        self.ldo_on = 1
        self.div_n = 16
        self.band_preset = 16
        self.dac_staged = 0
        self.dac_preset = DAC_RESET
        self.gain = 4
        self.acq = 8
        self.n_error = 0
        self.restart = 0
        self.events = 0

        # sequencer
        self.state = WAIT
        self.step_ = SETTLE
        self.timer = 0
        self.trial = 0
        self.kept = 0
        self.band = 16
        self.best_band = 0
        self.best_error = ERROR_NONE
        self.tie = 0
        self.tie_band = 0
        self.low_count = 0
        self.remainder = 0
        self.divisor = 0
        self.quotient = 0
        self.count_last = 0
        self.gate = 0
        self.cal_fail = 0
        self.attempts = 0
        self.acq_failed = 0
        self.lock_flag = 0
        self.window = 0
        self.window_slip = 0
        self.window_early = 0
        self.window_late = 0
        self.window_end = 0
        self.end_count = 0

        # tracking integrator
        self.acc = (DAC_RESET << 7) | LSB_MID
        self.pulse_count = 0
        self.holdoff = 0
        self.watchdog = 0
        self.have_previous = 0
        self.run_early = 0
        self.candidate = 0
        self.mark = 0
        self.held = 0
        self.align_req = 0
        self.gear = 0
        self.reversal_seen = 0
        self.reversals_held = 0
        self.realigned = 0
        self.acq_fail = 0
        self.slips = 0

        # falling-edge flop
        self.inj_en = 0

    # READ PORT
    @property
    def dac(self):
        return self.acc >> 7

    def read(self, addr):
        addr &= 0xF
        dac = self.dac
        if addr == CTRL:
            return (self.ldo_on << 1) | self.track_mode
        if addr == N:
            return self.div_n
        if addr == BAND_PRESET:
            return self.band_preset
        if addr == DAC_LO:
            return self.dac_staged
        if addr == DAC_HI:
            return self.dac_preset >> 8
        if addr == GAIN:
            return (self.acq << 4) | self.gain
        if addr == STATUS:
            bits = (self.gear, self.reversal_seen, self.n_error, self.acq_failed, self.realigned,
                    int(self.state == TRACK), self.cal_fail, self.lock_flag)
            return sum(bit << k for k, bit in enumerate(bits))
        if addr == DAC_NOW_LO:
            return dac & 0xFF
        if addr == DAC_NOW_HI:
            return dac >> 8
        if addr == SLIPS:
            return self.slips
        if addr == SEQ:
            return (self.band << 3) | self.state
        if addr == EVENTS:
            return self.events
        if addr == COUNT_LO:
            return self.count_last & 0xFF
        if addr == COUNT_HI:
            return self.count_last >> 8
        return 0

    def outputs(self, addr=0):
        return Outputs(band=self.band, dac=self.dac, inj_en=self.inj_en, align_req=self.align_req,
                       gate=self.gate, lock_flag=self.lock_flag, cal_fail=self.cal_fail, ldo_en=self.ldo_on,
                       div_n=self.div_n, state=self.state, gear=self.gear, acc=self.acc, slips=self.slips,
                       rdata=self.read(addr))

    # ONE RISING REFERENCE EDGE
    def step(self, inputs):
        if not isinstance(inputs, Inputs):
            inputs = Inputs(**inputs)
        i = inputs
        if not i.rst_n:
            self.reset_pipe = 0
            self._reset()
            return self.outputs(i.addr)
        released = (self.reset_pipe >> 1) & 1
        self.reset_pipe = ((self.reset_pipe << 1) | 1) & 3
        if not released:
            return self.outputs(i.addr)
        we, addr, wdata = i.we & 1, i.addr & 0xF, i.wdata & 0xFF
        early, valid = i.early & 1, i.valid & 1
        count = i.count & COUNT_TOP

        track = self._track_signals(early, valid)
        seq = self._sequencer(i.count_ready & 1, count, i.ref_missing_sync & 1, early, track)
        self._track_update(early, track, seq["track_load"], seq["dac_load"])
        self._registers(we, addr, wdata, seq["event_set"])
        for name, value in seq["next"].items():
            setattr(self, name, value)
        self.inj_en = int(self.state == TRACK)
        return self.outputs(addr)

    # TRACKING INTEGRATOR, COMBINATIONAL
    def _track_signals(self, early, valid):
        s = {}
        s["expect"] = (self.inj_en and self.holdoff == 0 and self.pulse_count > self.pull_in_wait
                       and self.pulse_count >= ALIGN_PULSE)
        s["decide"] = s["expect"] and valid
        s["slip"] = s["expect"] and not valid
        step = final_step(self.gain, self.band) if self.gear else (1 << self.acq)
        if early:
            stepped = 0 if self.acc < step else self.acc - step
        else:
            stepped = min(self.acc + step, ACC_TOP)
        s["stepped"] = stepped
        s["opposite"] = s["decide"] and self.have_previous and early != self.run_early
        s["reversal"] = s["opposite"] and not self.candidate
        s["went_back"] = stepped < self.mark if self.run_early else stepped > self.mark
        s["hold_done"] = (s["decide"] and self.candidate and not s["went_back"]
                          and self.held == REVERSAL_HOLD - 1)
        s["counted"] = s["expect"] and not self.gear and not s["hold_done"] and not self.acq_fail
        s["timeout"] = s["counted"] and self.watchdog == ACQUIRE_LIMIT - 1
        s["acq_fail_now"] = s["timeout"] and self.realigned
        s["align_now"] = ((self.inj_en and self.pulse_count == ALIGN_PULSE - 1)
                          or (s["timeout"] and not self.realigned)
                          or (s["slip"] and not self.gear))
        return {key: int(value) if isinstance(value, bool) else value for key, value in s.items()}

    # TRACKING INTEGRATOR, FLOPS
    def _track_update(self, early, s, load, dac_load):
        if self.state != TRACK or load:
            self.acc = (dac_load << 7) | LSB_MID
            for name in ("pulse_count", "holdoff", "watchdog", "have_previous", "run_early", "candidate", "mark",
                         "held", "align_req", "gear", "reversal_seen", "reversals_held", "realigned", "acq_fail",
                         "slips"):
                setattr(self, name, 0)
            return
        old_have_previous = self.have_previous
        old_acc = self.acc
        old_held = self.held
        if self.inj_en and self.pulse_count < self.pulse_limit:
            self.pulse_count += 1
        if s["decide"]:
            self.acc = s["stepped"]
        if s["decide"] and not self.gear:
            self.have_previous = 1
            if not old_have_previous:
                self.run_early = early
            elif self.candidate:
                if s["went_back"]:
                    self.candidate = 0
                elif s["hold_done"]:
                    if self.reversals_held + 1 >= self.acq_reversals:
                        self.gear = 1
                    else:
                        # the held run becomes the run that the next reversal is judged against
                        self.reversals_held += 1
                        self.candidate = 0
                        self.run_early = early
                else:
                    self.held = (old_held + 1) & 3
            elif s["reversal"]:
                self.candidate = 1
                self.mark = old_acc
                self.held = 1
                self.reversal_seen = 1
        if s["slip"]:
            self.have_previous = 0
            self.candidate = 0
            if self.slips != 0xFF:
                self.slips += 1
        if s["counted"]:
            self.watchdog = (self.watchdog + 1) & 0xFF
        if s["timeout"]:
            self.watchdog = 0
            if self.realigned:
                self.acq_fail = 1
            else:
                self.realigned = 1
        self.align_req = s["align_now"]
        if s["align_now"]:
            self.holdoff = ALIGN_HOLDOFF
            self.have_previous = 0
            self.candidate = 0
        elif self.holdoff != 0:
            self.holdoff -= 1

    # REGISTER BLOCK
    def _registers(self, we, addr, wdata, event_set):
        n_valid = (wdata >> 5) == 0 and N_MIN <= (wdata & 0x1F) <= N_MAX
        restart_write = we and (addr in (CTRL, BAND_PRESET, DAC_HI) or (addr == N and n_valid))
        clear = 0
        if we:
            if addr == CTRL:
                self.track_mode = wdata & 1
                self.ldo_on = (wdata >> 1) & 1
            elif addr == N:
                if n_valid:
                    self.div_n = wdata & 0x1F
                else:
                    self.n_error = 1
            elif addr == BAND_PRESET:
                self.band_preset = wdata & 0x1F
            elif addr == DAC_LO:
                self.dac_staged = wdata
            elif addr == DAC_HI:
                self.dac_preset = ((wdata & 3) << 8) | self.dac_staged
            elif addr == GAIN:
                self.gain = wdata & 7
                self.acq = wdata >> 4
            elif addr == STATUS:
                if wdata & 4:
                    self.n_error = 0
            elif addr == EVENTS:
                clear = wdata & 0xF
        self.events = (self.events & ~clear & 0xF) | event_set
        self.restart = int(bool(restart_write))

    # SEQUENCER, LOCK AND LOSS OF LOCK
    def _sequencer(self, count_ready, count, ref_missing_sync, early, track):
        names = ("state", "step_", "timer", "trial", "kept", "band", "best_band", "best_error", "tie", "tie_band",
                 "low_count", "remainder", "divisor", "quotient", "count_last", "gate", "attempts",
                 "acq_failed", "lock_flag", "window", "window_slip", "window_early", "window_late", "window_end",
                 "end_count")
        d = {name: getattr(self, name) for name in names}
        event_set = 0
        enter_track = False
        target8 = 8 * self.div_n

        def start_search():
            d.update(state=BAND, step_=SETTLE, timer=0, trial=0, kept=0, band=16, best_error=ERROR_NONE, tie=0,
                     gate=0)

        def start_fine(band):
            d.update(state=FINE, step_=SETTLE, timer=0, trial=0, band=band)

        def search_again():
            nonlocal enter_track
            if self.track_mode:
                d["state"] = TRACK
                enter_track = True
            else:
                start_search()

        def counted(settle, length):
            # returns the count taken in this edge, or None
            if self.step_ == SETTLE:
                if self.timer == settle - 1:
                    d.update(step_=GATE, timer=0, gate=1)
                else:
                    d["timer"] = self.timer + 1
            elif self.step_ == GATE:
                if self.timer == length - 1:
                    d.update(step_=READY, timer=0, gate=0)
                else:
                    d["timer"] = self.timer + 1
            elif self.step_ == READY:
                taken = None
                if count_ready:
                    taken = count
                elif self.timer == self.count_timeout - 1:
                    taken = 0
                else:
                    d["timer"] = self.timer + 1
                if taken is not None:
                    d["count_last"] = taken
                return taken
            return None

        if self.restart:
            d.update(attempts=0, acq_failed=0, lock_flag=0, gate=0, timer=0)
            if not self.ldo_on:
                d["state"] = OFF
            elif not self.track_mode:
                d["state"] = WAIT
            else:
                d["state"] = TRACK
                enter_track = True
        elif self.state == WAIT:
            if self.timer == self.reg_wait - 1:
                start_search()
            else:
                d["timer"] = self.timer + 1
        elif self.state == BAND:
            taken = counted(self.band_settle, search_length(self.trial))
            if taken is not None:
                normalised = taken * 2 if search_length(self.trial) == 16 else taken
                error = abs(normalised - target8)
                kept = self.kept
                if self.trial <= 4 and normalised <= target8:
                    kept = self.band
                best_band, best_error, tie, tie_band = self.best_band, self.best_error, self.tie, self.tie_band
                if error < best_error:
                    best_band, best_error, tie = self.band, error, 0
                elif error == best_error:
                    tie_band, best_band, tie = best_band, self.band, 1
                d.update(kept=kept, best_band=best_band, best_error=best_error, tie=tie, tie_band=tie_band,
                         step_=SETTLE, timer=0)
                if self.trial < 4:
                    d.update(trial=self.trial + 1, band=kept | (1 << (3 - self.trial)))
                elif self.trial == 4 and kept == 0:
                    d.update(trial=TRIAL_ZERO, band=0)
                else:
                    # a tie keeps the higher band
                    start_fine(max(best_band, tie_band) if tie else best_band)
        elif self.state == FINE:
            if self.step_ == DIVIDE:
                if self.timer == DIVIDE_BITS:
                    d["state"] = TRACK
                    enter_track = True
                else:
                    shifted = self.divisor << (DIVIDE_BITS - 1 - self.timer)
                    if self.remainder >= shifted:
                        d["remainder"] = self.remainder - shifted
                        d["quotient"] = self.quotient | (1 << (DIVIDE_BITS - 1 - self.timer))
                    d["timer"] = self.timer + 1
            else:
                taken = counted(self.fine_settle, FINE_LENGTH)
                if taken is not None and self.trial == 0:
                    d.update(low_count=taken, trial=1, step_=SETTLE, timer=0)
                elif taken is not None:
                    low, high, target = self.low_count, taken, FINE_LENGTH // 4 * self.div_n
                    if high <= low or target < low or target > high:
                        d["state"] = FAIL
                    else:
                        span = high - low
                        # the code for a count fine_offset / 16 above the target, rounded
                        aim = 16 * (target - low) + self.fine_offset
                        d.update(step_=DIVIDE, timer=0, quotient=0, divisor=16 * span,
                                 remainder=aim * DAC_TOP + 8 * span)
        elif self.state == TRACK:
            final = self.gear
            at_end = self.dac in (0, DAC_TOP)
            loss_slip = final and track["slip"]
            loss_end = final and at_end and self.end_count == self.end_limit - 1
            loss_reference = final and ref_missing_sync
            loss = loss_slip or loss_end or loss_reference
            if track["acq_fail_now"]:
                d["acq_failed"] = 1
            if loss and self.lock_flag:
                event_set = (EVENT_LOST | (EVENT_SLIP if loss_slip else 0) | (EVENT_END if loss_end else 0)
                             | (EVENT_REFERENCE if loss_reference else 0))
                d.update(lock_flag=0, attempts=0)
                search_again()
            elif loss or track["acq_fail_now"]:
                if self.attempts:
                    d["state"] = FAIL
                else:
                    d["attempts"] = 1
                    search_again()
            elif final:
                d["end_count"] = self.end_count + 1 if at_end else 0
                if track["expect"]:
                    window_slip = self.window_slip | track["slip"]
                    window_early = self.window_early | (track["decide"] and early)
                    window_late = self.window_late | (track["decide"] and not early)
                    window_end = self.window_end | at_end
                    if self.window == self.lock_window - 1:
                        if not window_slip and window_early and window_late and not window_end:
                            d["lock_flag"] = 1
                        d.update(window=0, window_slip=0, window_early=0, window_late=0, window_end=0)
                    else:
                        d.update(window=self.window + 1, window_slip=int(window_slip),
                                 window_early=int(window_early), window_late=int(window_late),
                                 window_end=int(window_end))

        # Lock window and end count run only while the loop stays in the final gear
        stay = d["state"] == TRACK and self.state == TRACK and not enter_track and self.gear
        if not stay:
            d.update(window=0, window_slip=0, window_early=0, window_late=0, window_end=0, end_count=0)
        if d["state"] != TRACK:
            d["lock_flag"] = 0

        # Outputs that follow the state
        if d["state"] in (OFF, WAIT) or (d["state"] == TRACK and self.track_mode):
            d["band"] = self.band_preset
        if d["state"] in (OFF, WAIT):
            dac_load = self.dac_preset
        elif d["state"] == FINE:
            dac_load = 0 if d["trial"] == 0 else DAC_TOP
        elif d["state"] == TRACK:
            dac_load = self.dac_preset if self.track_mode else self.quotient
        else:
            dac_load = DAC_RESET
        if d["state"] != BAND and d["state"] != FINE:
            d["gate"] = 0
        d["cal_fail"] = int(d["state"] == FAIL)
        track_load = d["state"] != TRACK or enter_track
        if ref_missing_sync:
            event_set |= EVENT_REFERENCE
        return {"next": d, "event_set": event_set, "track_load": track_load, "dac_load": dac_load}


# FREQUENCY COUNTER AND ITS CROSSING
def frequency_count(div4_edges, ref_edges, gate_edge, length):
    # gate_edge indexes the rising edge after which the gate is high, and it falls at gate_edge + length.
    # A flop clocked at the instant its input changes takes the old value. ready_edge indexes the
    # reference edge that sees count_ready high, or is None if the div4 or reference edges end first.
    if length < 1 or gate_edge < 0 or gate_edge + length >= len(ref_edges):
        raise ValueError("the gate must open and close within the reference edges given")
    rise, fall = ref_edges[gate_edge], ref_edges[gate_edge + length]
    first = bisect.bisect_right(div4_edges, rise)
    after = bisect.bisect_right(div4_edges, fall)
    if after == first:
        # no div4 edge saw the gate, so the counter never cleared nor raised done
        return 0, None
    count = min(after - first, COUNT_TOP)
    # The synchronised gate falls two div4 edges after the first that sees it low, and the done toggle
    # flips on that edge. Two reference flops and the edge-detect flop follow.
    if after + 2 >= len(div4_edges):
        return count, None
    flipped = div4_edges[after + 2]
    captured = bisect.bisect_right(ref_edges, flipped)
    ready_edge = captured + 2
    if ready_edge >= len(ref_edges):
        return count, None
    return count, ready_edge
