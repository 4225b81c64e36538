from dataclasses import dataclass

CORNERS = ("tt", "ss", "ff")
DIVISIONS = (12, 13, 14, 15, 16)
RESIDUALS = (1, -1)                 # fine-count residual around the search's aim, counts of the 112-cycle count
PHASES = (0, 90, 180, 270)          # ring phase at injection on, degrees of the ring period

TEST_FUNCTION = "run_case"


@dataclass(frozen=True)
class Case:
    name: str
    kind: str
    corner: str = "tt"
    n: int = 16
    residual: int = 0
    phase: int = 0


def lock_name(corner, n, residual, phase):
    return f"lock_{corner}_n{n}_{'plus' if residual > 0 else 'minus'}_p{phase}"


# SCENARIOS
# One N each, spread over the range, so that 8N and the targets differ between them
SCENARIOS = (
    Case("slip", "slip", n=16),
    Case("harmonic", "harmonic", n=14),
    Case("unreachable", "unreachable", n=16),
    Case("write_n", "write_n", n=16),
    Case("write_dac", "write_dac", n=15),
    Case("reference_stop", "reference_stop", n=12),
    Case("dac_end", "dac_end", n=13),
    Case("bad_n", "bad_n", n=16),
)


def all_cases():
    locks = [Case(lock_name(corner, n, residual, phase), "lock", corner, n, residual, phase)
             for corner in CORNERS for n in DIVISIONS for residual in RESIDUALS for phase in PHASES]
    return locks + list(SCENARIOS)


def names():
    return [case.name for case in all_cases()]


def by_name(name):
    for case in all_cases():
        if case.name == name:
            return case
    raise KeyError(f"no logic case named {name!r}")


def test_name(name):
    # the name that cocotb gives the parametrised test of one case
    return f"{TEST_FUNCTION}/case={name}"
