import re
from dataclasses import dataclass
from pathlib import Path

from tiaro.measure.log import LogError, _parameters
from tiaro.measure.startup import startup

# widest ratio between neighbouring 2xLO frequencies of a sweep
MAX_STEP = 1.025

# frequencies come back through the log's echo, which rounds them
_TOLERANCE = 1e-9

# a message of startup that says the divider does not divide, as against a broken run
_NO_DIVISION = re.compile(r"LO phases (never settle in order|run in order for only).*", re.S)


@dataclass(frozen=True)
class Verdict:
    run: Path
    frequency_hz: float
    divides: bool
    reason: str = ""


@dataclass(frozen=True)
class Margin:
    highest_hz: float
    first_fail_hz: float
    verdicts: tuple[Verdict, ...]

    def percent_over(self, nominal_hz: float) -> float:
        return 100 * (self.highest_hz / nominal_hz - 1)


def _mhz(hz: float) -> str:
    return f"{hz / 1e6:.6g}"


def verdict(run: str | Path, frequency_hz: float) -> Verdict:
    """Whether the divider divides in one start-up run, from the start-up reader's result or refusal."""
    try:
        startup(run)
    except LogError as error:
        match = _NO_DIVISION.search(str(error))
        if match is None:
            raise
        return Verdict(Path(run), frequency_hz, False, match.group(0))
    return Verdict(Path(run), frequency_hz, True)


def margin(runs: list[str | Path]) -> Margin:
    """Highest 2xLO frequency up to which the divider divides, from a sweep of start-up runs.

    The 2xLO frequency of a run is twice the f_lo that its deck echoed. From the lowest frequency
    up, the divider must divide at every step until the first that does not, and the highest
    frequency of the sweep must not divide. Neighbouring frequencies may differ by at most 2.5 %.
    A run that the start-up reader refuses for any reason other than the phases' order fails
    the sweep.
    """
    runs = [Path(run) for run in runs]
    if len(runs) < 2:
        raise LogError(f"a sweep needs at least two runs, got {len(runs)}")

    # frequencies and steps
    sweep = sorted(((2 * _parameters(run, ("f_lo",))[1][0], run) for run in runs), key=lambda pair: pair[0])
    for (low, low_run), (high, high_run) in zip(sweep, sweep[1:]):
        if high <= low * (1 + _TOLERANCE):
            raise LogError(f"{low_run} and {high_run}: both run at 2xLO = {_mhz(low)} MHz")
        if high > low * MAX_STEP * (1 + _TOLERANCE):
            raise LogError(f"{low_run} to {high_run}: 2xLO steps from {_mhz(low)} to {_mhz(high)} MHz, "
                           f"{100 * (high / low - 1):.3g} %, above {100 * (MAX_STEP - 1):.3g} %")

    # verdicts
    verdicts = tuple(verdict(run, frequency) for frequency, run in sweep)
    lowest, top = verdicts[0], verdicts[-1]
    if not lowest.divides:
        raise LogError(f"nothing divides, the lowest 2xLO of the sweep ({_mhz(lowest.frequency_hz)} MHz, "
                       f"{lowest.run}) does not: {lowest.reason}")
    if top.divides:
        raise LogError(f"the sweep ends at {_mhz(top.frequency_hz)} MHz and still divides ({top.run})")
    fail = next(index for index, found in enumerate(verdicts) if not found.divides)
    return Margin(highest_hz=verdicts[fail - 1].frequency_hz, first_fail_hz=verdicts[fail].frequency_hz,
                  verdicts=verdicts)
