import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import deck  # noqa: E402
import loop  # noqa: E402
from deck import BenchError  # noqa: E402

T_REF = loop.T_REF
N = 16
T0 = T_REF / N
VDD = 1.8

# Mid-code frequencies in MHz, the mean of each band's ends in the ring bench of the sign-off run of f8e64ff
RING_BANDS = {
    "tt": [427.4, 452.2, 476.2, 501.3, 525.1, 550.2, 574.4, 599.5, 622.1, 646.9, 670.7, 695.2, 718.3, 742.3, 765.3,
           788.8, 810.9, 833.8, 855.7, 877.9, 899.0, 920.6, 941.3, 962.2, 981.2, 1001.5, 1021.0, 1040.6, 1059.3,
           1078.3, 1096.7, 1115.0],
    "ss": [328.9, 347.0, 364.6, 382.6, 399.3, 417.2, 434.3, 451.9, 466.9, 484.2, 500.7, 517.5, 533.0, 549.5, 565.1,
           581.1, 596.1, 611.6, 626.5, 641.5, 655.6, 670.2, 684.2, 698.4, 710.8, 724.6, 737.8, 751.2, 763.8, 776.8,
           789.3, 801.9],
    "ff": [556.0, 588.1, 619.4, 652.1, 683.9, 717.2, 749.6, 783.4, 815.0, 848.9, 881.7, 915.7, 948.3, 982.1, 1014.6,
           1048.0, 1080.4, 1113.3, 1145.0, 1177.3, 1208.2, 1239.7, 1270.0, 1300.7, 1329.2, 1358.9, 1387.6, 1416.5,
           1444.3, 1472.2, 1498.8, 1526.1],
}


# BAND SEARCH

def binary_rule(table, target):
    """The band table's rule as a binary search over every band: the nearer of the two that bracket."""
    low, high = 0, deck.BANDS - 1
    while low < high:
        middle = (low + high) // 2
        if table[middle] < target:
            low = middle + 1
        else:
            high = middle
    return min([b for b in (low - 1, low) if b >= 0], key=lambda b: abs(table[b] - target))


def search(table, target, corner, errors=None):
    """nearest_band on a table in Hz; errors (relative, by band) stand in for the probes' own error."""
    calls = []

    def measure(band, full):
        calls.append((band, full))
        return table[band] * (1 if full or errors is None else 1 + errors[band])

    guess, step = deck.band_guess(corner, target)
    return deck.nearest_band(measure, target, guess, step), calls


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("n", range(12, 17))
def test_search_agrees_with_the_binary_rule_on_the_ring_bands(corner, n):
    table = [f * 1e6 for f in RING_BANDS[corner]]
    band, calls = search(table, n * deck.F_REF, corner)
    assert band == binary_rule(table, n * deck.F_REF)
    # the binary search took 5 or 6 decks; full decks come only in a near tie
    assert len([b for b, full in calls if not full]) <= 3
    distance = sorted(abs(f - n * deck.F_REF) for f in table)
    assert not any(full for _, full in calls) or distance[1] - distance[0] < 2 * deck.PROBE_TOLERANCE * n * deck.F_REF


def test_search_agrees_with_the_binary_rule_on_random_bands():
    generator = random.Random(7)
    for _ in range(3000):
        start, step, bend = generator.uniform(250, 700), generator.uniform(10, 40), generator.uniform(-0.3, 0.3)
        table = [1e6 * (start + b * step + bend * b * b) for b in range(deck.BANDS)]
        if any(upper < 1.012 * lower for lower, upper in zip(table, table[1:])):
            continue
        target = generator.uniform(500e6, 900e6)
        errors = [generator.uniform(-1, 1) * deck.PROBE_TOLERANCE for _ in table]
        band, calls = search(table, target, generator.choice(["tt", "ss", "ff", "nokit"]), errors)
        assert band == binary_rule(table, target), (table, target)
        assert len(calls) <= deck.BANDS


@pytest.mark.parametrize("target, band", [(300e6, 0), (1200e6, 31)])
def test_search_outside_the_table(target, band):
    table = [1e6 * f for f in RING_BANDS["tt"]]
    assert search(table, target, "tt")[0] == band


@pytest.mark.parametrize("share", [0.49, 0.51])
def test_a_near_tie_goes_to_the_full_decks(share):
    """Probes that read the tie the wrong way round; the full decks decide, in both orders."""
    table = [1e6 * (400 + 20 * b) for b in range(deck.BANDS)]
    target = table[15] + share * (table[16] - table[15])
    errors = [0.0] * deck.BANDS
    errors[15], errors[16] = (0.002, 0.002) if share < 0.5 else (-0.002, -0.002)
    band, calls = search(table, target, "tt", errors)
    assert band == (15 if share < 0.5 else 16)
    assert sorted(b for b, full in calls if full) == [15, 16]


def test_a_clear_choice_runs_no_full_deck():
    table = [1e6 * (400 + 20 * b) for b in range(deck.BANDS)]
    _, calls = search(table, table[15] + 2e6, "tt")
    assert not any(full for _, full in calls)


def test_search_refuses_a_band_table_that_falls():
    table = [1e6 * (1000 - 20 * b) for b in range(deck.BANDS)]
    with pytest.raises(BenchError, match="rise"):
        search(table, 800e6, "tt")


def test_band_guess_at_the_listed_corners():
    assert deck.band_guess("tt", 800e6)[0] == 16
    assert deck.band_guess("ss", 800e6)[0] == 31
    assert deck.band_guess("ff", 800e6)[0] == 8
    assert deck.band_guess("nokit", 800e6) == deck.band_guess("tt", 800e6)


# NULL

def fake_ring(monkeypatch, low_hz, high_hz, bend_hz=0.0):
    """A band of the table that spans low_hz to high_hz over the DAC, bowed by bend_hz at mid code; every
    other band 20 MHz apart at mid code."""
    runs = []

    def free_running(cfg, band, code, tag, stop=deck.FREE_STOP):
        runs.append((tag, stop))
        x = code / (deck.CODES - 1)
        return low_hz + (band - 16) * 20e6 + x * (high_hz - low_hz) + bend_hz * 4 * x * (1 - x)

    monkeypatch.setattr(deck, "free_running", free_running)
    return runs


def test_null_on_a_straight_band(monkeypatch):
    runs = fake_ring(monkeypatch, 780e6, 820e6)
    null = deck.find_null({"corner": "tt"}, 16)
    assert null["band"] == 16
    assert null["code"] == 512 and null["code_exact"] == pytest.approx(1023 / 2)
    assert null["lsb_hz"] == pytest.approx(40e6 / 1023)
    # two probes at a third of the length, then both ends and one correction at full length
    assert [stop for _, stop in runs] == [deck.PROBE_STOP] * 2 + [deck.FREE_STOP] * 3
    assert [tag for tag, _ in runs][2:] == ["b16_lo", "b16_hi", "b16_null"]


def test_null_corrects_along_a_bowed_band(monkeypatch):
    # the straight line gives code 767, where the bow adds 1.491 MHz; one correction at the band's mean
    # slope of 40 MHz over 1023 codes takes off 38.13 codes
    fake_ring(monkeypatch, 770e6, 810e6, bend_hz=2e6)
    null = deck.find_null({"corner": "tt"}, 16)
    assert null["code_exact"] == pytest.approx(728.87, abs=0.02)
    assert null["code"] == 729


def test_null_refuses_a_band_that_misses_the_target(monkeypatch):
    fake_ring(monkeypatch, 801e6, 841e6)
    monkeypatch.setattr(deck, "nearest_band", lambda *args: 16)
    with pytest.raises(BenchError, match="misses"):
        deck.find_null({"corner": "tt"}, 16)


# RIPPLE DECK

def clock_wave(deviation, stop, step=2e-12):
    """A CLK_OUT whose rising mid-rail crossings sit at k T0 + deviation(k T0)."""
    t = np.arange(0.0, stop, step)
    shifted = t - deviation(t)
    return {"time": t, "v(clk_out)": VDD / 2 * (1 + np.sin(2 * np.pi * shifted / T0))}


def ripple_cfg(frequency=5e6):
    return {"period": T0, "vdd": VDD, "ripple": (10e-3, frequency)}


def run_stop(frequency=5e6):
    return (loop.RIPPLE_SETTLE_CYCLES + np.ceil(loop.F_REF / frequency) + 1) * T_REF


def test_ripple_drift_of_a_settled_clock_is_zero():
    wave = clock_wave(lambda t: 6e-12 * np.sin(2 * np.pi * 5e6 * t), run_stop())
    figures = loop.measure_ripple(ripple_cfg(), wave)
    assert figures["jitter_pp_ps"] == pytest.approx(12, abs=0.2)
    assert figures["drift_ps"] == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_drift_within_the_bound_keeps_its_sign(sign):
    # 0.15 ps a reference cycle on top of the ripple: 1.5 ps over the 10-cycle window
    wave = clock_wave(lambda t: 6e-12 * np.sin(2 * np.pi * 5e6 * t) + sign * 0.15e-12 * t / T_REF, run_stop())
    figures = loop.measure_ripple(ripple_cfg(), wave)
    assert figures["drift_ps"] == pytest.approx(sign * 1.5, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_of_a_clock_still_pulling_in_is_refused(sign):
    # 0.25 ps a reference cycle: 2.5 ps over the window, past the 2 ps bound either way
    wave = clock_wave(lambda t: 6e-12 * np.sin(2 * np.pi * 5e6 * t) + sign * 0.25e-12 * t / T_REF, run_stop())
    with pytest.raises(BenchError, match="drifted [+-]2.50 ps"):
        loop.measure_ripple(ripple_cfg(), wave)


def test_ripple_without_a_whole_number_of_periods_is_refused():
    wave = clock_wave(lambda t: 6e-12 * np.sin(2 * np.pi * 3e6 * t), run_stop(3e6))
    with pytest.raises(BenchError, match="17 reference cycles holds 1.020 ripple periods"):
        loop.measure_ripple(ripple_cfg(3e6), wave)


def test_ripple_run_that_ends_with_the_window_fails():
    stop = (loop.RIPPLE_SETTLE_CYCLES + 10.2) * T_REF
    with pytest.raises(BenchError, match="past the window"):
        loop.measure_ripple(ripple_cfg(), clock_wave(lambda t: 0 * t, stop))


def test_ripple_missing_edges_after_the_window_fail():
    gap = (loop.RIPPLE_SETTLE_CYCLES + 10.5) * T_REF
    wave = clock_wave(lambda t: 0 * t, run_stop() + T_REF)
    wave["v(clk_out)"][(wave["time"] > gap) & (wave["time"] < gap + 2 * T0)] = 0.0
    with pytest.raises(BenchError, match="one period apart"):
        loop.measure_ripple(ripple_cfg(), wave)


def test_ripple_bench_runs_static_codes_without_the_logic(tmp_path, monkeypatch):
    (tmp_path / "kit_inv.spice").write_text("* kit inverter\n")
    cfg = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
           "corner": "ss", "vdd": 1.71, "vref": 1.2}
    monkeypatch.setenv("N", "16")
    monkeypatch.delenv("RIPPLE", raising=False)
    monkeypatch.setattr(deck, "find_null", lambda cfg, n: {"band": 31, "code": 722})
    texts = {}
    monkeypatch.setattr(deck, "run", lambda path, text: texts.setdefault(path.name, text))
    monkeypatch.setattr(deck, "read", lambda path, columns: clock_wave(lambda t: 0 * t, run_stop()))
    figures = loop.ripple_bench(cfg)
    text = texts["ripple.sp"]
    assert "d_cosim" not in text and "d_source" not in text
    assert "vdd vdd 0 sin(1.71 0.01 5000000.0)" in text
    # injection on and the regulator enabled through their kit inverters, one align request
    assert "vlinj_a linj_a 0 0\n" in text and "vlldo_en_a lldo_en_a 0 0\n" in text
    assert "vlalign_a lalign_a 0 pwl(" in text
    # band 31 and code 722 = 1011010010b, N = 16
    assert "vlb4_a lb4_a 0 0\n" in text and "vld0_a ld0_a 0 1.71\n" in text and "vld1_a ld1_a 0 0\n" in text
    assert "vln4_a ln4_a 0 0\n" in text and "vln0_a ln0_a 0 1.71\n" in text
    stop = float(text.split("\ntran ")[1].split()[1])
    assert stop == pytest.approx((loop.RIPPLE_SETTLE_CYCLES + 11) * T_REF)
    assert figures["band"] == 31 and figures["code"] == 722
    assert figures["jitter_pp_ps"] == pytest.approx(0, abs=0.05)
    # started in lock: the reference's first edge at the corner's trimmed delay
    first = loop.REF_DELAY + loop.LOCK_TRIM_PS["ss"] * 1e-12
    assert f"{first:.6e} 0 {first + 1e-9:.6e} 1.71" in text
    align = first + loop.ALIGN_AT_CYCLES * T_REF
    assert f"vlalign_a lalign_a 0 pwl(0 1.71 {align:.4e} 1.71 {align + 30e-12:.4e} 0 " in text


def test_ripple_bench_refuses_a_bad_ripple(tmp_path, monkeypatch):
    monkeypatch.setenv("RIPPLE", "10m@50meg")
    with pytest.raises(BenchError, match="RIPPLE"):
        loop.ripple_bench({"dir": tmp_path, "corner": "tt", "vdd": 1.8})
