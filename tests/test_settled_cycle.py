import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from model import lock, loop  # noqa: E402
from model.loop import T_REF  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

N = 16
PERIOD = 1 / (N * 50e6)
PS = 1e-12
FLAG = 500
LENGTH = FLAG + lock.RUN_AFTER_FLAG + 1


def finished_run(phases, flag=FLAG):
    result = lock.Run(N, 0, 0.0, period=PERIOD)
    result.phases = list(phases)
    result.times = [k * T_REF for k in range(len(phases))]
    result.flag_cycle = flag
    return result


def settling(last_outside, final=30 * PS, length=LENGTH):
    """Phase 40 ps off its final value up to and including last_outside, then 2 ps off."""
    return [final + (40 * PS if k <= last_outside else 2 * PS) for k in range(length)]


# KNOWN ANSWERS
@pytest.mark.parametrize("last_outside", [120, 600])
def test_settled_from_the_pulse_after_the_last_one_outside(last_outside):
    result = finished_run(settling(last_outside))
    assert lock.settled_cycle(result) == last_outside + 1
    result.lock_cycle = lock.settled_cycle(result)
    assert result.lock_us == pytest.approx((last_outside + 2) * T_REF * 1e6)


def test_a_phase_across_the_period_wrap_is_settled():
    # 1 ps before the period's end is 2 ps from a final value 1 ps after its start
    phases = [PERIOD - PS if k % 2 else PS for k in range(LENGTH)]
    assert lock.settled_cycle(finished_run(phases)) == 0


# RUNS THAT END UNSETTLED
def test_a_run_whose_last_pulse_is_outside_is_not_settled():
    phases = settling(-1)
    phases[-1] += 40 * PS
    result = finished_run(phases)
    assert lock.settled_cycle(result) is None
    result.lock_cycle = lock.settled_cycle(result)
    assert result.lock_us == lock.NO_LOCK_US


@pytest.mark.parametrize("from_end", [2, lock.SETTLED_CYCLES])
def test_a_pulse_outside_within_the_final_window_is_not_settled(from_end):
    phases = settling(-1)
    phases[-from_end] -= 40 * PS
    assert lock.settled_cycle(finished_run(phases)) is None


def test_the_pulse_just_ahead_of_the_final_window_still_settles():
    last = LENGTH - lock.SETTLED_CYCLES - 1
    assert lock.settled_cycle(finished_run(settling(last))) == last + 1


def test_a_run_without_the_flag_or_without_pulses_is_not_settled():
    assert lock.settled_cycle(finished_run(settling(-1), flag=None)) is None
    phases = settling(-1)
    phases[-5] = math.nan
    assert lock.settled_cycle(finished_run(phases)) is None
    # the run stopped before the final window after the flag was complete
    assert lock.settled_cycle(finished_run(settling(-1, length=FLAG + 10))) is None


def test_a_run_that_ends_unsettled_fails_the_lock_row():
    """A closed loop whose phase still walks at its end prints the no-lock value."""
    plant = loop.PlantParameters.from_json(json.loads((ROOT / "tests/cases/logic/plant_tt.json").read_text()))

    def walking(cycle):
        # a drift that grows every cycle from the flag on, which the pull and the final gear cannot follow
        return 0.5 * PS * cycle / PERIOD, T_REF

    result = lock.run(plant, N, 0, 0.0, disturbance=walking)
    assert result.flag_cycle is not None
    assert result.lock_cycle is None
    assert result.lock_us == lock.NO_LOCK_US
