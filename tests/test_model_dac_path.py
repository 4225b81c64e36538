import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # bare pytest does not add the root

from model import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model_loop import parameters, sine_pull  # noqa: E402


def test_wrong_way_first_share_moves_the_first_cycle_back():
    # the filtered part's mean over the first cycle is 100 (1 - tau (1 - exp(-1 / tau)))
    tau, direct = 4.0, -0.2
    lag = loop.DacLag(0.0, tau, code=0, direct=direct)
    first = lag.step(100)
    filtered = 100 * (1 - tau * (1 - np.exp(-1 / tau)))
    assert first == pytest.approx(direct * 100 + (1 - direct) * filtered, rel=1e-9)
    assert first < 0
    later = [lag.step(100) for _ in range(40)]
    assert later[-1] == pytest.approx(100, rel=1e-3)


def test_wrong_way_share_against_right_way_in_both_orders():
    wrong, right = loop.DacLag(0.0, 2.0, 0, direct=-0.3), loop.DacLag(0.0, 2.0, 0, direct=0.3)
    assert wrong.step(100) < right.step(100)
    down = loop.DacLag(0.0, 2.0, 100, direct=-0.3)
    assert down.step(0) > 100


def test_plant_runs_the_wrong_way_after_a_code_step():
    params = parameters(*sine_pull(0.05), delay=0.0, tau=3.0, direct=-0.4)
    plant = loop.Plant(params, 16, dac=512)
    plant.step(16, 512, 0, 0)
    before = plant.frequency_hz
    plant.step(16, 600, 0, 0)
    assert plant.frequency_hz < before
    for _ in range(40):
        plant.step(16, 600, 0, 0)
    assert plant.frequency_hz > before


def test_parameter_file_takes_a_negative_first_share(tmp_path):
    good = parameters(*sine_pull(0.05), tau=2.4, direct=-0.25).to_json("test")
    path = tmp_path / "plant.json"
    path.write_text(json.dumps(good))
    assert loop.PlantParameters.load(path).dac_lag["direct_share"] == -0.25
    for share in (-1.5, 1.5, "x"):
        path.write_text(json.dumps({**good, "dac_lag": {**good["dac_lag"], "direct_share": share}}))
        with pytest.raises(loop.ParameterError):
            loop.PlantParameters.load(path)
    with pytest.raises(loop.ParameterError):
        loop.DacLag(0.0, 2.0, direct=-1.2)
