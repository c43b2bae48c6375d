from dataclasses import dataclass
from pathlib import Path

from tiaro.measure.log import figures, positive, read_log


@dataclass(frozen=True)
class Speed:
    seconds: float
    simulated_ns: float

    @property
    def seconds_per_ns(self) -> float:
        return self.seconds / self.simulated_ns


def speed(path: str | Path, length: str = "sim_ns") -> Speed:
    """Transient analysis seconds and the simulated length in ns that the deck printed as length.

    ngspice 45 reports no CPU time. Its transient analysis time comes from a wall clock in
    OpenMP builds, so it equals CPU time only for one thread on an otherwise idle core.
    """
    found = figures(read_log(path))
    return Speed(
        seconds=positive(found, "Transient analysis time", path),
        simulated_ns=positive(found, length, path),
    )
