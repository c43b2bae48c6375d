import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiaro import ngspice

LOG_NAME = "run.log"
LEAK_DATA_NAME = "lo_leak.dat"
LO_PHASES = ("lo_ip", "lo_qp", "lo_in", "lo_qn")
LEAK_COLUMNS = ("time", "v(rf)", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)",
                *(f"v({phase})" for phase in LO_PHASES), *(f"i(v{phase})" for phase in LO_PHASES))

_FIGURE = re.compile(r"^\s*([A-Za-z][\w .]*?)\s*=\s*(\S+)\s*$")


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


@dataclass(frozen=True)
class Leak:
    leak_dbm: float
    offset_i_mv: float
    offset_q_mv: float
    lo_power_uw: float


def read_window(path: str | Path, names: tuple[str, ...] = LEAK_COLUMNS) -> dict[str, np.ndarray]:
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


def _whole(value: float, tolerance: float = 1e-6) -> int | None:
    nearest = round(value)
    return nearest if abs(value - nearest) <= tolerance else None


def drive_power(voltage: np.ndarray, current: np.ndarray, high: float) -> float:
    """Mean power that a CMOS driver of this waveform would draw from a supply at high.

    current is ngspice's source current, positive into the source's plus node. The pull-up is
    taken to conduct over every rising segment and every flat segment above high/2, and the
    supply gives high times the charge pushed out through it. A capacitor to ground then
    costs C high^2 f, where the mean of v*i would be zero.
    """
    rise = np.diff(voltage)
    # steps below this are rounding in wrdata's output, not edges
    flat = np.abs(rise) <= 1e-6 * high
    level = (voltage[:-1] + voltage[1:]) / 2
    pull_up = np.where(flat, level > high / 2, rise > 0)
    pushed = -(current[:-1] + current[1:]) / 2
    return high * float(np.sum(pushed[pull_up])) / len(rise)


def lo_leak(folder: str | Path, data: str = LEAK_DATA_NAME) -> Leak:
    """LO power into the rf source, baseband offsets and LO drive power of one lo_leak run.

    The window must hold a whole number of LO cycles on a uniform grid and end with the run.
    Its last point lies a whole number of cycles after its first and is left out of every sum.
    """
    folder = Path(folder)
    log = folder / LOG_NAME if folder.is_dir() else folder
    found = figures(read_log(log))
    f_lo = positive(found, "f_lo", log)
    lo_high = positive(found, "lo_high", log)
    r_source = positive(found, "r_source", log)
    lo_cycles = positive(found, "lo_cycles", log)
    window_cycles = positive(found, "window_cycles", log)

    path = log.parent / data
    window = read_window(path)
    time = window["time"]

    # grid and window
    steps = np.diff(time)
    step = (time[-1] - time[0]) / len(steps)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise LogError(f"{path}: time steps are not uniform")
    held = (time[-1] - time[0]) * f_lo
    cycles = _whole(held)
    if cycles is None or cycles == 0:
        raise LogError(f"{path}: window holds {held:.6g} LO cycles, not a whole number")
    if cycles != window_cycles:
        raise LogError(f"{path}: window holds {cycles} LO cycles, the deck printed window_cycles = {window_cycles:g}")
    if _whole(time[-1] * f_lo - lo_cycles) != 0:
        raise LogError(f"{path}: window ends at LO cycle {time[-1] * f_lo:.6g}, "
                       f"not at the end of the run (lo_cycles = {lo_cycles:g})")

    # leak at f_lo
    rotation = np.exp(-2j * np.pi * f_lo * (time[:-1] - time[0]))
    amplitude = 2 * np.mean(window["v(rf)"][:-1] * rotation)
    watts = abs(amplitude) ** 2 / (2 * r_source)
    if watts == 0:
        raise LogError(f"{path}: v(rf) holds nothing at f_lo")

    # baseband offsets
    offset_i = float(np.mean(window["v(bb_ip)"][:-1] - window["v(bb_in)"][:-1]))
    offset_q = float(np.mean(window["v(bb_qp)"][:-1] - window["v(bb_qn)"][:-1]))

    return Leak(
        leak_dbm=10 * math.log10(watts / 1e-3),
        offset_i_mv=1e3 * offset_i,
        offset_q_mv=1e3 * offset_q,
        lo_power_uw=1e6 * sum(drive_power(window[f"v({phase})"], window[f"i(v{phase})"], lo_high)
                              for phase in LO_PHASES),
    )


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.measure")
    readers = parser.add_subparsers(dest="reader", required=True)
    timing = readers.add_parser("speed", help="transient seconds per simulated ns of one ngspice run")
    timing.add_argument("run", help="run folder or its log")
    timing.add_argument("--length", default="sim_ns", help="figure that holds the simulated ns")
    leak = readers.add_parser("lo_leak", help="LO leakage, baseband offsets and LO power of one lo_leak run")
    leak.add_argument("run", help="run folder or its log")
    leak.add_argument("--data", default=LEAK_DATA_NAME, help="wrdata file in the run folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.reader == "speed":
            result = speed(arguments.run, arguments.length)
            lines = [f"tran_s = {result.seconds:.6g}", f"s_per_ns = {result.seconds_per_ns:.6g}"]
        else:
            result = lo_leak(arguments.run, arguments.data)
            lines = [
                f"lo_leak_dbm = {result.leak_dbm:.6g}",
                f"bb_offset_i_mv = {result.offset_i_mv:.6g}",
                f"bb_offset_q_mv = {result.offset_q_mv:.6g}",
                f"lo_power_uw = {result.lo_power_uw:.6g}",
            ]
    except LogError as error:
        print(f"tiaro.measure: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
