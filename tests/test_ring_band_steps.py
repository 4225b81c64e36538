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


def fake_runs(cfg, name, runs, ideal_vreg=False, kit_drive=False, cycles=None, processes=4, hold_vbp=False):
    waves = {}
    for label, alters, _ in runs:
        bits = {match[0] + match[1]: float(match[2]) > 0
                for match in re.findall(r"alter v([bd])(\d+) dc = (\S+)", " ".join(alters))}
        band = sum(1 << k for k in range(5) if bits.get(f"b{k}"))
        code = sum(1 << k for k in range(10) if bits.get(f"d{k}"))
        f = frequency(band, code)
        if hold_vbp:
            # at fixed vbp a larger tail slows the ring by 0.6 of what it gains through vbp
            f = frequency(band, 0) ** 1.6 / f ** 0.6
        waves[label] = {"f": f, "swing": 0.4, "current": 1e-3, "vreg": 1.5, "vbp": 0.5 - 1e-5 * code}
    return waves


PATH = {"step_pct_per_code": 0.005, "delay_cycles": 0.3, "tau_cycles": 3.0, "direct_share": 0.01,
        "wrong_way_share": 0.0, "step_at_ns": 200.0, "codes": (192, 255), "band_settle_cycles": 5.7,
        "band_overshoot_pct": 21.7, "band_step_mv": -4.4, "band_settled": 1}


def test_ring_bench_prints_the_step_of_every_band(monkeypatch):
    monkeypatch.setattr(ring, "run_shared", fake_runs)
    monkeypatch.setattr(ring, "dac_path", lambda cfg, band, code, band_step: dict(PATH))
    monkeypatch.setattr(ring.deck, "cpu_minutes", lambda: 0.0)
    figures = ring.bench({"vdd": 1.8})
    for band in range(ring.BANDS):
        low, high = frequency(band, 0), frequency(band, 1023)
        assert figures[f"lsb_pct_b{band:02d}"] == pytest.approx((high - low) / (0.5 * (high + low)) / 1023 * 100)
    # 0.004 % of the code-0 frequency over the band's middle, 1.0205 and 1.0409 times it at bands 0 and 7
    assert figures["lsb_pct_b00"] == pytest.approx(0.004 / 1.02046, rel=1e-4)
    assert figures["lsb_pct_b07"] == pytest.approx(0.008 / 1.04092, rel=1e-4)
    assert figures["lsb_pct_b07"] > 1.8 * figures["lsb_pct_b06"]
    # the DAC's step with vbp held has the opposite sign and 0.6 of the size
    assert figures["dac_fixed_vbp_pct"] == pytest.approx(-0.6 * figures["dac_through_vbp_pct"], rel=1e-3)
    assert figures["dac_through_vbp_pct"] == figures["lsb_pct_n16"] > 0
    assert figures["vbp_band_settle_cycles"] == 5.7 and figures["dac_tau_cycles"] == 3.0
