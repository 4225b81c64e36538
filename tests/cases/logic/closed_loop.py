import json
import os
import pathlib
import sys

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[2]
# the root goes first, so that model is the package and not benches/model.py
for path in (str(HERE), str(ROOT)):
    if path in sys.path:
        sys.path.remove(path)
    sys.path.insert(0, path)

import cases  # noqa: E402
import harness  # noqa: E402
import plant as plant_model  # noqa: E402
from model import twin as logic_twin  # noqa: E402

T_REF_PS = 20_000
HALF_PS = T_REF_PS // 2
DETECTOR_PS = 3_000          # early and valid settle this long after the reference edge
RESET_CYCLES = 3
READ_ADDRESSES = tuple(range(0xE))
LOCK_LIMIT = 1500            # cycles from reset release to the lock flag, 30 us
HOLD_CYCLES = 128            # held in lock after the flag
SETTLE_PS = 10.0             # phase error within this of its final value counts as settled
DETAILS = 6                  # mismatches spelled out per case
STOP_CYCLES = 64             # twice the 8N div4 periods of a ring at N times the reference
REFERENCE_SYNC_EDGES = 3     # from the reference's return to the missing-reference bit in EVENTS

# Twin input and RTL signal of each crossing, as the reference domain samples it
CROSSING = {
    "count_ready": "count_ready",
    "count": "count_value",
    "ref_missing_sync": "ref_missing_sync",
}
LOCK_GATES = ("ref_missing", "lock_block")   # div4 domain, either holds lock low

# Compared with the twin after every rising edge; inj_en after the falling edge
RISING_OUTPUTS = ("band", "dac", "align_req", "cal_fail", "ldo_en", "div_n", "rdata")
INTERNAL_OUTPUTS = ("gate", "state")

# Events within a cycle, in their order at one instant
DETECTOR, DIV4, FALLING = range(3)


class CaseError(Exception):
    pass


def level(handle):
    """Integer value of a signal, or None while any bit is X or Z."""
    try:
        return int(handle.value)
    except ValueError:
        return None


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.plant = None
        self.twin = logic_twin.Twin()
        self.misses = []
        self.figures = {}
        self.mismatches = 0
        self.now_ps = 0
        self.cycle_count = 0
        self.released_ps = None
        self.rst_n = 0
        self.writes = []
        self.bus = (0, 0, 0)
        self.read_index = 0
        self.early = 0
        self.valid = 0
        self.detector = (0, 0)       # early and valid for the next reference edge
        self.injection = 0           # inj_en gating the pulse at the end of the cycle
        self.missing = set()         # cycles whose reference edge is left out
        self.div4 = 0
        self.toggles = []            # absolute times of pending div4 toggles
        self.div4_rising = []        # absolute times of every div4 rising edge
        self.gate_open = None
        self.gate_closed = []        # (rise, fall) of gates whose count has not come
        self.counts = 0
        self.outputs = None          # RTL outputs after the last rising edge
        self.expected = None
        self.phases = []             # (time, pulse phase from the lock point) of every pulse
        self.history = []            # (time, state, lock, dac) after every rising edge
        self.handles = {}

    def bind(self):
        signals = {**CROSSING, **{name: name for name in LOCK_GATES + INTERNAL_OUTPUTS}}
        for name, signal in signals.items():
            try:
                self.handles[name] = getattr(self.dut, signal)
            except AttributeError:
                raise CaseError(f"the RTL has no signal {signal}") from None

    def miss(self, text):
        self.misses.append(text)

    @property
    def microseconds(self):
        return (self.now_ps - self.released_ps) / 1e6

    # BUS
    def write(self, addr, data):
        self.writes.append((addr, data))

    def next_bus(self):
        if self.writes:
            addr, data = self.writes.pop(0)
            self.bus = (1, addr, data)
        else:
            self.bus = (0, READ_ADDRESSES[self.read_index], 0)
            self.read_index = (self.read_index + 1) % len(READ_ADDRESSES)
        we, addr, data = self.bus
        self.dut.we.value = we
        self.dut.addr.value = addr
        self.dut.wdata.value = data

    # ONE REFERENCE CYCLE
    async def cycle(self):
        index = self.cycle_count
        start = self.now_ps
        # div4 edges due at the reference edge go first, because nothing may be written once the
        # edge's read-only phase has been entered
        while self.toggles and self.toggles[0] <= start:
            self.toggle(self.toggles.pop(0))
        events = []
        if index not in self.missing:
            outputs = await self.rising_edge()
            events += [(start + DETECTOR_PS, DETECTOR, self.detector), (start + HALF_PS, FALLING, None)]
            # the twin's inj_en is the level after the coming falling edge, which gates the next pulse;
            # the RTL's own level is checked against it at that edge
            self.injection = self.expected.inj_en
            align_req = outputs["align_req"]
        else:
            outputs = self.outputs
            align_req = 0
        ending_edge = index + 1 not in self.missing
        step = self.plant.cycle(outputs["band"], outputs["dac"], self.injection, align_req, outputs["div_n"],
                                outputs["ldo_en"], reference=ending_edge)
        self.detector = (step.early, step.valid)
        if step.pulsed:
            self.phases.append((start + T_REF_PS, step.phase_ps))
        self.schedule_div4(start, step.div4_ps)
        end = start + T_REF_PS
        while self.toggles and self.toggles[0] < end:
            events.append((max(self.toggles.pop(0), start + 1), DIV4, None))
        events.sort(key=lambda event: event[:2])

        now = start
        for time, kind, payload in events:
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if kind == DETECTOR:
                self.early, self.valid = payload
                self.dut.early.value = self.early
                self.dut.valid.value = self.valid
                self.next_bus()
            elif kind == DIV4:
                self.toggle(time)
            else:
                # the falling edge sorts last at its instant, so its check reads after every write
                self.dut.clk.value = 0
                await ReadOnly()
                self.check_falling()
        await Timer(end - now, unit="ps")
        self.now_ps = end
        self.cycle_count += 1

    def toggle(self, time):
        self.div4 ^= 1
        self.dut.div4.value = self.div4
        if self.div4:
            self.div4_rising.append(time)

    async def rising_edge(self):
        dut = self.dut
        crossing = {name: level(self.handles[name]) for name in CROSSING}
        we, addr, data = self.bus
        inputs = logic_twin.Inputs(rst_n=self.rst_n, we=we, addr=addr, wdata=data, early=self.early,
                                   valid=self.valid, **{name: value or 0 for name, value in crossing.items()})
        dut.clk.value = 1
        await ReadOnly()
        self.expected = self.twin.step(inputs)
        if self.rst_n and self.released_ps is None:
            self.released_ps = self.now_ps

        outputs = {name: level(getattr(dut, name)) for name in RISING_OUTPUTS + ("lock", "inj_en")}
        outputs.update({name: level(self.handles[name]) for name in INTERNAL_OUTPUTS})
        gates = {name: level(self.handles[name]) for name in LOCK_GATES}
        self.outputs = outputs

        if any(value is None for value in crossing.values()):
            self.mismatch(f"crossing signals {crossing} are unknown before the edge")
        self.compare(RISING_OUTPUTS + INTERNAL_OUTPUTS, outputs)
        if None in gates.values():
            self.mismatch(f"lock's gates {gates} are unknown")
        else:
            lock = self.expected.lock_flag & (1 - max(gates.values()))
            if outputs["lock"] != lock:
                self.mismatch(f"lock {outputs['lock']}, twin's flag {self.expected.lock_flag} with {gates}")
        self.history.append((self.now_ps, outputs["state"], outputs["lock"], outputs["dac"]))
        self.check_count(crossing)
        self.track_gate(outputs["gate"])
        return {**outputs, "band": outputs["band"] or 0, "dac": outputs["dac"] or 0, "div_n": outputs["div_n"] or 16,
                "align_req": outputs["align_req"] or 0, "ldo_en": outputs["ldo_en"] or 0}

    def check_falling(self):
        inj_en = level(self.dut.inj_en)
        if self.expected is not None and inj_en != self.expected.inj_en:
            self.mismatch(f"inj_en {inj_en}, twin {self.expected.inj_en}")

    def compare(self, names, outputs):
        for name in names:
            want = getattr(self.expected, name)
            if outputs[name] != want:
                self.mismatch(f"{name} {outputs[name]}, twin {want}")

    def mismatch(self, text):
        self.mismatches += 1
        if self.mismatches <= DETAILS:
            self.miss(f"cycle {self.cycle_count}: {text}")

    # DIV4
    def schedule_div4(self, start, rising_ps):
        for index, offset in enumerate(rising_ps):
            rise = start + round(offset)
            if index + 1 < len(rising_ps):
                half = (rising_ps[index + 1] - offset) / 2
            else:
                half = self.plant.div4_period_ps / 2
            self.toggles += [rise, rise + max(1, round(half))]
        self.toggles.sort()

    # COUNTER
    def track_gate(self, gate):
        if gate and self.gate_open is None:
            # every gate runs on a running ring here, so a count that never came is a miss
            for rise, fall in self.gate_closed:
                self.mismatch(f"no count_ready for the gate closed at {fall / 1e6:.3f} us")
            self.gate_closed = []
            self.gate_open = self.now_ps
        elif not gate and self.gate_open is not None:
            self.gate_closed.append((self.gate_open, self.now_ps))
            self.gate_open = None

    def check_count(self, crossing):
        # the count is read at the edge where count_ready is high, from a gate that has closed
        if not crossing["count_ready"]:
            return
        if not self.gate_closed:
            self.mismatch("count_ready without a closed gate")
            return
        rise, fall = self.gate_closed.pop(0)
        edges = harness.edges_between(self.div4_rising, rise, fall)
        self.counts += 1
        if crossing["count"] is None or not harness.count_agrees(crossing["count"], edges):
            self.mismatch(f"count {crossing['count']} for {edges} div4 edges in the gate")

    # SEQUENCES
    async def reset(self):
        dut = self.dut
        for name in ("clk", "we", "addr", "wdata", "early", "valid", "div4"):
            getattr(dut, name).value = 0
        self.rst_n = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.now_ps = round(get_sim_time("ps"))
        for _ in range(RESET_CYCLES):
            await self.cycle()
        self.rst_n = 1
        dut.rst_n.value = 1

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    async def lock(self, limit=LOCK_LIMIT):
        """Runs until the lock flag rises; returns its time from reset release in us, or None."""
        if await self.run(limit, until=lambda bench: bench.outputs["lock"] == 1):
            return self.microseconds
        self.miss(f"no lock flag within {limit} cycles")
        return None

    def record(self, error=None):
        if error is not None:
            self.miss(f"{type(error).__name__}: {error}")
        if self.mismatches > DETAILS:
            self.miss(f"{self.mismatches} mismatches with the twin in all")
        path = os.environ.get("LOGIC_RECORDS")
        if not path:
            raise CaseError("LOGIC_RECORDS is not set, so the case has nowhere to write its record")
        figures = {**self.figures, "cycles": self.cycle_count, "counts": self.counts}
        if self.outputs and self.outputs.get("state") is not None:
            figures["state"] = logic_twin.STATE_NAMES[self.outputs["state"]]
        entry = {"case": self.case.name, "passed": not self.misses, "misses": self.misses, "figures": figures}
        with open(path, "a") as stream:
            stream.write(json.dumps(entry) + "\n")


# REGISTERS AND STATES
N_REG, DAC_LO, DAC_HI, GAIN, STATUS, EVENTS = 0x1, 0x3, 0x4, 0x5, 0x6, 0xB
N_ERROR = 1 << 2
LOST, LOST_SLIP, LOST_END, LOST_REFERENCE = 1, 2, 4, 8
OFF, WAIT, BAND, TRACK, FAIL = (logic_twin.OFF, logic_twin.WAIT, logic_twin.BAND, logic_twin.TRACK,
                                logic_twin.FAIL)
DAC_TOP = 1023
END_LIMIT = 64
DRIFT_CODES = 0.8            # ring drift a cycle, in DAC codes
DRIFT_LIMIT = 2000
BEYOND_END = 25              # cycles of drift after the DAC reaches its end, 20 codes


def read(bench, addr):
    # the twin's register, which the RTL's rdata matches on every pass of the read sweep
    return bench.twin.read(addr)


async def settle_lock(bench, case_figures=True):
    """Lock from power-up; records the flag time and whether the phase settled, returns True on lock."""
    flag_us = await bench.lock()
    if flag_us is None:
        return False
    held = await bench.run(HOLD_CYCLES, until=lambda b: b.outputs["lock"] != 1)
    if held:
        bench.miss(f"lock fell {bench.microseconds - flag_us:.2f} us after it rose")
        return False
    phases = [phase for time, phase in bench.phases]
    tail = phases[-HOLD_CYCLES:]
    spread = max(abs(phase - tail[-1]) for phase in tail)
    if spread > SETTLE_PS:
        bench.miss(f"phase error moved {spread:.1f} ps in the {HOLD_CYCLES} cycles after the flag")
    index = harness.settled_from(phases, SETTLE_PS)
    if case_figures:
        bench.figures["flag_us"] = round(flag_us, 3)
        bench.figures["lock_us"] = round((bench.phases[index][0] - bench.released_ps) / 1e6, 3)
    return True


async def start(bench):
    await bench.reset()
    if bench.case.n != 16:
        await bench.run(RESET_CYCLES)
        bench.write(N_REG, bench.case.n)


def states_since(bench, time):
    return [state for when, state, *_ in bench.history if when >= time]


def expect(bench, condition, text):
    if not condition:
        bench.miss(text)


# CASES
async def lock_case(bench):
    await start(bench)
    if await settle_lock(bench):
        expect(bench, bench.outputs["state"] == TRACK, f"state {bench.outputs['state']} in lock, not TRACK")
        expect(bench, all(state != FAIL for _, state, *_ in bench.history), "cal_fail was raised on the way")


async def relock(bench, since, what):
    expect(bench, BAND in states_since(bench, since) or WAIT in states_since(bench, since),
           f"no search after {what}")
    if await bench.lock() is None:
        bench.miss(f"no lock again after {what}")


async def slip_case(bench):
    await start(bench)
    if not await settle_lock(bench, case_figures=False):
        return
    kicked = bench.now_ps
    bench.plant.kick(0.6)
    fell = await bench.run(8, until=lambda b: b.outputs["lock"] == 0)
    expect(bench, fell, "lock still high 8 cycles after the slip")
    events = read(bench, EVENTS)
    expect(bench, events & (LOST | LOST_SLIP) == LOST | LOST_SLIP and not events & (LOST_END | LOST_REFERENCE),
           f"EVENTS {events:#04x} after the slip, not LOST and slip")
    bench.write(EVENTS, 0xF)
    await relock(bench, kicked, "the slip")
    expect(bench, read(bench, EVENTS) == 0, f"EVENTS {read(bench, EVENTS):#04x} after the clear")


async def harmonic_case(bench):
    await start(bench)
    bench.plant.hold_harmonic(1)
    failed = await bench.run(4 * LOCK_LIMIT, until=lambda b: b.outputs["cal_fail"] == 1)
    locks = [lock for _, _, lock, *_ in bench.history]
    expect(bench, not any(locks), "lock rose at the neighbouring harmonic")
    states = [state for _, state, *_ in bench.history]
    tracks = [index for index, state in enumerate(states) if state == TRACK]
    searched_again = bool(tracks) and BAND in states[tracks[0]:]
    expect(bench, searched_again, "no second search after the first attempt at the harmonic")
    expect(bench, failed, f"cal_fail still low after {4 * LOCK_LIMIT} cycles at the harmonic")
    if failed:
        await bench.run(32)
        expect(bench, bench.outputs["cal_fail"] == 1 and bench.outputs["lock"] == 0 and not bench.outputs["inj_en"],
               "FAIL did not hold cal_fail high, lock low and injection off")
        bench.figures["fail_us"] = round(bench.microseconds, 3)


async def unreachable_case(bench):
    await start(bench)
    failed = await bench.run(LOCK_LIMIT, until=lambda b: b.outputs["cal_fail"] == 1)
    expect(bench, failed, f"cal_fail still low after {LOCK_LIMIT} cycles")
    if not failed:
        return
    bench.figures["fail_us"] = round(bench.microseconds, 3)
    await bench.run(64)
    out = bench.outputs
    expect(bench, out["cal_fail"] == 1 and out["lock"] == 0 and out["state"] == FAIL,
           f"cal_fail {out['cal_fail']}, lock {out['lock']}, state {out['state']} 64 cycles after FAIL")
    expect(bench, level(bench.dut.inj_en) == 0, "injection on in FAIL")
    expect(bench, not any(state == TRACK for _, state, *_ in bench.history), "TRACK entered with no band that reaches")


async def write_n_case(bench):
    await start(bench)
    if not await settle_lock(bench, case_figures=False):
        return
    written = bench.now_ps
    bench.write(N_REG, 13)
    await bench.run(3)
    expect(bench, bench.outputs["div_n"] == 13, f"div_n {bench.outputs['div_n']} after the write of 13")
    expect(bench, bench.outputs["lock"] == 0, "lock still high after the write of N")
    expect(bench, WAIT in states_since(bench, written), "the write of N did not restart the sequencer")
    await relock(bench, written, "the write of N")


async def write_dac_case(bench):
    await start(bench)
    if not await settle_lock(bench, case_figures=False):
        return
    old = read(bench, DAC_LO) | read(bench, DAC_HI) << 8
    new = old ^ 0x2A5
    staged = bench.now_ps
    bench.write(DAC_LO, new & 0xFF)
    await bench.run(16)
    expect(bench, bench.outputs["lock"] == 1 and bench.outputs["state"] == TRACK,
           "the write of DAC_LO alone restarted the loop")
    expect(bench, read(bench, DAC_LO) == new & 0xFF, f"DAC_LO reads {read(bench, DAC_LO):#04x}, not the staged byte")
    committed = bench.now_ps
    bench.write(DAC_HI, new >> 8)
    await bench.run(8)
    waiting = [(dac, state) for when, state, _, dac in bench.history if when > committed and state == WAIT]
    expect(bench, waiting, "the write of DAC_HI did not restart the sequencer")
    wrong = sorted({dac for dac, _ in waiting if dac != new})
    expect(bench, not wrong, f"DAC {wrong} in WAIT after the commit of {new}")
    torn_codes = sorted({dac for when, state, _, dac in bench.history
                         if when > staged and state in (OFF, WAIT) and harness.torn(dac, old, new)})
    expect(bench, not torn_codes, f"torn codes {torn_codes} between presets {old} and {new}")
    await relock(bench, committed, "the write of DAC_HI")


async def reference_stop_case(bench):
    await start(bench)
    if not await settle_lock(bench, case_figures=False):
        return
    n = bench.case.n
    # the plant learns a cycle ahead that the edge ending it is missing
    first = bench.cycle_count + 1
    bench.missing.update(range(first, first + STOP_CYCLES))
    await bench.run(1)
    missing = bench.now_ps
    watcher = cocotb.start_soon(falling_time(bench.dut.lock))
    await bench.run(STOP_CYCLES)
    if not watcher.done():
        watcher.cancel()
        bench.miss("lock still high with the reference stopped")
    else:
        edges = harness.edges_between(bench.div4_rising, missing, watcher.result())
        bench.figures["div4_edges_to_fall"] = edges
        expect(bench, edges <= 8 * n, f"lock fell {edges} div4 edges after the reference stopped, over {8 * n}")
    returned = bench.now_ps
    rose = cocotb.start_soon(rising_time(bench.dut.lock))
    await bench.run(1)
    searched = await bench.run(16, until=lambda b: b.outputs["state"] != TRACK)
    expect(bench, searched, "no search within 16 cycles of the reference's return")
    if rose.done():
        bench.miss(f"lock rose {(rose.result() - returned) / 1e3:.1f} ns after the reference returned, before any search")
    else:
        rose.cancel()
    # A slip on the first edges back can take the loss before the missing-reference flag has
    # crossed its two-flop synchroniser, which sets the reference bit up to three edges after the
    # reference returns, so EVENTS is read three edges after the search has started.
    await bench.run(REFERENCE_SYNC_EDGES)
    events = read(bench, EVENTS)
    expect(bench, events & (LOST | LOST_REFERENCE) == LOST | LOST_REFERENCE,
           f"EVENTS {events:#04x} once the synchroniser has passed, not LOST and reference")
    await relock(bench, returned, "the reference returned")


async def falling_time(signal):
    await FallingEdge(signal)
    return get_sim_time("ps")


async def rising_time(signal):
    await RisingEdge(signal)
    return get_sim_time("ps")


async def dac_end_case(bench):
    await start(bench)
    if not await settle_lock(bench, case_figures=False):
        return
    # GAIN 7 takes eight times the band's entry (1.3 LSB a decision at tt's band 10), so the loop
    # follows a drift of most of a code a cycle
    bench.write(GAIN, read(bench, GAIN) & 0xF0 | 7)
    drifted = bench.now_ps
    bench.plant.drift(-DRIFT_CODES * bench.plant.lsb(bench.outputs["band"]))
    if not await bench.run(DRIFT_LIMIT, until=lambda b: b.outputs["dac"] == DAC_TOP or b.outputs["lock"] == 0):
        bench.miss(f"the DAC did not reach {DAC_TOP} within {DRIFT_LIMIT} cycles of drift")
        return
    # The ring is left beyond the DAC's reach by less than the injection's lock range, so it stays
    # injection-locked with every decision towards the end.
    await bench.run(BEYOND_END)
    bench.plant.drift(0)
    if not await bench.run(4 * END_LIMIT, until=lambda b: b.outputs["lock"] == 0):
        bench.miss(f"lock still high {4 * END_LIMIT} cycles after the drift stopped beyond the DAC end")
        return
    # cycles at the end, counted back from the edge that dropped lock
    codes = [dac for when, _, _, dac in bench.history if when >= drifted][:-1]
    at_end = len(codes) - max((index + 1 for index, dac in enumerate(codes) if dac != DAC_TOP), default=0)
    bench.figures["cycles_at_end"] = at_end
    expect(bench, at_end == END_LIMIT, f"lock fell after {at_end} cycles at code {DAC_TOP}, not {END_LIMIT}")
    events = read(bench, EVENTS)
    expect(bench, events & (LOST | LOST_END) == LOST | LOST_END and not events & LOST_SLIP,
           f"EVENTS {events:#04x} at the loss, not LOST and end")
    await bench.run(4)
    expect(bench, BAND in states_since(bench, drifted), "no search after the loss at the DAC end")


async def bad_n_case(bench):
    await start(bench)
    if not await settle_lock(bench, case_figures=False):
        return
    before = bench.now_ps
    for value in (11, 17, 0, 255):
        bench.write(N_REG, value)
        await bench.run(4)
        status = read(bench, STATUS)
        expect(bench, status & N_ERROR, f"N_ERROR low after the write of N = {value}")
        expect(bench, bench.outputs["div_n"] == bench.case.n, f"div_n {bench.outputs['div_n']} after N = {value}")
        bench.write(STATUS, N_ERROR)
        await bench.run(2)
        expect(bench, not read(bench, STATUS) & N_ERROR, "N_ERROR did not clear")
    states = states_since(bench, before)
    locks = [lock for when, _, lock, *_ in bench.history if when >= before]
    expect(bench, all(state == TRACK for state in states) and all(locks),
           "a refused N restarted the loop or dropped lock")


SCRIPTS = {
    "lock": lock_case,
    "slip": slip_case,
    "harmonic": harmonic_case,
    "unreachable": unreachable_case,
    "write_n": write_n_case,
    "write_dac": write_dac_case,
    "reference_stop": reference_stop_case,
    "dac_end": dac_end_case,
    "bad_n": bad_n_case,
}


@cocotb.test()
@cocotb.parametrize(case=[cocotb.Param(value=case, name=case.name) for case in cases.all_cases()])
async def run_case(dut, case):
    bench = Bench(dut, case)
    error = None
    try:
        bench.plant = plant_model.make(case)
        bench.bind()
        await SCRIPTS[case.kind](bench)
    except Exception as caught:
        # a case that crashes is a miss with its reason, never a pass
        error = caught
    bench.record(error)
    assert not bench.misses, "; ".join(bench.misses[:DETAILS])
