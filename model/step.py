import numpy as np

from model.loop import DAC_TOP, F_REF, T_REF, ParameterError, Plant, PlantParameters

STEP_S = 100e-12
SETTLE_CYCLES = 64         # from the lock point, enough for any free-running error the pull holds


def parameters(pull, band, code, n=16, corner="model"):
    """Plant parameters for a ring held at one band and code, running at exactly N x F_REF there."""
    if not 0 <= code <= DAC_TOP:
        raise ParameterError(f"code {code} outside the DAC's range")
    lag = {"delay_cycles": 0.0, "tau_cycles": 1.0, "direct_share": 0.0}
    # flat across the band, because the DAC filter's mean over a longer cycle misses the code by rounding
    return PlantParameters(corner, pull, lag, 0.0, {band: [(0, n * F_REF), (DAC_TOP, n * F_REF)]})


def step_response(params, band, code, cycles, n=16, step=STEP_S, error=0.0):
    """Ring phase against the reference grid of before the step, after each of the first pulses that
    follow a reference phase step, in seconds, positive when the ring moves later.

    The plant runs at static band and code with injection on, settles from the lock point, and then
    takes one reference cycle of T_REF + step. error is the ring's free-running error as a share of
    frequency. The phase is read half a reference cycle after each pulse, as the bench reads the
    transistors, and taken against the last cycle before the step.
    """
    if cycles < 1:
        raise ParameterError(f"{cycles} cycles after the step, at least 1 needed")
    if not abs(step) < 0.5 / (n * F_REF):
        raise ParameterError(f"a step of {step} s is not within half a ring period")
    if params.curve is None:
        raise ParameterError("the plant has no pull curve, so injection cannot run")
    plant = Plant(params, n, phase=params.curve.lock / params.curve.period, dac=code)
    plant.offset = error
    period = 1 / (n * F_REF)

    # old grid, half a cycle after each pulse
    def phase(grid_cycles):
        middle = (grid_cycles + 0.5) * T_REF
        psi = plant.psi + plant.frequency_hz * (middle - plant.time)
        return middle - psi * period

    for _ in range(SETTLE_CYCLES):
        plant.step(band, code, 1, 0)
    before = phase(SETTLE_CYCLES)

    response = []
    for k in range(cycles):
        plant.step(band, code, 1, 0, period=T_REF + step if k == 0 else T_REF)
        response.append(phase(SETTLE_CYCLES + 1 + k) - before)
    return np.array(response)
