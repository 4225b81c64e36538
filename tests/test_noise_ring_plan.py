import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import deck  # noqa: E402
import noise  # noqa: E402

F_REF = 50e6
LEADS = [0.52 + 0.03 * k for k in range(len(noise.OUTPUT_NODES) - 1)]   # periods ahead of clk_out's rise


class KickedRun(Exception):
    pass


def ring_wave(stop, period, delay, vdd):
    """A ring at the given period whose output nodes each cross twice in the window ahead of an output
    edge, the most that ring_noise allows for, with clk_out rising delay after o1p - o1n."""
    t = np.arange(0.0, stop, period / 200)
    wave = {"time": t}
    for stage in range(1, 5):
        swing = 0.2 * np.sin(2 * np.pi * t / period - (stage - 1) * np.pi / 4)
        wave[f"v(o{stage}p)"], wave[f"v(o{stage}n)"] = 1.3 + swing, 1.3 - swing
    for node, lead in zip(noise.OUTPUT_NODES, LEADS + [0.0]):
        wave[f"v({node})"] = vdd / 2 * (1 + np.tanh(20 * np.sin(2 * np.pi * (t - delay + lead * period) / period)))
    return wave


def plan_ring(monkeypatch, tmp_path, n, ring_n, vdd=1.8, delay=0.45e-9, slow=0.0):
    """Runs ring_noise with N = n on a ring tuned to ring_n x F_REF (slow: its share below that) up to
    the kicked run, and returns the plain run's stop, its period argument and the kicks."""
    period = 1 / (ring_n * F_REF) * (1 + slow)
    decks = {}

    def fake_deck(cfg, band, code, kicks, stop, data, step_period):
        decks[data] = (kicks, stop, step_period)
        return data

    def fake_run(path, text):
        if "kicked" in text:
            raise KickedRun(text)

    def fake_read(path, vectors):
        return ring_wave(decks["isf_plain.txt"][1], period, delay, vdd)

    monkeypatch.setattr(noise, "ring_deck", fake_deck)
    monkeypatch.setattr(deck, "run", fake_run)
    monkeypatch.setattr(deck, "read", fake_read)
    with pytest.raises(KickedRun):
        noise.ring_noise({"dir": tmp_path, "vdd": vdd}, 7, 525, n)
    return decks


# N = 12 TO 16 AT EVERY CORNER
@pytest.mark.parametrize("n", [12, 13, 16])
@pytest.mark.parametrize("vdd, delay, slow", [(1.8, 0.45e-9, 0.0), (1.71, 2.2e-9, 0.001), (1.89, 0.3e-9, -0.001)],
                         ids=["tt", "ss", "ff"])
def test_the_plain_run_holds_every_output_kick(monkeypatch, tmp_path, n, vdd, delay, slow):
    decks = plan_ring(monkeypatch, tmp_path, n, n, vdd, delay, slow)
    kicks, stop, step_period = decks["isf_kicked.txt"]
    assert step_period == pytest.approx(1 / (n * F_REF), rel=1e-12)
    output = [time for node in noise.OUTPUT_NODES for time in kicks.get(node, [])]
    assert len(output) == 2 * len(noise.OUTPUT_NODES)
    assert stop <= decks["isf_plain.txt"][1]


def test_the_ring_kicks_step_through_the_period_at_n_12():
    period, plan, end, _ = noise.ring_plan(12)
    assert period == pytest.approx(1 / 600e6, rel=1e-12)
    phases = [(time - noise.SETTLE) / period % 1 for time in plan["o1p"]]
    assert phases == pytest.approx([(k + 0.5) / noise.KICKS_PER_NODE for k in range(noise.KICKS_PER_NODE)],
                                   abs=1e-9)
    kicks = 2 * noise.KICKS_PER_NODE * noise.KICK_GAP
    assert end == pytest.approx(noise.SETTLE + kicks * period, rel=1e-12)


def test_a_plan_for_n_16_is_too_short_for_a_ring_at_n_12(monkeypatch, tmp_path):
    with pytest.raises(deck.BenchError, match="need a longer plain run"):
        plan_ring(monkeypatch, tmp_path, 16, 12)


@pytest.mark.parametrize("n", [11, 17])
def test_n_outside_the_range_fails(n):
    with pytest.raises(deck.BenchError, match="outside"):
        noise.ring_plan(n)
