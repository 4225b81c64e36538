import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402


def frequency(band, code):
    """Bands 3 % apart from 500 MHz, each 0.004 % a code of its code-0 frequency, band 7 twice as steep."""
    step = 8e-5 if band == 7 else 4e-5
    return 500e6 * 1.03 ** band * (1 + step * code)


def fake_runs(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None, processes=4):
    waves = {}
    for label, alters, _ in runs:
        bits = {match[0] + match[1]: float(match[2]) > 0
                for match in re.findall(r"alter v([bd])(\d+) dc = (\S+)", " ".join(alters))}
        band = sum(1 << k for k in range(5) if bits.get(f"b{k}"))
        code = sum(1 << k for k in range(10) if bits.get(f"d{k}"))
        waves[label] = {"f": frequency(band, code), "swing": 0.4, "current": 1e-3, "vreg": 1.5}
    return waves


def test_ring_bench_prints_the_step_of_every_band(monkeypatch):
    monkeypatch.setattr(ring, "run_shared", fake_runs)
    figures = ring.bench({"vdd": 1.8})
    for band in range(ring.BANDS):
        low, high = frequency(band, 0), frequency(band, 1023)
        assert figures[f"lsb_pct_b{band:02d}"] == pytest.approx((high - low) / (0.5 * (high + low)) / 1023 * 100)
    # 0.004 % of the code-0 frequency over the band's middle, 1.0205 and 1.0409 times it at bands 0 and 7
    assert figures["lsb_pct_b00"] == pytest.approx(0.004 / 1.02046, rel=1e-4)
    assert figures["lsb_pct_b07"] == pytest.approx(0.008 / 1.04092, rel=1e-4)
    assert figures["lsb_pct_b07"] > 1.8 * figures["lsb_pct_b06"]
