import math
import re
from pathlib import Path

import numpy as np

from tiaro import ngspice

LOG_NAME = "run.log"
LO_PHASES = ("lo_ip", "lo_qp", "lo_in", "lo_qn")

_FIGURE = re.compile(r"^\s*([A-Za-z][\w .]*?)\s*=\s*(\S+)\s*$")


class LogError(ValueError):
    pass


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
    if not ngspice.finished(text):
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


def read_window(path: str | Path, names: tuple[str, ...]) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise LogError(f"{path}: no data file") from None
    try:
        lines = data.decode("utf-8").splitlines()
    except UnicodeDecodeError:
        raise LogError(f"{path}: not a text data file") from None
    if not data.strip():
        raise LogError(f"{path}: empty data file")
    # a cut inside the last number can still parse, so a file must end its last row
    if not data.endswith(b"\n"):
        raise LogError(f"{path}: truncated in line {len(lines)}")

    header = lines[0].split()
    if tuple(header) != names:
        raise LogError(f"{path}: columns are {' '.join(header)}, expected {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise LogError(f"{path}: line {number} holds {len(fields)} of {len(names)} values")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LogError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise LogError(f"{path}: fewer than two rows of data")

    table = np.array(rows)
    for name, column in zip(names, table.T):
        if not np.all(np.isfinite(column)):
            raise LogError(f"{path}: {name} holds NaN or infinite values")
    return dict(zip(names, table.T))


def _parameters(folder: str | Path, names: tuple[str, ...]) -> tuple[Path, list[float]]:
    """The run's log and the positive figures that its deck echoed under these names."""
    folder = Path(folder)
    log = folder / LOG_NAME if folder.is_dir() else folder
    found = figures(read_log(log))
    return log, [positive(found, name, log) for name in names]


def _whole(value: float, tolerance: float = 1e-6) -> int | None:
    nearest = round(value)
    return nearest if abs(value - nearest) <= tolerance else None


def _uniform(time: np.ndarray, path: Path) -> None:
    steps = np.diff(time)
    step = (time[-1] - time[0]) / len(steps)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise LogError(f"{path}: time steps are not uniform")
