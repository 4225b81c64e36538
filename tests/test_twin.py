import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import twin  # noqa: E402
from model.twin import Inputs, Twin  # noqa: E402

T_REF = 20e-9


# HARNESS
class Bench:
    # Drives a twin from reset. count(band, dac, length) gives the count of a gate window, or None
    # for a window whose count_ready never comes. Counts arrive `latency` edges after the gate falls.
    def __init__(self, count=None, latency=3, **params):
        self.twin = Twin(**params)
        self.count = count
        self.latency = latency
        self.edge = 0
        self.gate_from = None
        self.pending = {}
        self.windows = []            # (band, dac, length) of every gate window
        self.falls = []              # edge at which each window's gate fell
        self.out = self.twin.step(Inputs(rst_n=0))
        self.early = 0
        self.valid = 0

    def step(self, **inputs):
        ready = self.pending.pop(self.edge, None)
        fields = {"early": self.early, "valid": self.valid}
        if ready is not None:
            fields.update(count_ready=1, count=ready)
        fields.update(inputs)
        before = self.out
        self.out = self.twin.step(Inputs(**fields))
        if self.out.gate and not before.gate:
            self.gate_from = (self.edge, self.out.band, self.out.dac)
        if before.gate and not self.out.gate:
            start, band, dac = self.gate_from
            length = self.edge - start
            self.windows.append((band, dac, length))
            self.falls.append(self.edge)
            value = self.count(band, dac, length) if self.count else None
            if value is not None:
                self.pending[self.edge + self.latency] = value
        self.edge += 1
        return self.out

    def write(self, addr, data):
        return self.step(we=1, addr=addr, wdata=data)

    def run(self, cycles, **inputs):
        for _ in range(cycles):
            self.step(**inputs)
        return self.out

    def run_until(self, condition, limit=20000, **inputs):
        for _ in range(limit):
            if condition(self.out):
                return self.edge
            self.step(**inputs)
        raise AssertionError("condition never met")

    def read(self, addr):
        return self.twin.read(addr)


def ring_counts(low=400e6, band_step=25e6, code_step=0.05e6, phase=0.37):
    # Count of a monotonic made-up band table through the counter model, div4 edges at a fixed phase
    ref_edges = [k * T_REF for k in range(200)]

    def count(band, dac, length):
        f4 = (low + band_step * band + code_step * dac) / 4
        edges = [(k + phase) / f4 for k in range(int(200 * T_REF * f4))]
        value, ready = twin.frequency_count(edges, ref_edges, 10, length)
        assert ready is not None
        return value
    return count


def table_counts(values):
    # Counts from a table by band, or by (band, occurrence) for a band counted twice
    seen = {}

    def count(band, dac, length):
        seen[band] = seen.get(band, 0) + 1
        return values.get((band, seen[band]), values.get(band))
    return count


# RESET AND REGISTERS

def test_reset_values_and_regulator_wait():
    bench = Bench()
    out = bench.out
    assert (out.band, out.dac, out.ldo_en, out.inj_en, out.lock_flag, out.cal_fail, out.state) == \
        (16, 512, 1, 0, 0, 0, twin.WAIT)
    assert bench.read(twin.GAIN) == 0x84 and bench.read(twin.CTRL) == 2 and bench.read(twin.DAC_HI) == 2
    # two edges of the reset synchroniser, then 50 cycles of wait
    bench.run(51)
    assert bench.out.state == twin.WAIT
    bench.step()
    assert bench.out.state == twin.BAND and bench.out.band == 16 and bench.out.dac == 512


def test_refused_n_sets_the_error_and_keeps_n():
    bench = Bench()
    bench.run(2)
    bench.write(twin.N, 17)
    assert bench.out.div_n == 16 and bench.read(twin.STATUS) & 4
    bench.write(twin.N, 0x2C)
    assert bench.out.div_n == 16
    bench.write(twin.STATUS, 4)
    assert bench.read(twin.STATUS) & 4 == 0
    bench.write(twin.N, 12)
    assert bench.out.div_n == 12


def test_torn_preset_is_never_seen():
    bench = Bench()
    bench.run(2)
    bench.write(twin.DAC_LO, 0x34)
    bench.run(3)
    # the low byte is only staged: no restart, the preset and the DAC keep 512
    assert bench.out.dac == 512 and bench.read(twin.DAC_LO) == 0x34 and bench.read(twin.DAC_HI) == 2
    assert bench.out.state == twin.WAIT and bench.twin.timer == 4
    bench.write(twin.DAC_HI, 0x01)
    assert bench.out.dac == 512 and bench.twin.dac_preset == 0x134
    bench.step()
    # the restart edge loads the whole preset at once
    assert bench.out.dac == 0x134 and bench.twin.timer == 0


def test_gain_write_does_not_restart():
    bench = Bench()
    bench.run(10)
    bench.write(twin.GAIN, 0x53)
    bench.step()
    assert bench.read(twin.GAIN) == 0x53 and bench.twin.timer == 10


def test_preset_path_enters_track_from_the_presets():
    bench = Bench()
    bench.run(2)
    for addr, data in ((twin.BAND_PRESET, 9), (twin.DAC_LO, 0xF4), (twin.DAC_HI, 1), (twin.CTRL, 3)):
        bench.write(addr, data)
    assert bench.out.state == twin.WAIT and bench.out.band == 9 and bench.out.dac == 500
    bench.step()
    assert bench.out.state == twin.TRACK and bench.out.inj_en == 1 and bench.out.acc == 500 * 128 + 64


def test_ctrl_zero_is_off():
    bench = Bench()
    bench.run(2)
    bench.write(twin.CTRL, 0)
    assert bench.out.ldo_en == 0
    bench.step()
    assert bench.out.state == twin.OFF and bench.out.inj_en == 0 and bench.out.dac == 512
    bench.run(100)
    assert bench.out.state == twin.OFF


# BAND SEARCH

@pytest.mark.parametrize("n, band", [(16, 15), (12, 7)])
def test_band_search_on_a_monotonic_table(n, band):
    bench = Bench(ring_counts())
    bench.run(2)
    bench.write(twin.N, n)
    bench.run_until(lambda out: out.state == twin.FINE)
    assert bench.out.band == band
    trials = [window[0] for window in bench.windows]
    if n == 16:
        assert trials == [16, 8, 12, 14, 15]
    else:
        assert trials == [16, 8, 4, 6, 7]
    assert [window[2] for window in bench.windows] == [16, 16, 16, 32, 32]
    assert all(window[1] == 512 for window in bench.windows)


def test_band_search_reaches_tracking_on_the_table():
    bench = Bench(ring_counts())
    bench.run_until(lambda out: out.state == twin.TRACK)
    low, high = bench.windows[-2:]
    assert low[:2] == (15, 0) and high[:2] == (15, 1023) and low[2] == high[2] == 112
    c0 = bench.count(15, 0, 112)
    c1 = bench.count(15, 1023, 112)
    # 775 and 826.15 MHz over 112 reference cycles
    assert (c0, c1) == (434, 463)
    # round((448 - 434) * 1023 / 29)
    assert bench.out.dac == 494 and bench.out.acc == 494 * 128 + 64 and bench.out.band == 15


def test_tie_keeps_the_higher_band_without_a_recount():
    # band 16 reads 132 and band 14 124, both 4 from 128
    counts = table_counts({16: 66, 8: 50, 12: 58, 14: 124, 15: 133})
    bench = Bench(counts)
    bench.run_until(lambda out: out.state == twin.FINE)
    assert [window[0] for window in bench.windows] == [16, 8, 12, 14, 15]
    assert bench.out.band == 16


def test_a_third_band_at_the_same_error_ties_with_the_last():
    # bands 16, 14 and 15 all read 4 from 128, so the tie is 14 against 15
    counts = table_counts({16: 66, 8: 50, 12: 58, 14: 124, 15: 132})
    bench = Bench(counts)
    bench.run_until(lambda out: out.state == twin.FINE)
    assert [window[0] for window in bench.windows] == [16, 8, 12, 14, 15]
    assert bench.out.band == 15


def test_no_kept_bit_counts_band_zero():
    counts = table_counts({16: 90, 8: 80, 4: 70, 2: 140, 1: 135, 0: 131})
    bench = Bench(counts)
    bench.run_until(lambda out: out.state == twin.FINE)
    assert [window[0] for window in bench.windows] == [16, 8, 4, 2, 1, 0]
    assert [window[2] for window in bench.windows] == [16, 16, 16, 32, 32, 32]
    assert bench.out.band == 0


def test_no_count_ready_times_out_to_zero_and_fails():
    bench = Bench()
    edge = bench.run_until(lambda out: out.cal_fail)
    # 2 reset edges, 50 of wait, 3 trials of 4 + 16 + 6, 2 of 4 + 32 + 6, every band ties at 128 from
    # the target and band 31 is kept, then 2 fine counts of 5 + 112 + 6
    assert [window[0] for window in bench.windows] == [16, 24, 28, 30, 31, 31, 31]
    assert edge == 2 + 50 + 3 * 26 + 2 * 42 + 2 * 123
    out = bench.out
    assert (out.state, out.band, out.dac, out.inj_en, out.lock_flag) == (twin.FAIL, 31, 512, 0, 0)
    assert bench.read(twin.SEQ) == (31 << 3) | twin.FAIL
    assert bench.read(twin.STATUS) & 0x40
    bench.run(500)
    assert bench.out.state == twin.FAIL


def test_count_ready_on_the_last_edge_is_taken_and_later_ignored():
    bench = Bench(lambda band, dac, length: 3 * length, latency=6)
    bench.run_until(lambda out: out.state == twin.FINE)
    # 48 and 96 normalised, every bit kept
    assert bench.out.band == 31 and bench.read(twin.COUNT_LO) == 96
    bench = Bench(lambda band, dac, length: 5 * length, latency=7)
    bench.run_until(lambda out: out.state == twin.FINE)
    # every count timed out and read as 0 rather than 160
    assert bench.out.band == 31 and bench.read(twin.COUNT_LO) == 0


def test_count_registers_hold_the_last_count():
    bench = Bench(table_counts({16: 66, 8: 50, 12: 58, 14: 128, 15: 0x1A5}))
    bench.run_until(lambda out: out.state == twin.FINE)
    assert bench.read(twin.COUNT_LO) == 0xA5 and bench.read(twin.COUNT_HI) == 1


# FINE SEARCH

def fine_bench(low, high, n=16, **params):
    counts = table_counts({16: 70, 8: 30, 12: 30, 14: 128, 15: 140})

    def count(band, dac, length):
        if length == 112:
            return low if dac == 0 else high
        return counts(band, dac, length)
    bench = Bench(count, **params)
    bench.run(2)
    if n != 16:
        bench.write(twin.N, n)
    return bench


def fine(low, high, n=16, **params):
    bench = fine_bench(low, high, n, **params)
    bench.run_until(lambda out: out.state in (twin.TRACK, twin.FAIL))
    return bench


def aimed_code(low, high, target=448, offset=0):
    """The code for a count offset / 16 above the target, rounded half up and held at 1023."""
    span = high - low
    return min(1023, (1023 * (16 * (target - low) + offset) + 8 * span) // (16 * span))


# The target is 448 at N = 16. (447, 449) and (432, 464) fall on 511.5 and round up; with an offset of
# 3/16, (200, 448) aims past code 1023 and is held there.
@pytest.mark.parametrize("low, high, offset, code", [(336, 536, 0, 573), (447, 449, 0, 512), (432, 464, 0, 512),
                                                     (432, 466, 0, 481), (448, 600, 0, 0), (442, 452, 0, 614),
                                                     (447, 449, 3, 607), (200, 448, 3, 1023)])
def test_fine_code_rounds_half_up(low, high, offset, code):
    assert aimed_code(low, high, offset=offset) == code
    bench = fine(low, high, fine_offset=offset)
    assert bench.out.state == twin.TRACK and bench.out.dac == code and bench.out.band == 14
    assert bench.out.acc == code * 128 + 64


def test_fine_divider_latency():
    probe = fine_bench(336, 536)
    probe.run_until(lambda out: probe.twin.step_ == twin.DIVIDE)
    # the last fine count is taken 3 edges after its gate falls, then 10 divider edges and the entry
    assert probe.edge - 1 == probe.falls[-1] + 3
    assert probe.out.state == twin.FINE and probe.twin.timer == 0
    probe.run(10)
    assert probe.out.state == twin.FINE and probe.twin.quotient == 573 and probe.out.dac == 1023
    probe.step()
    assert probe.out.state == twin.TRACK and probe.out.dac == 573


@pytest.mark.parametrize("low, high", [(449, 600), (400, 447), (600, 600), (448, 448), (600, 400), (0, 0)])
def test_fine_target_outside_both_dac_ends_fails(low, high):
    bench = fine(low, high)
    out = bench.out
    assert (out.state, out.cal_fail, out.dac, out.band, out.inj_en) == (twin.FAIL, 1, 512, 14, 0)


def test_fine_target_follows_n():
    # N = 12 gives T = 336
    bench = fine(300, 500, n=12)
    assert bench.out.dac == aimed_code(300, 500, target=336) == 184


# TRACKING, LOCK AND LOSS

class Ring:
    # Phase error loses PULL of itself at each pulse and gains the code's distance from the null
    def __init__(self, bench, null, pull=0.3):
        self.bench = bench
        self.null = null
        self.pull = pull
        self.phase = 0.0
        self.force_early = None
        self.force_valid = None

    def step(self, **inputs):
        out = self.bench.step(**inputs)
        if out.inj_en:
            self.phase = (1 - self.pull) * self.phase + (out.dac - self.null)
        else:
            self.phase = 0.0
        early = self.phase > 0 if self.force_early is None else self.force_early
        valid = out.inj_en if self.force_valid is None else self.force_valid
        self.bench.early, self.bench.valid = int(early), int(valid)
        return out

    def run_until(self, condition, limit=20000):
        for _ in range(limit):
            if condition(self.bench.out):
                return self.bench.edge
            self.step()
        raise AssertionError("condition never met")


def preset_track(null=500, preset=504, **params):
    bench = Bench(**params)
    bench.run(2)
    bench.write(twin.DAC_LO, preset & 0xFF)
    bench.write(twin.DAC_HI, preset >> 8)
    bench.write(twin.CTRL, 3)
    ring = Ring(bench, null)
    ring.step()
    assert bench.out.state == twin.TRACK
    return bench, ring


def test_lock_after_a_good_window():
    bench, ring = preset_track()
    final = ring.run_until(lambda out: out.gear)
    ring.run_until(lambda out: out.lock_flag)
    # the window is the 128 edges after the one that changed the gear
    assert bench.edge - final == 128
    assert bench.read(twin.STATUS) & 0x80 and bench.read(twin.EVENTS) == 0


def test_window_with_one_sign_does_not_lock():
    bench, ring = preset_track(null=500, preset=504)
    ring.run_until(lambda out: out.gear)
    ring.force_early = False
    bench.early = 0
    for _ in range(3 * twin.LOCK_WINDOW):
        ring.step()
    assert not bench.out.lock_flag and bench.out.state == twin.TRACK


def locked():
    bench, ring = preset_track()
    ring.run_until(lambda out: out.lock_flag)
    return bench, ring


def test_loss_by_slip():
    bench, ring = locked()
    ring.force_valid = False
    ring.step()
    ring.step()
    out = bench.out
    assert out.lock_flag == 0 and bench.read(twin.EVENTS) == twin.EVENT_LOST | twin.EVENT_SLIP
    # the preset path enters tracking again from the presets
    assert out.state == twin.TRACK and out.acc == 504 * 128 + 64 and out.gear == 0 and bench.twin.attempts == 0
    bench.write(twin.EVENTS, 0x3)
    assert bench.read(twin.EVENTS) == 0


def test_loss_by_dac_end():
    bench, ring = locked()
    bench.write(twin.GAIN, 0x67)
    ring.force_early = True
    bench.early = 1
    start = ring.run_until(lambda out: out.dac == 0)
    assert bench.out.lock_flag
    edge = ring.run_until(lambda out: not out.lock_flag)
    # 64 edges at code 0, counted from the first edge that sees it
    assert edge - start == 64
    assert bench.read(twin.EVENTS) == twin.EVENT_LOST | twin.EVENT_END


def test_loss_by_missing_reference():
    bench, ring = locked()
    ring.step(ref_missing_sync=1)
    assert bench.out.lock_flag == 0 and bench.read(twin.EVENTS) == twin.EVENT_LOST | twin.EVENT_REFERENCE


def test_missing_reference_in_acquisition_is_ignored():
    bench, ring = preset_track()
    for _ in range(twin.PULL_IN_WAIT + 4):
        ring.step()
    assert bench.out.gear == 0
    ring.step(ref_missing_sync=1)
    assert bench.out.state == twin.TRACK and bench.twin.attempts == 0


def test_second_acquisition_failure_raises_cal_fail():
    bench, ring = preset_track(null=5000, preset=1020)
    first = ring.run_until(lambda out: bench.twin.attempts == 1)
    # re-entered from the presets after the second alignment's 200 counts
    assert bench.out.state == twin.TRACK and bench.out.dac == 1020 and bench.read(twin.STATUS) & 0x08
    second = ring.run_until(lambda out: out.cal_fail)
    # from the entry edge: PULL_IN_WAIT + 1 pulses of wait (13), 200 counts, 2 of holdoff and 200 counts
    span = twin.PULL_IN_WAIT + 1 + 200 + 2 + 200
    assert span == 415 and first == 6 + span and second - first == span
    out = bench.out
    assert (out.state, out.dac, out.band, out.inj_en, out.lock_flag) == (twin.FAIL, 512, 16, 0, 0)


def test_pinned_end_after_one_reversal_fails_twice():
    # early all the way down to code 0, one late decision, then early again: the hold completes at the
    # end, and with one held reversal to end the gear the final gear starts pinned there
    bench, ring = preset_track(null=-1000, preset=40, acq_reversals=1)
    ring.run_until(lambda out: out.dac == 0)
    ring.force_early = False
    ring.step()
    ring.force_early = True
    ring.run_until(lambda out: out.gear)
    assert bench.out.dac == 0
    ring.run_until(lambda out: bench.twin.attempts == 1)
    assert bench.out.state == twin.TRACK and bench.out.dac == 40 and bench.read(twin.EVENTS) == 0
    ring.force_early = None
    ring.run_until(lambda out: out.dac == 0)
    ring.force_early = False
    ring.step()
    ring.force_early = True
    ring.run_until(lambda out: out.cal_fail)
    assert bench.out.state == twin.FAIL


def test_pinned_end_after_one_reversal_stays_in_acquisition():
    # with the default two held reversals, the reversal held at code 0 is the first: the run goes on
    # early, no second reversal comes, and the acquisition watchdog fails the attempt twice
    bench, ring = preset_track(null=-1000, preset=40)
    ring.run_until(lambda out: out.dac == 0)
    ring.force_early = False
    ring.step()
    ring.force_early = True
    ring.run_until(lambda out: bench.twin.reversals_held == 1)
    assert bench.out.dac == 0 and bench.out.gear == 0
    ring.run_until(lambda out: bench.twin.attempts == 1)
    assert bench.out.gear == 0 and bench.read(twin.STATUS) & 0x08
    ring.force_early = None
    ring.run_until(lambda out: out.cal_fail)
    assert bench.out.state == twin.FAIL


def test_two_held_reversals_end_the_acquisition():
    bench, ring = preset_track(null=500, preset=560)
    ring.run_until(lambda out: bench.twin.reversals_held == 1)
    assert bench.out.gear == 0
    first = bench.edge
    ring.run_until(lambda out: out.gear)
    assert bench.edge > first and bench.twin.reversals_held == 1
    # one held reversal is enough when the logic is built for one
    bench, ring = preset_track(null=500, preset=560, acq_reversals=1)
    ring.run_until(lambda out: out.gear)
    assert bench.twin.reversals_held == 0


def test_sequencer_path_searches_again_after_a_failure():
    counts = ring_counts()
    bench = Bench(counts)
    bench.run_until(lambda out: out.state == twin.TRACK)
    ring = Ring(bench, null=-1000)
    windows = len(bench.windows)
    ring.run_until(lambda out: out.state != twin.TRACK)
    # a failed attempt goes straight back to the band search, without the regulator wait
    assert bench.out.state == twin.BAND and bench.out.band == 16 and bench.out.dac == 512
    assert bench.twin.attempts == 1 and bench.out.inj_en == 0
    ring.run_until(lambda out: out.state == twin.TRACK)
    assert len(bench.windows) == windows + 7
    ring.run_until(lambda out: out.state != twin.TRACK)
    assert bench.out.state == twin.FAIL and bench.out.band == 15 and bench.out.cal_fail


def test_restart_clears_fail_and_attempts():
    bench, ring = preset_track(null=5000, preset=1020)
    ring.run_until(lambda out: out.cal_fail)
    bench.write(twin.BAND_PRESET, 3)
    bench.step()
    assert bench.out.state == twin.TRACK and bench.out.cal_fail == 0 and bench.twin.attempts == 0
    assert bench.out.band == 3 and bench.read(twin.STATUS) & 0x08 == 0


# COUNTER MODEL

def test_frequency_count_of_a_known_clock():
    ref_edges = [k * T_REF for k in range(60)]
    div4 = [1e-9 + k * 5e-9 for k in range(1000)]     # 200 MHz
    count, ready = twin.frequency_count(div4, ref_edges, 10, 16)
    assert count == 64
    # the gate falls at edge 26 (520 ns), the first div4 edge after it is 521 ns, the toggle two
    # edges later at 531 ns, captured at edge 27, synchronised at 28, seen at 29
    assert ready == 29


def test_frequency_count_edge_on_the_gate_takes_the_old_level():
    ref_edges = [k * T_REF for k in range(60)]
    div4 = [k * 10e-9 for k in range(1000)]
    count, _ = twin.frequency_count(div4, ref_edges, 10, 16)
    # edges at 200 ns (the gate's own edge) is not counted, the one at 520 ns is
    assert count == 32


def test_frequency_count_saturates_and_stops():
    ref_edges = [k * T_REF for k in range(200)]
    fast = [k * 1e-9 for k in range(10000)]
    assert twin.frequency_count(fast, ref_edges, 10, 64)[0] == 1023
    assert twin.frequency_count([], ref_edges, 10, 16) == (0, None)
    assert twin.frequency_count([1e-9, 2e-9], ref_edges, 10, 16) == (0, None)
    with pytest.raises(ValueError):
        twin.frequency_count(fast, ref_edges, 190, 16)


def test_inputs_from_a_mapping():
    first = Twin()
    second = Twin()
    assert first.step({"rst_n": 0}) == second.step(Inputs(rst_n=0))


def test_bad_parameter_is_refused():
    with pytest.raises(ValueError):
        Twin(band_settle=0)
