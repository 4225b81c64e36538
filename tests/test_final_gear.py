import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import lock, loop, sizing, twin  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
CORNERS = ("tt", "ss", "ff")


def plant(corner):
    return loop.PlantParameters.load(CASES / f"plant_{corner}.json")


# TABLE IN THE TWIN

def test_final_step_known_answers():
    assert twin.final_step(4, 0) == 17
    assert twin.final_step(4, 16) == 17 and twin.final_step(4, 15) == 23
    assert twin.final_step(5, 31) == 50 and twin.final_step(3, 31) == 12
    assert twin.final_step(7, 16) == 136
    # GAIN 0 takes 17 units to 1.06 and 25 to 1.56, both truncated to one unit
    assert twin.final_step(0, 0) == 1 and twin.final_step(0, 31) == 1


def test_final_step_refuses_a_band_or_gain_outside_the_logic():
    for gain, band in ((4, 32), (4, -1), (8, 0), (-1, 0)):
        with pytest.raises(ValueError):
            twin.final_step(gain, band)


def test_rtl_table_is_the_twin_table():
    text = (ROOT / "rtl" / "oshen_tick_track.sv").read_text()
    entries = {int(band): int(value) for band, value in re.findall(r"5'd(\d+):\s+band_step = 6'd(\d+);", text)}
    default = re.findall(r"default:\s+band_step = 6'd(\d+);", text)
    assert sorted(entries) == list(range(31)) and len(default) == 1
    assert [entries[band] for band in range(31)] + [int(default[0])] == list(twin.FINAL_STEP)


def test_final_gear_steps_by_the_band_in_use():
    # preset path at band 3 (20 units) and band 30 (25 units): the same decisions move the accumulator
    # by each band's own step once the gear has changed
    moves = {}
    for band in (3, 30):
        model = twin.Twin(acq_reversals=1)
        model.step(twin.Inputs(rst_n=0))
        for _ in range(2):
            model.step(twin.Inputs())
        for addr, data in ((twin.BAND_PRESET, band), (twin.CTRL, 3)):
            model.step(twin.Inputs(we=1, addr=addr, wdata=data))
        model.step(twin.Inputs())
        model.gear = 1
        model.holdoff = 0
        model.pulse_count = model.pulse_limit
        before = model.acc
        model.step(twin.Inputs(early=1, valid=1))
        moves[band] = before - model.acc
    assert moves == {3: 20, 30: 25}


# SIZING

def ring_lines(step_pct=0.005, bands=loop.BANDS):
    """Figures of a ring whose band b spans 500 x 1.03^b MHz at code 0 up by 1023 x step_pct %."""
    lines = ["# made-up ring", "fmin_mhz = 500"]
    for band in range(bands):
        low = 500 * 1.03 ** band
        lines += [f"f_b{band:02d}_lo_mhz = {low:.6g}", f"f_b{band:02d}_hi_mhz = {low * (1 + 10.23 * step_pct):.6g}"]
    return "\n".join(lines) + "\n"


def test_read_ring_bands_known_answer(tmp_path):
    path = tmp_path / "ring.log"
    path.write_text(ring_lines())
    bands = sizing.read_ring_bands(path)
    assert len(bands) == 32
    assert bands[0] == pytest.approx((500e6, 525.575e6))
    assert bands[31][0] == pytest.approx(500e6 * 1.03 ** 31, rel=1e-5)


def test_read_ring_bands_refuses_missing_and_garbled_input(tmp_path):
    with pytest.raises(loop.ParameterError):
        sizing.read_ring_bands(tmp_path / "none.log")
    short = tmp_path / "short.log"
    short.write_text(ring_lines(bands=31))
    with pytest.raises(loop.ParameterError, match="31"):
        sizing.read_ring_bands(short)
    garbled = tmp_path / "garbled.log"
    garbled.write_text(ring_lines().replace("f_b07_hi_mhz = ", "f_b07_hi_mhz = x"))
    with pytest.raises(loop.ParameterError):
        sizing.read_ring_bands(garbled)
    negative = tmp_path / "negative.log"
    negative.write_text(ring_lines().replace("f_b07_hi_mhz = ", "f_b07_hi_mhz = -"))
    with pytest.raises(loop.ParameterError):
        sizing.read_ring_bands(negative)


def test_band_needs_known_answer():
    # one band holding exactly 800 MHz, 0.005 % a code there; at the plant's own slope the step for
    # 300 kHz at 6 ps is 300 kHz over the bandwidth of one unit
    parameters = plant("tt")
    bands = {16: (800e6 - 511 * 40e3, 800e6 + 512 * 40e3)}
    needs = sizing.band_needs({"tt": bands}, {"tt": parameters})
    assert list(needs) == [16] and len(needs[16]) == 1
    step, corner, n = needs[16][0]
    slope = parameters.curve.slope(loop.Plant(parameters, 16).zero_share())
    unit = 1 / 128 * 0.005e-2 * loop.T_REF * math.sqrt(2 / math.pi) / 6e-12 / slope * loop.F_REF / (2 * math.pi)
    assert (corner, n) == ("tt", 16)
    assert step == pytest.approx(300e3 / unit, rel=1e-6)


def test_band_table_takes_the_middle_and_interpolates():
    needs = {2: [(10.0, "ff", 12)], 6: [(40.0, "tt", 12)], 9: [(16.0, "ss", 13), (22.5625, "tt", 16)]}
    table, wide = sizing.band_table(needs)
    assert table[2] == 10 and table[6] == 40 and table[9] == 19
    # geometric steps between bands 2 and 6, and the end values held beyond the outer bands
    assert table[4] == 20 and table[0] == table[1] == 10 and table[31] == 19
    assert wide == {}
    # the same two needs on one band in either order
    assert sizing.band_table({9: [(22.5625, "tt", 16), (16.0, "ss", 13)]})[0][9] == 19


def test_band_table_names_a_band_that_no_entry_can_hold():
    table, wide = sizing.band_table({5: [(10.0, "ff", 16), (16.0, "tt", 12)]})
    assert set(wide) == {5} and wide[5] == pytest.approx(1.6)
    with pytest.raises(loop.ParameterError):
        sizing.band_table({})


def test_twin_table_is_sized_from_the_committed_ring_figures():
    ring_bands = {corner: sizing.read_ring_bands(CASES / f"ring_bands_{corner}.txt") for corner in CORNERS}
    plants = {corner: plant(corner) for corner in CORNERS}
    table, wide = sizing.band_table(sizing.band_needs(ring_bands, plants))
    assert wide == {}
    assert tuple(table) == twin.FINAL_STEP


# TRACKING BANDWIDTH AT THE SETTLE BAND

@pytest.mark.parametrize("corner", CORNERS)
def test_bandwidth_at_6_ps_within_the_row_at_every_n(corner):
    parameters = plant(corner)
    gain = twin.Twin().gain
    for n in loop.N_RANGE:
        bandwidth = lock.settle_bandwidth(parameters, n, gain, lock.TABLE_NOISE) / 1e3
        assert 240 <= bandwidth <= 360, f"{corner} N = {n}: {bandwidth:.0f} kHz"


def test_settle_bandwidth_uses_the_band_step():
    parameters = plant("ss")
    band = parameters.settle[16]["band"]
    slope = parameters.curve.slope(loop.Plant(parameters, 16).zero_share())
    expected = lock.track_bandwidth(parameters.settle[16]["lsb_pct"], slope, twin.FINAL_STEP[band], 6e-12)
    assert lock.settle_bandwidth(parameters, 16, 4, 6e-12) == pytest.approx(expected)
    assert lock.settle_bandwidth(parameters, 16, 5, 6e-12) == pytest.approx(2 * expected)
    del parameters.settle[16]
    with pytest.raises(ValueError):
        lock.settle_bandwidth(parameters, 16, 4, 6e-12)


# LOCK FLAG

# The latest flag of the sweep at each corner with the logic as built (make model-lock: 12.88, 13.44 and
# 13.36 us at tt, ss and ff), as N, the residual in counts around the aim and the injection-on phase as a
# share of a period. At ss, N = 14 from one count above at phase 0 ties with the case taken here, and at
# ff N = 13 ties with N = 12.
WORST_CASES = {"tt": (15, -1, 0.0), "ss": (15, 1, 4 / 16), "ff": (12, -1, 0.0)}


@pytest.mark.parametrize("corner", CORNERS)
def test_flag_within_the_lock_rows_at_the_worst_case_of_the_sweep(corner):
    n, residual, phase = WORST_CASES[corner]
    result = lock.run(plant(corner), n, residual, phase)
    steps = lock.milestones(result)
    assert result.lock_flag_us <= 15
    assert steps["flag"] - steps["final_gear"] == twin.LOCK_WINDOW
    assert result.lock_us <= 15


@pytest.mark.parametrize("corner", CORNERS)
def test_flag_within_13_5_us_at_the_worst_case_of_the_sweep(corner):
    n, residual, phase = WORST_CASES[corner]
    assert lock.run(plant(corner), n, residual, phase).lock_flag_us <= 13.5


class Held(loop.Plant):
    """A ring that runs at (N + harmonic) / N of its code's frequency, or is kicked by 0.6 of a period
    every `every` pulses, whenever injection is on."""

    def __init__(self, parameters, n, harmonic=0, every=None):
        super().__init__(parameters, n)
        self.held = harmonic
        self.every = every
        self.pulses = 0

    def step(self, band, dac, inj_en, align_req, **keywords):
        self.harmonic = self.held if inj_en else 0
        self.pulses = self.pulses + 1 if inj_en else 0
        if self.every and self.pulses % self.every == 0:
            self.kick += 0.6
        return super().step(band, dac, inj_en, align_req, **keywords)


@pytest.mark.parametrize("corner", CORNERS)
def test_no_flag_on_a_ring_that_slips_within_every_window(corner):
    parameters = plant(corner)
    every = twin.LOCK_WINDOW - 1
    result = lock.run(parameters, 16, 1, 0.0, plant=Held(parameters, 16, every=every), limit=4000)
    assert result.flag_cycle is None and not any(result.flags)
    assert result.searches >= 2
    # the same ring without its slips locks, so the slips alone hold the flag low
    assert lock.run(parameters, 16, 1, 0.0, plant=Held(parameters, 16)).flag_cycle is not None


@pytest.mark.parametrize("corner", CORNERS)
def test_no_flag_at_a_neighbouring_harmonic(corner):
    parameters = plant(corner)
    for harmonic in (-1, 1):
        result = lock.run(parameters, 14, 1, 0.0, plant=Held(parameters, 14, harmonic=harmonic), limit=4000)
        assert result.flag_cycle is None and not any(result.flags)
        assert result.cal_fail and result.searches == 2


def test_table_command_prints_the_twin_table_and_fails_on_bad_input(tmp_path, capsys):
    logs = [f"{corner}={CASES / f'ring_bands_{corner}.txt'}" for corner in CORNERS]
    plants = [str(CASES / f"plant_{corner}.json") for corner in CORNERS]
    assert sizing.main(["--table"] + logs + plants) == 0
    assert "FINAL_STEP = (" + ", ".join(map(str, twin.FINAL_STEP)) + ")" in capsys.readouterr().out
    assert sizing.main(["--table"] + plants) == 2
    assert sizing.main(["--table", f"tt={tmp_path / 'none.log'}"] + plants) == 1
    assert sizing.main(["--table", logs[0], str(tmp_path / "none.json")]) == 1
