import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))  # the model package, ahead of benches/model.py

import loop  # noqa: E402
from deck import BenchError  # noqa: E402
from model import step as model_step  # noqa: E402

T_REF = loop.T_REF
N = 16
T0 = T_REF / N
VDD = 1.8


# SETTINGS

@pytest.mark.parametrize("text, expected", [("10m@5meg", (10e-3, 5e6)), ("20m@2.5meg", (20e-3, 2.5e6)),
                                            ("500u@300k", (500e-6, 300e3))])
def test_parse_ripple(text, expected):
    assert loop.parse_ripple(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["", "10m", "10m@", "@5meg", "10x@5meg", "0m@5meg", "300m@5meg", "10m@50meg",
                                  "1.2.3m@5meg"])
def test_parse_ripple_rejects(text):
    with pytest.raises(BenchError):
        loop.parse_ripple(text)


# REGISTER WRITES

def test_start_writes_skip_reset_values():
    cfg = {"n": 16}
    writes = loop.start_writes(cfg, 16, 0x200 + 7)
    # the low byte alone would only stage, so the high byte follows although it keeps its reset value
    assert [(addr, data) for _, addr, data in writes] == [(loop.REG_GAIN, loop.LOOP_GAIN), (loop.REG_DAC_LO, 7),
                                                          (loop.REG_DAC_HI, 2), (loop.REG_CTRL, loop.CTRL_TRACK)]
    assert [cycle for cycle, _, _ in writes] == [loop.FIRST_WRITE + k for k in range(4)]


def test_start_writes_every_register_that_differs():
    writes = loop.start_writes({"n": 13}, 9, 0x105)
    assert [(addr, data) for _, addr, data in writes] == [
        (loop.REG_GAIN, loop.LOOP_GAIN), (loop.REG_N, 13), (loop.REG_BAND, 9), (loop.REG_DAC_LO, 0x05),
        (loop.REG_DAC_HI, 0x1), (loop.REG_CTRL, loop.CTRL_TRACK)]


def test_start_writes_preset_at_reset_value():
    writes = loop.start_writes({"n": 16}, 16, 512)
    assert [(addr, data) for _, addr, data in writes] == [(loop.REG_GAIN, loop.LOOP_GAIN), (loop.REG_CTRL, loop.CTRL_TRACK)]
    writes = loop.start_writes({"n": 16}, 16, 0x300)
    assert [(addr, data) for _, addr, data in writes][1:3] == [(loop.REG_DAC_LO, 0), (loop.REG_DAC_HI, 3)]


def test_start_writes_gain_of_the_loop_deck():
    # half an LSB a decision in acquisition, the band table as it is in the final gear
    writes = loop.start_writes({"n": 16}, 16, 512)
    assert writes[0][1:] == (loop.REG_GAIN, 0x64)


@pytest.mark.parametrize("dac", [-1, 1024])
def test_start_writes_refuse_a_preset_out_of_range(dac):
    with pytest.raises(BenchError):
        loop.start_writes({"n": 16}, 16, dac)


def test_logic_nodes_follow_the_wrapper_vector(tmp_path):
    wrapper = (ROOT / "rtl" / "oshen_tick_cosim.sv").read_text()
    match = re.search(r"output\s+logic\s+\[(\d+):0\]\s+logic_out", wrapper)
    assert match and int(match.group(1)) + 1 == len(loop.LOGIC_OUTPUTS) <= 32
    order = re.search(r"assign logic_out = \{([^}]*)\}", wrapper).group(1)
    assert [name.strip() for name in order.split(",")] == ["band", "dac", "inj_en", "div_n", "align_req", "ldo_en",
                                                          "lock", "cal_fail"]
    text = loop.logic({"vdd": VDD, "vvp": tmp_path / "logic.vvp"}, "bus.txt")
    line = next(row for row in text.splitlines() if row.startswith("alogic"))
    outputs = re.findall(r"\[([^\]]*)\]", line)[1].split()
    assert len(outputs) == 25
    assert outputs[:2] == ["~lb4", "~lb3"] and outputs[5] == "~ld9" and outputs[15] == "~linj"
    assert outputs[-4:] == ["~lalign", "~lldo_en", "llock", "lcal_fail"]
    assert not any(name.startswith("lr") for name in outputs)


def test_bus_file_rows(tmp_path):
    path = tmp_path / "bus.txt"
    loop.bus_file(path, [(2.5, loop.REG_BAND, 0x15), (3.5, loop.REG_CTRL, 0x3)])
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    times = [float(row[0].rstrip("n")) for row in rows]
    assert times == [0.0, 10.0, 50.0, 70.0, 90.0]
    # rst_n, we, addr[3:0], wdata[7:0]
    assert rows[2][1:] == "1s 1s 0s 0s 1s 0s 0s 0s 0s 1s 0s 1s 0s 1s".split()
    assert rows[3][1:] == "1s 1s 0s 0s 0s 0s 0s 0s 0s 0s 0s 0s 1s 1s".split()
    assert rows[4][2] == "0s"
    assert rows[0][1] == "0s" and rows[1][1] == "1s"


# SYNTHETIC WAVEFORMS

def ring_wave(phase, stop, step=5e-12, pulses=None):
    """o1p, o1n, a square reference at REF_DELAY + k T_REF and a 300 ps pulse 1 ns after each of its
    edges, or at the times given; phase(t) shifts the ring in seconds."""
    t = np.arange(0.0, stop, step)
    angle = 2 * np.pi * (t - phase(t)) / T0
    ref_phase = ((t - loop.REF_DELAY) % T_REF) / T_REF
    if pulses is None:
        pulses = loop.REF_DELAY + 1e-9 + T_REF * np.arange(int(stop / T_REF) + 1)
    pulse = np.zeros_like(t)
    for time in pulses:
        pulse[(t >= time) & (t < time + 300e-12)] = 1.5
    return {"time": t, "v(o1p)": 1.3 + 0.2 * np.sin(angle), "v(o1n)": 1.3 - 0.2 * np.sin(angle),
            "v(ref_src)": np.where(ref_phase < 0.5, VDD, 0.0), "v(pulse)": pulse}


# the synthetic ring moves late in the stepped edge's pulse, 100 ps ahead of one of its crossings, so that
# no move lands on a crossing and adds or drops one
MOVE = 1.15e-9
STEP_AT = loop.REF_DELAY + loop.STEP_AT_CYCLES * T_REF + MOVE
STEP_STOP = (loop.STEP_AT_CYCLES + loop.STEP_SHOWN) * T_REF


def halving(t):
    """The ring follows a 100 ps step, half the remaining error at each pulse."""
    cycles = np.clip((t - STEP_AT) / T_REF, 0, None)
    return np.where(t > STEP_AT, 100e-12 * (1 - 0.5 ** np.ceil(cycles)), 0.0)


def test_step_response_follows_a_known_decay():
    figures = loop.measure_step({"period": T0, "vdd": VDD}, ring_wave(halving, STEP_STOP))
    expected = [100 * (1 - 0.5 ** (k + 1)) for k in range(loop.STEP_SHOWN)]
    got = [figures[f"step_phase_ps_{k}"] for k in range(loop.STEP_SHOWN)]
    assert got == pytest.approx(expected, abs=0.05)
    assert figures["step_settle_ps"] == pytest.approx(0, abs=0.05)


def test_step_response_sign_follows_the_ring():
    wave = ring_wave(lambda t: np.where(t > STEP_AT, -30e-12, 0.0), STEP_STOP)
    figures = loop.measure_step({"period": T0, "vdd": VDD}, wave)
    assert figures["step_final_ps"] == pytest.approx(-30, abs=0.05)


def test_step_response_reads_a_ring_still_settling_before_the_step():
    # 8 ps a cycle later until the step
    wave = ring_wave(lambda t: 8e-12 * np.floor((np.minimum(t, STEP_AT) - loop.REF_DELAY - MOVE) / T_REF), STEP_STOP)
    figures = loop.measure_step({"period": T0, "vdd": VDD}, wave)
    assert figures["step_settle_ps"] == pytest.approx(8, abs=0.05)


def test_step_response_reads_on_the_deck_own_delay():
    trim = loop.LOCK_TRIM_PS["ss"] * 1e-12
    step_at = loop.REF_DELAY + trim + loop.STEP_AT_CYCLES * T_REF + MOVE

    def later(t):
        cycles = np.clip((t - step_at) / T_REF, 0, None)
        return np.where(t > step_at, 100e-12 * (1 - 0.5 ** np.ceil(cycles)), 0.0)

    pulses = loop.REF_DELAY + trim + 1e-9 + T_REF * np.arange(loop.STEP_AT_CYCLES + loop.STEP_SHOWN + 1)
    wave = ring_wave(later, STEP_STOP, pulses=pulses)
    figures = loop.measure_step({"period": T0, "vdd": VDD}, wave, loop.REF_DELAY + trim)
    got = [figures[f"step_phase_ps_{k}"] for k in range(loop.STEP_SHOWN)]
    assert got == pytest.approx([100 * (1 - 0.5 ** (k + 1)) for k in range(loop.STEP_SHOWN)], abs=0.05)


def test_lock_delay_by_corner():
    assert loop.lock_delay({"corner": "ss"}) == pytest.approx(loop.REF_DELAY + loop.LOCK_TRIM_PS["ss"] * 1e-12)
    assert loop.lock_delay({"corner": "nocorner"}) == loop.REF_DELAY
    # every trim lands within half a ring period of the plain delay
    assert all(abs(trim) * 1e-12 < T0 / 2 for trim in loop.LOCK_TRIM_PS.values())


def test_step_response_rejects_a_short_run():
    wave = ring_wave(lambda t: 0 * t, (loop.STEP_AT_CYCLES + 3) * T_REF)
    with pytest.raises(BenchError):
        loop.measure_step({"period": T0, "vdd": VDD}, wave)


def test_step_response_rejects_a_missing_pulse():
    pulses = loop.REF_DELAY + 1e-9 + T_REF * np.arange(loop.STEP_AT_CYCLES + loop.STEP_SHOWN + 1)
    wave = ring_wave(halving, STEP_STOP, pulses=np.delete(pulses, loop.STEP_AT_CYCLES + 2))
    with pytest.raises(BenchError, match="0 pulses"):
        loop.measure_step({"period": T0, "vdd": VDD}, wave)


def test_step_response_rejects_a_pulse_late_in_its_cycle():
    # a pulse after the middle of its cycle would move the ring after the phase is read
    pulses = loop.REF_DELAY + 12e-9 + T_REF * np.arange(loop.STEP_AT_CYCLES + loop.STEP_SHOWN + 1)
    with pytest.raises(BenchError, match="first quarter"):
        loop.measure_step({"period": T0, "vdd": VDD}, ring_wave(halving, STEP_STOP, pulses=pulses))


# PHASE-STEP COMPARISON

def sine_curve(amplitude, points=64, lock=10e-12):
    phase = (np.arange(points) + 0.5) / points * T0
    shift = amplitude * T0 * np.sin(2 * np.pi * (phase - lock) / T0)
    return {"phase_s": phase, "shift_s": shift, "period_s": T0, "lock_s": lock, "offset_s": 0.0, "beta": 0.5}


def model_figures(curve, error=0.0):
    params = model_step.parameters(curve, 16, 458)
    response = model_step.step_response(params, 16, 458, loop.STEP_SHOWN, error=error)
    return {**{f"step_phase_ps_{k}": value * 1e12 for k, value in enumerate(response)}, "step_settle_ps": 0.0}


def test_compare_step_agrees_with_the_model_itself(tmp_path):
    curve = sine_curve(0.08)
    figures = loop.compare_step({"n": 16, "corner": "tt", "dir": tmp_path}, 16, 458, curve, model_figures(curve), 0.0)
    assert figures["agreement_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["model_step_phase_ps_0"] == pytest.approx(1e12 * 0.08 * T0 * np.sin(2 * np.pi * 0.08), rel=1e-3)
    saved = json.loads((tmp_path / "step_comparison.json").read_text())
    assert len(saved["transistors_s"]) == len(saved["model_s"]) == loop.STEP_SHOWN


def test_compare_step_catches_a_pull_twice_as_strong(tmp_path):
    measured = model_figures(sine_curve(0.04))
    figures = loop.compare_step({"n": 16, "corner": "tt", "dir": tmp_path}, 16, 458, sine_curve(0.08), measured, 0.0)
    assert figures["first_diff_pct"] > 80
    assert figures["agreement_pct"] > 20


def test_compare_step_gives_the_model_the_free_running_error(tmp_path):
    # a ring 800 ppm fast sits off the lock point, where the sine pulls less for the same step
    curve = sine_curve(0.08)
    measured = model_figures(curve, 8e-4)
    held = loop.compare_step({"n": 16, "corner": "tt", "dir": tmp_path}, 16, 458, curve, measured, 8e-4)
    assert held["agreement_pct"] == pytest.approx(0, abs=1e-6)
    assert json.loads((tmp_path / "step_comparison.json").read_text())["free_running_error"] == 8e-4
    missed = loop.compare_step({"n": 16, "corner": "tt", "dir": tmp_path}, 16, 458, curve, measured, 0.0)
    assert missed["agreement_pct"] > 3


def test_compare_step_prints_no_agreement_for_a_recovery_of_the_wrong_sign(tmp_path, capsys):
    # the comparison cannot be made: no agreement figure, so its row fails for want of a value, and no crash
    measured = {name: -value for name, value in model_figures(sine_curve(0.08)).items()}
    figures = loop.compare_step({"n": 16, "corner": "tt", "dir": tmp_path}, 16, 458, sine_curve(0.08), measured, 0.0)
    assert "agreement_pct" not in figures and "model_step_phase_ps_0" in figures
    assert "comparison not made" in capsys.readouterr().err


def clock_wave(deviation, stop, step=2e-12):
    """A CLK_OUT whose rising mid-rail crossings sit at k T0 + deviation(k T0)."""
    t = np.arange(0.0, stop, step)
    shifted = t - deviation(t)
    return {"time": t, "v(clk_out)": VDD / 2 * (1 + np.sin(2 * np.pi * shifted / T0))}


def test_ripple_jitter_of_a_known_modulation():
    cfg = {"period": T0, "vdd": VDD, "ripple": (10e-3, 5e6)}
    stop = (loop.RIPPLE_SETTLE_CYCLES + 11) * T_REF
    wave = clock_wave(lambda t: 6e-12 * np.sin(2 * np.pi * 5e6 * t), stop)
    figures = loop.measure_ripple(cfg, wave)
    assert figures["jitter_pp_ps"] == pytest.approx(12, abs=0.2)
    assert figures["measured_ripple_periods"] == pytest.approx(1.0)


def test_ripple_jitter_rejects_a_run_shorter_than_a_ripple_period():
    cfg = {"period": T0, "vdd": VDD, "ripple": (10e-3, 5e6)}
    wave = clock_wave(lambda t: 0 * t, (loop.RIPPLE_SETTLE_CYCLES + 5) * T_REF)
    with pytest.raises(BenchError):
        loop.measure_ripple(cfg, wave)


# BRACKET DECKS

CODES = {"above": 464, "below": 456}


def bracket(early, late, none=0, count_error=0, spur=-36.0, power=6.8, phase=20.0, shift=2.0, vbp=0.9):
    return {"early": early, "late": late, "none": none, "count_error": count_error, "phase_dev_ps": 1.0,
            "drift_ps": 0.0, "spur_dbc": spur, "power_mw": power, "pulse_phase_ps": phase,
            "pulse_shift_ps": shift, "vbp_v": vbp, "vbp_drift_uv": 1.0, "vreg_less_vbp_drift_uv": -1.0,
            "slip_drift_ps": -0.25}


def fast(early=16, late=0, **extra):
    return bracket(early, late, phase=24.0, shift=3.0, vbp=0.90004, **extra)


def slow(early=0, late=16, **extra):
    return bracket(early, late, phase=18.0, shift=-1.0, vbp=0.90000, **extra)


def test_bracket_holds_when_every_decision_points_back_to_the_null():
    # above the null the ring runs fast, its edge comes early, and an early decision steps the DAC down
    figures = loop.bracket_figures({"above": fast(spur=-37.1, power=6.85), "below": slow(spur=-36.0, power=6.84)},
                                   CODES)
    assert figures["bracket_ok"] == 1
    # the worse deck gives the spur and the power
    assert figures["spur_dbc"] == -36.0 and figures["power_mw"] == 6.85
    assert figures["bracket_above_early"] == 16
    # shift zero a quarter of the way from the slow deck's phase to the fast one's
    assert figures["bracket_lock_ps"] == pytest.approx(19.5)
    assert figures["bracket_beta"] == pytest.approx(4 / 6)
    assert figures["bracket_zero_ps"] == pytest.approx(21.0 - 19.5)
    assert figures["bracket_zero_side"] == 0
    assert figures["bracket_ps_per_code"] == pytest.approx(6 / 8)
    assert figures["bracket_shift_null"] == pytest.approx(458)
    assert figures["bracket_vbp_uv_per_code"] == pytest.approx(5.0)
    assert figures["bracket_vbp_drift_codes"] == pytest.approx(0.2)
    # half an LSB of shift a code
    assert figures["bracket_slip_drift_codes"] == pytest.approx(0.5)


@pytest.mark.parametrize("above, below", [
    (fast(15, 1), slow()),                        # one decision away from the null above it
    (fast(), slow(0, 15, none=1)),                # a cycle without a decision below it
    (fast(), slow(16, 0)),                        # every decision early on both sides: the zero lies below
])
def test_bracket_fails_on_a_decision_away_from_the_null(above, below):
    figures = loop.bracket_figures({"above": above, "below": below}, CODES)
    assert figures["bracket_towards_null"] == 0 and figures["bracket_ok"] == 0


def test_bracket_fails_on_a_wrong_count():
    figures = loop.bracket_figures({"above": fast(count_error=1), "below": slow()}, CODES)
    assert figures["bracket_towards_null"] == 1
    assert figures["bracket_counts_ok"] == 0 and figures["bracket_ok"] == 0


@pytest.mark.parametrize("above, below, zero, side", [
    (fast(), slow(16, 0), 18.0, -1),              # both early: the zero lies below the slow deck's phase
    (fast(0, 16), slow(), 24.0, 1),               # both late: above the fast deck's phase
    (fast(0, 16), slow(16, 0), 21.0, 2),          # each away from the null
    (fast(8, 8), slow(), 24.0, 0),                # both signs at the fast deck: the zero sits at its phase
])
def test_bracket_zero_by_the_signs_of_the_decks(above, below, zero, side):
    figures = loop.bracket_figures({"above": above, "below": below}, CODES)
    assert figures["bracket_zero_ps"] == pytest.approx(zero - 19.5)
    assert figures["bracket_zero_side"] == side


def test_bracket_zero_refuses_decks_in_the_wrong_order():
    with pytest.raises(BenchError):
        loop.bracket_figures({"above": slow(16, 0), "below": fast(0, 16)}, CODES)


def locked_wave(phase, shift, cycles=loop.BRACKET_CYCLES, early=1, vbp_ramp=0.0):
    """A locked bracket deck: ring crossings phase after each pulse's free-running crossing, each pulse
    moving the ring by shift, one decision a cycle, 16 output cycles a reference cycle."""
    free = (T_REF - shift) / N
    step = T0 / 200
    t = np.arange(0, cycles * T_REF, step)
    centres = loop.REF_DELAY + 0.3e-9 + T_REF * np.arange(cycles)
    # anchor of the ring's rising crossing in the gap after each pulse
    anchors = centres - phase + shift
    index = np.clip(np.searchsorted(centres, t) - 1, 0, None)
    anchor = np.where(t < centres[0], centres[0] - phase, anchors[index])
    ring = np.sin(2 * np.pi * (t - anchor) / free)
    # 300 ps pulses with 50 ps edges
    away = np.abs(((t - loop.REF_DELAY - 0.3e-9 + T_REF / 2) % T_REF) - T_REF / 2)
    pulse = 1.5 * np.clip((175e-12 - away) / 50e-12, 0, 1)
    ref = np.where(((t - loop.REF_DELAY) % T_REF) < T_REF / 2, VDD, 0.0) * (t > loop.REF_DELAY - 1e-9)
    clk = np.where(np.sin(2 * np.pi * (t - anchor) / free) > 0, VDD, 0.0)
    return {"time": t, "v(ref_src)": ref, "v(o1p)": 1.3 + ring / 4, "v(o1n)": 1.3 - ring / 4, "v(pulse)": pulse,
            "v(vregc)": np.full_like(t, 1.5), "v(early)": np.full_like(t, 1.5 * early), "v(valid)": np.full_like(t, 1.5),
            "v(clk_out)": clk, "v(vdd)": np.full_like(t, VDD), "v(vbp)": 0.9 + vbp_ramp * t / t[-1],
            "v(vreg)": np.full_like(t, 1.5), "i(vdd)": np.full_like(t, -3.8e-3)}


def test_measure_bracket_reads_the_settled_pulse_phase():
    cfg = {"vdd": VDD, "n": N, "period": T0}
    result = loop.measure_bracket(cfg, locked_wave(30e-12, 4e-12, vbp_ramp=25e-6))
    assert result["pulse_phase_ps"] == pytest.approx(30.0, abs=0.3)
    assert result["pulse_shift_ps"] == pytest.approx(4.0, abs=0.2)
    assert result["early"] == loop.BRACKET_CYCLES - loop.BRACKET_FROM and result["late"] == 0
    assert result["count_error"] == 0
    # vbp's ramp over the judged cycles' centres, of the whole deck's cycles
    judged = (result["early"] - 2) / loop.BRACKET_CYCLES
    assert result["vbp_drift_uv"] == pytest.approx(25 * judged, rel=0.05)
    assert result["vreg_less_vbp_drift_uv"] == pytest.approx(-25 * judged, rel=0.05)
    assert result["slip_drift_ps"] == pytest.approx(0, abs=0.05)
    slow_deck = loop.measure_bracket(cfg, locked_wave(20e-12, -4e-12, early=0))
    assert slow_deck["pulse_phase_ps"] == pytest.approx(20.0, abs=0.3)
    assert slow_deck["pulse_shift_ps"] == pytest.approx(-4.0, abs=0.2)
    assert slow_deck["late"] == result["early"]


def test_measure_bracket_without_vbp_fails():
    cfg = {"vdd": VDD, "n": N, "period": T0}
    wave = locked_wave(30e-12, 4e-12)
    del wave["v(vbp)"]
    with pytest.raises(KeyError):
        loop.measure_bracket(cfg, wave)


def test_measure_bracket_of_a_deck_that_ends_early_fails():
    cfg = {"vdd": VDD, "n": N, "period": T0}
    with pytest.raises(BenchError, match="reference edges"):
        loop.measure_bracket(cfg, locked_wave(30e-12, 4e-12, cycles=loop.BRACKET_CYCLES - 2))


# PHASE SWEEP DECK

def swept_wave(phases, shifts, early):
    """A deck whose ring meets pulse k at phases[k] after its crossing and leaves it moved by shifts[k],
    the reference edges 0.3 ns ahead of the pulses, and early set by each pulse until the next."""
    free = T_REF / N
    centres = [loop.REF_DELAY + 0.3e-9]
    for k in range(len(phases) - 1):
        centres.append(centres[k] - phases[k] + shifts[k] + N * free + phases[k + 1])
    centres = np.array(centres)
    t = np.arange(0, centres[-1] + T_REF, T0 / 200)
    index = np.clip(np.searchsorted(centres, t) - 1, 0, None)
    anchor = np.where(t < centres[0], centres[0] - phases[0], centres[index] - phases[index] + shifts[index])
    ring = np.sin(2 * np.pi * (t - anchor) / free)
    away = np.min(np.abs(t[:, None] - centres[None, :]), axis=1)
    edges = centres - 0.3e-9
    ref = np.zeros_like(t)
    for edge in edges:
        ref = np.where((t >= edge) & (t < edge + T_REF / 2), VDD, ref)
    decided = np.where(t < centres[0] + 0.2e-9, 0, np.asarray(early)[np.clip(np.searchsorted(centres + 0.2e-9, t) - 1, 0, None)])
    return {"time": t, "v(ref_src)": ref, "v(o1p)": 1.3 + ring / 4, "v(o1n)": 1.3 - ring / 4,
            "v(pulse)": 1.5 * np.clip((175e-12 - away) / 50e-12, 0, 1), "v(vregc)": np.full_like(t, 1.5),
            "v(early)": 1.5 * decided, "v(valid)": np.full_like(t, 1.5)}


@pytest.mark.parametrize("hysteresis", [0.0, 12e-12])
def test_measure_sweep_reads_the_flip_each_way_and_the_kick(hysteresis):
    cfg = {"vdd": VDD, "n": N, "period": T0}
    swept = 2 * loop.SWEEP_STEPS - 1
    up = np.linspace(-30e-12, 30e-12, loop.SWEEP_STEPS)
    phase = np.concatenate((np.zeros(loop.SWEEP_SETTLE), up, up[::-1][1:], [0.0, 0.0])) + 20e-12
    # flips 5 ps after the lock point at 20 ps, half the hysteresis either way
    early = np.zeros(len(phase), int)
    sweep = slice(loop.SWEEP_SETTLE, loop.SWEEP_SETTLE + swept)
    rising = np.arange(len(phase)) < loop.SWEEP_SETTLE + loop.SWEEP_STEPS
    early[sweep] = (phase[sweep] - 20e-12 > 5e-12 + np.where(rising[sweep], 1, -1) * hysteresis / 2)
    shift = 0.5 * (phase - 20e-12) + 3e-12 * early
    figures = loop.measure_sweep(cfg, swept_wave(phase, shift, early))
    assert figures["sweep_lock_ps"] == pytest.approx(20.0, abs=0.3)
    assert figures["sweep_beta"] == pytest.approx(0.5, abs=0.02)
    assert figures["sweep_kick_ps"] == pytest.approx(3.0, abs=0.2)
    # the steps are 3.75 ps apart, so each flip is read to within half a step
    assert figures["sweep_flip_up_ps"] == pytest.approx(5 + hysteresis * 1e12 / 2, abs=2.0)
    assert figures["sweep_flip_down_ps"] == pytest.approx(5 - hysteresis * 1e12 / 2, abs=2.0)
    assert figures["sweep_hysteresis_ps"] == pytest.approx(hysteresis * 1e12, abs=4.0)


def test_measure_sweep_refuses_a_short_run():
    cfg = {"vdd": VDD, "n": N, "period": T0}
    phase = np.full(loop.SWEEP_SETTLE + 10, 20e-12)
    early = np.arange(len(phase)) % 2
    with pytest.raises(BenchError):
        loop.measure_sweep(cfg, swept_wave(phase, 0 * phase, early))
