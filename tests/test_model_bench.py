import importlib.util
import sys
from concurrent.futures import Future
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))  # the model package, ahead of benches/model.py

from model import loop  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def ring(band, code):
    """Bands 3 % apart, band 16 at 800 MHz at mid code, 0.005 % a code."""
    return 800e6 * (1 + 0.03 * (band - 16)) * (1 + 5e-5 * (code - 512))


@pytest.fixture
def measured(monkeypatch):
    points = []

    def fake(cfg, table, wanted, name):
        points.extend(wanted)
        for band, code in wanted:
            table.add(band, code, ring(band, code))
        return [ring(band, code) for band, code in wanted]

    monkeypatch.setattr(bench, "measure_points", fake)
    return points


def search_parameters():
    table = loop.RingTable(measure=bench.missing)
    lag = {"delay_cycles": 0.0, "tau_cycles": 1.0, "direct_share": 0.0}
    return loop.PlantParameters("tt", None, lag, 0.0, None, table=table)


def test_search_measures_only_what_the_sequencer_visits(measured):
    entries = bench.search({}, search_parameters())
    assert set(entries) == set(loop.N_RANGE)
    ends = {(band, code) for band, code in measured if code != 512}
    assert ends == {(band, code) for band, _ in entries.values() for code in (0, 1023)}
    assert all(code == 512 for band, code in set(measured) - ends)
    assert len(measured) == len(set(measured))
    # band 16 holds 800 MHz at mid code
    assert entries[16][0] == 16


def test_settle_points_take_the_slope_either_side(measured):
    parameters = search_parameters()
    entries = bench.search({}, parameters)
    settle = bench.settle_points({}, parameters.table, entries)
    for n, point in settle.items():
        # 0.005 % of the mid-code frequency, as a share of the frequency where it settles
        assert point["lsb_pct"] == pytest.approx(0.005 / (1 + 5e-5 * (point["code"] - 512)), rel=1e-3)
        assert ring(point["band"], point["code"]) == pytest.approx(n * 50e6, rel=1e-6)


def test_missing_point_names_itself():
    with pytest.raises(bench.Missing) as raised:
        loop.RingTable(measure=bench.missing).require(7, 0)
    assert raised.value.point == (7, 0)


def test_without_a_jitter_estimate_the_lock_rows_stay_and_the_bandwidth_goes():
    """A loop that loses its pulses under the estimated noise leaves the jitter and tracking bandwidth
    rows without a figure, and the lock rows still printed."""
    import json
    plant = loop.PlantParameters.from_json(json.loads((ROOT / "tests/cases/logic/plant_tt.json").read_text()))
    figures = bench.model_figures(plant, timing_noise=None)
    assert "lock_flag_us" in figures and "lock_us" in figures
    assert not any(name.startswith("track_bw_khz") for name in figures)


def failed(error):
    future = Future()
    future.set_exception(error)
    return future


def done(value):
    future = Future()
    future.set_result(value)
    return future


@pytest.mark.parametrize("error", [bench.BenchError("23 output path crossings need a longer plain run"),
                                   bench.jitter.NoiseError("a density must be finite and not negative"),
                                   bench.jitter.LoopLostError("the loop slipped 2 times under noise"),
                                   IndexError("index 2500 is out of bounds")])
def test_any_failure_of_the_estimate_leaves_no_jitter_figure(capsys, error):
    figures, detector = bench.estimate_jitter({}, None, 12, failed(error), done({}))
    assert (figures, detector) == ({}, None)
    logged = capsys.readouterr().err
    assert "N = 12" in logged and str(error) in logged
    # an error that is not the bench's own keeps its traceback
    assert ("Traceback" in logged) == isinstance(error, IndexError)


def test_a_failed_reference_deck_leaves_no_jitter_figure():
    error = bench.BenchError("14 pulses from 5 reference edges")
    assert bench.estimate_jitter({}, None, 16, done({}), failed(error)) == ({}, None)


def test_the_ring_noise_runs_at_the_n_in_use(monkeypatch):
    calls = []
    monkeypatch.setattr(bench.noise, "ring_noise", lambda cfg, band, code, n: calls.append((band, code, n)))
    settle = {12: {"band": 7, "code": 524.6, "lsb_pct": 0.007}, 16: {"band": 16, "code": 451.2, "lsb_pct": 0.005}}
    bench.ring_noise({}, settle, 12)
    bench.ring_noise({}, settle, 16)
    assert calls == [(7, 525, 12), (16, 451, 16)]
    with pytest.raises(bench.BenchError, match="N = 13 has no settle point"):
        bench.ring_noise({}, settle, 13)


@pytest.mark.parametrize("corner, band_16", [("ss", 590e6), ("tt", 803e6), ("ff", 1069e6)])
def test_the_first_guess_measures_band_16_without_a_rerun(corner, band_16):
    """A ring run sized for a guess g holds its 14 cycles from 0.66 g and reruns above g."""
    first = bench.guess(loop.RingTable(measure=bench.missing), 16, 512, corner)
    assert 0.66 * first < band_16 < first


# JITTER BY NODE AND FIGURE OF MERIT
def ring_part(nodes=("vreg", "vbn", "vbp", "vfine")):
    import numpy as np
    frequency = np.geomspace(1e4, 1e8, 17)
    voltage = {"vreg": 1e-14, "vbn": 1e-13, "vbp": 4e-12, "vfine": 1e-14}
    return {"frequency": frequency,
            "sensitivity": {"vreg": 0.5, "vbn": -2.0, "vbp": -10.0, "vfine": 1.0},
            "node_groups": {node: {"bias": np.full(17, voltage[node]), "dac": np.full(17, voltage[node] / 4)}
                            for node in nodes},
            "slow_devices": {"m.xbias.xmq3": np.full(17, 1e-5), "m.xbias.xmsw": np.full(17, 2e-5),
                             "m.xdac.xmm6": np.full(17, 5e-5), "m.xldo.xp1": np.full(17, 3e-5)}}


def shaping_inputs():
    import numpy as np
    grid = np.arange(1, 4097) * 50e6 / 8192
    rates = {group: lambda f: np.full_like(np.asarray(f, dtype=float), 1e-10) for group in ("bias", "regulator")}
    increment = 1e-10 * (20e-9) ** 2
    result = {"spectra": {"bias": (grid, np.full_like(grid, increment)), "regulator": (grid, np.full_like(grid, increment)),
                          "dither": (grid, np.zeros_like(grid))},
              "by_source": {"bias": 1e-12, "regulator": 1e-12}}
    return rates, result


def test_node_figures_by_node_and_group():
    rates, result = shaping_inputs()
    figures = bench.node_figures(ring_part(), rates, result)
    # vbp: 4e-12 V^2/Hz at 10 /V against vbn's 1e-13 at 2 /V, 1000 times the power
    assert figures["jitter_bias_node_vbp_ps"] == pytest.approx(1000 ** 0.5 * figures["jitter_bias_node_vbn_ps"])
    # vbn alone, 1e-13 V^2/Hz at 2 /V
    assert figures["jitter_bias_node_vbn_ps"] == pytest.approx(
        1e12 * bench.jitter.shaped_rms(bench.jitter.loop_shaping(result["spectra"], rates["bias"], "bias"),
                                       lambda f: 4e-13 + 0 * f), rel=1e-6)
    # the DAC adds a quarter of the power on every node
    assert figures["jitter_node_vbp_ps"] == pytest.approx(figures["jitter_bias_node_vbp_ps"] * 1.25 ** 0.5)


def test_largest_devices_by_group(capsys):
    rates, result = shaping_inputs()
    bench.node_figures(ring_part(), rates, result)
    lines = {line.split(" group's")[0]: line for line in capsys.readouterr().err.splitlines() if "largest devices" in line}
    # xmsw carries twice xmq3's density, and the regulator's listing holds its own device alone
    assert lines["bias"].index("xmsw") < lines["bias"].index("xmq3") and "xldo" not in lines["bias"]
    assert "m.xldo.xp1" in lines["regulator"] and "xbias" not in lines["regulator"]


def test_node_figures_missing_node_fails():
    rates, result = shaping_inputs()
    with pytest.raises(bench.jitter.NoiseError, match="vfine"):
        bench.node_figures(ring_part(("vreg", "vbn", "vbp")), rates, result)


def test_core_power_either_side_of_the_settle_point(monkeypatch):
    monkeypatch.setattr(bench, "CORE_POWER", {(16, 450): 2.4e-3, (16, 466): 2.6e-3, (16, 0): 1e-3, (15, 458): 9.0})
    assert bench.core_power({"band": 16, "code": 458.0}) == pytest.approx(2.5e-3)
    with pytest.raises(bench.BenchError):
        bench.core_power({"band": 17, "code": 458.0})
    with pytest.raises(bench.BenchError):
        bench.core_power({"band": 16, "code": 500.0})
