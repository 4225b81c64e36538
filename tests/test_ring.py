import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from deck import BenchError  # noqa: E402

MHZ = 1e6

# two bands 40 MHz wide, the second 24 MHz above the first
LINES = {15: (768 * MHZ, 808 * MHZ), 16: (792 * MHZ, 832 * MHZ)}


# SETTLE POINT

def test_settle_point_takes_the_nearest_mid_code():
    # mid codes at 788.02 and 812.02 MHz: 800 MHz is 11.98 from the first and 12.02 from the second
    band, code = ring.settle_point(LINES, 16)
    assert band == 15
    assert code == round((800 - 768) / 40 * 1023)


def test_settle_point_either_order_of_bands():
    lines = {16: LINES[16], 15: LINES[15]}
    assert ring.settle_point(lines, 16) == ring.settle_point(LINES, 16)
    shifted = {15: LINES[15], 16: (791 * MHZ, 831 * MHZ)}
    assert ring.settle_point(shifted, 16)[0] == 16


def test_settle_point_code_on_the_line():
    lines = {3: (590 * MHZ, 620 * MHZ)}
    assert ring.settle_point(lines, 12) == (3, 341)
    # a target past the end of the band holds the end code
    assert ring.settle_point({3: (560 * MHZ, 590 * MHZ)}, 12) == (3, 1023)


def test_settle_point_rejects_a_falling_band_and_no_bands():
    with pytest.raises(BenchError):
        ring.settle_point({3: (620 * MHZ, 590 * MHZ)}, 12)
    with pytest.raises(BenchError):
        ring.settle_point({}, 12)


# SLOPE

def test_slope_codes_stay_inside_the_dac():
    assert ring.slope_codes(500) == (492, 508)
    assert ring.slope_codes(3) == (0, 16)
    assert ring.slope_codes(1020) == (1007, 1023)


def test_lsb_share_known_answer():
    # 0.8 MHz over 16 codes around 800 MHz is 0.00625 % a code
    assert ring.lsb_share(799.6 * MHZ, 800.4 * MHZ, 16) == pytest.approx(0.00625)
    assert ring.lsb_share(799.6 * MHZ, 800.4 * MHZ, 8) == pytest.approx(0.0125)


def test_lsb_share_rejects_a_falling_or_missing_step():
    with pytest.raises(BenchError):
        ring.lsb_share(800.4 * MHZ, 799.6 * MHZ, 16)
    with pytest.raises(BenchError):
        ring.lsb_share(800 * MHZ, 800 * MHZ, 16)
    with pytest.raises(BenchError):
        ring.lsb_share(799.6 * MHZ, 800.4 * MHZ, 0)


def test_alter_bits_kit_drive_inverts():
    plain = ring.alter_bits("d", 3, 0b101, 1.8)
    kit = ring.alter_bits("d", 3, 0b101, 1.8, kit_drive=True)
    assert plain == ["alter vd0 dc = 1.8", "alter vd1 dc = 0", "alter vd2 dc = 1.8"]
    assert kit == ["alter vd0_a dc = 0", "alter vd1_a dc = 1.8", "alter vd2_a dc = 0"]


def test_run_shared_deals_every_run_to_one_session(monkeypatch):
    sessions = {}

    def fake_batch(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None, hold_vbp=False):
        sessions[name] = [label for label, _, _ in runs]
        return {label: {"f": guess} for label, _, guess in runs}

    monkeypatch.setattr(ring, "run_batch", fake_batch)
    runs = [(f"r{k}", [], 1e9 + k) for k in range(10)]
    waves = ring.run_shared({}, "bands", runs, processes=4)
    assert waves == {f"r{k}": {"f": 1e9 + k} for k in range(10)}
    assert sorted(sessions) == ["bands_0", "bands_1", "bands_2", "bands_3"]
    assert sorted(label for labels in sessions.values() for label in labels) == sorted(waves)


def test_run_shared_keeps_a_lone_run_in_one_named_session(monkeypatch):
    names = []
    monkeypatch.setattr(ring, "run_batch", lambda cfg, name, runs, *rest: names.append(name) or {})
    ring.run_shared({}, "ends", [("end_lo", [], 7e8)])
    assert names == ["ends"]
