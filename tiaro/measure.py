import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LOG_NAME = "run.log"

_FIGURE = re.compile(r"^\s*([A-Za-z][\w .]*?)\s*=\s*(\S+)\s*$")
_FINISHED = re.compile(r"^(Note: Simulation executed from \.control section|ngspice-\S+ done)")


class LogError(ValueError):
    pass


@dataclass(frozen=True)
class Speed:
    seconds: float
    simulated_ns: float

    @property
    def seconds_per_ns(self) -> float:
        return self.seconds / self.simulated_ns


def read_log(path: str | Path) -> str:
    """Text of a finished ngspice batch log, given the file or the run folder holding run.log."""
    path = Path(path)
    if path.is_dir():
        path = path / LOG_NAME
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise LogError(f"{path}: no ngspice log") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError:
        raise LogError(f"{path}: not a text log") from None
    if not text.strip():
        raise LogError(f"{path}: empty log")
    if not any(_FINISHED.match(line) for line in text.splitlines()):
        raise LogError(f"{path}: log ends before ngspice finished")
    return text


def figures(text: str) -> dict[str, list[str]]:
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


def positive(found: dict[str, list[str]], name: str, where: str | Path) -> float:
    values = found.get(name, [])
    if len(values) != 1:
        raise LogError(f"{where}: '{name}' printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise LogError(f"{where}: '{name}' is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise LogError(f"{where}: '{name}' is not a positive number: {values[0]!r}")
    return value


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


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.measure")
    readers = parser.add_subparsers(dest="reader", required=True)
    timing = readers.add_parser("speed", help="transient seconds per simulated ns of one ngspice run")
    timing.add_argument("run", help="run folder or its log")
    timing.add_argument("--length", default="sim_ns", help="figure that holds the simulated ns")
    arguments = parser.parse_args(argv)
    try:
        result = speed(arguments.run, arguments.length)
    except LogError as error:
        print(f"tiaro.measure: {error}", file=sys.stderr)
        return 2
    print(f"tran_s = {result.seconds:.6g}")
    print(f"s_per_ns = {result.seconds_per_ns:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
