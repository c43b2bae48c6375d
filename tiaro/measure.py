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
STARTUP_DATA_NAME = "startup.dat"
STARTUP_COLUMNS = ("time", *(f"v({phase})" for phase in LO_PHASES))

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
    log, (f_lo, lo_high, r_source, lo_cycles, window_cycles) = _parameters(
        folder, ("f_lo", "lo_high", "r_source", "lo_cycles", "window_cycles"))

    path = log.parent / data
    window = read_window(path)
    time = window["time"]

    # grid and window
    _uniform(time, path)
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


@dataclass(frozen=True)
class Startup:
    cycles: float
    error_qp_deg: float
    error_in_deg: float
    error_qn_deg: float
    duty_min: float
    duty_max: float
    swing_min_v: float

    @property
    def quadrature_error_deg(self) -> float:
        return max((self.error_qp_deg, self.error_in_deg, self.error_qn_deg), key=abs)


def _crossings(time: np.ndarray, voltage: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling crossings of level, placed by linear interpolation between grid points."""
    high = voltage >= level
    index = np.flatnonzero(high[1:] != high[:-1])
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    at = time[index] + fraction * (time[index + 1] - time[index])
    rising = high[index + 1]
    return at[rising], at[~rising]


def _time_above(time: np.ndarray, voltage: np.ndarray, level: float) -> float:
    first, last = voltage[:-1], voltage[1:]
    span = np.diff(time)
    both = (first >= level) & (last >= level)
    cross = (first >= level) != (last >= level)
    fraction = (level - first[cross]) / (last[cross] - first[cross])
    part = np.where(last[cross] >= level, 1 - fraction, fraction)
    return float(np.sum(span[both]) + np.sum(span[cross] * part))


def _in_order(begin: float, stop: float, closed: bool, rises: dict[str, np.ndarray], period: float) -> bool:
    """Whether the LO cycle from an lo_ip rise at begin runs in order up to stop.

    stop is the next lo_ip rise for a closed cycle and the end of the run for the last one, whose
    later phases count as missing only once they are overdue.
    """
    slack = period / 8
    if closed and abs(stop - begin - period) > slack:
        return False
    if not closed and stop - begin > period + slack:
        return False
    for quarter, phase in enumerate(LO_PHASES[1:], start=1):
        due = begin + quarter * period / 4
        times = rises[phase]
        inside = times[np.searchsorted(times, begin):np.searchsorted(times, stop)]
        if len(inside) > 1:
            return False
        if len(inside) == 1 and abs(inside[0] - due) > slack:
            return False
        if len(inside) == 0 and (closed or stop > due + slack):
            return False
    return True


def _settled(rises: dict[str, np.ndarray], period: float, end: float) -> float | None:
    """Time of the lo_ip rise from which every LO cycle runs in order to the end of the run."""
    begins = rises["lo_ip"]
    settled = None
    for n in range(len(begins) - 1, -1, -1):
        closed = n + 1 < len(begins)
        if not _in_order(begins[n], begins[n + 1] if closed else end, closed, rises, period):
            break
        settled = begins[n]
    return settled


def _disorder(waves: dict[str, np.ndarray], rises: dict[str, np.ndarray], falls: dict[str, np.ndarray],
              release: float, period: float, start: float, end: float) -> str | None:
    """What keeps the phases out of order over the window, or None when no single fault stands out."""
    if not any(len(rises[phase]) for phase in LO_PHASES):
        return "no edges on any LO phase after release"

    # stuck
    stuck = []
    for phase in LO_PHASES:
        if len(rises[phase]) and rises[phase][-1] >= end - 2 * period:
            continue
        level = f"{phase} at {waves[phase][-1]:.3g} V"
        edges = np.concatenate([rises[phase], falls[phase]])
        if len(edges):
            stuck.append(f"{level} from {(edges.max() - release) / period:.2f} LO cycles after release")
        else:
            stuck.append(f"{level} with no edges after release")
    if stuck:
        return "stuck: " + ", ".join(stuck)

    # rate
    recent = {phase: rises[phase][rises[phase] >= start] for phase in LO_PHASES}
    spacing = {phase: float(np.median(np.diff(times))) for phase, times in recent.items() if len(times) > 1}
    fast = [phase for phase, gap in spacing.items() if abs(gap - period / 2) <= period / 8]
    if fast:
        gap = np.median([spacing[phase] for phase in fast])
        return (f"running at the input rate: {', '.join(fast)} rise every {gap * 1e12:.1f} ps "
                f"against an LO period of {period * 1e12:.1f} ps")
    slow = [phase for phase, gap in spacing.items() if abs(gap - period) > period / 8]
    if slow:
        rates = ", ".join(f"{phase} rises every {spacing[phase] * 1e12:.1f} ps" for phase in slow)
        return f"{rates}, not at the LO period of {period * 1e12:.1f} ps"

    # order
    begins = recent["lo_ip"]
    lag = {}
    for phase in LO_PHASES[1:]:
        times = rises[phase]
        after = np.searchsorted(times, begins)
        found = after < len(times)
        lag[phase] = float(np.median((times[after[found]] - begins[found]) / period % 1)) if found.any() else math.nan
    if all(abs(lag[phase] - quarter / 4) <= 1 / 8 for quarter, phase in enumerate(("lo_qn", "lo_in", "lo_qp"), 1)):
        return "wrong order: I and Q swapped, lo_qn rises a quarter period after lo_ip and lo_qp three quarters"
    if not all(abs(lag[phase] - quarter / 4) <= 1 / 8 for quarter, phase in enumerate(LO_PHASES[1:], 1)):
        return (f"wrong order: lo_qp, lo_in, lo_qn rise {lag['lo_qp']:.3f}, {lag['lo_in']:.3f}, {lag['lo_qn']:.3f} "
                f"LO periods after lo_ip, against 0.25, 0.5, 0.75")
    return None


def startup(folder: str | Path, data: str = STARTUP_DATA_NAME) -> Startup:
    """LO cycles from release until the divider's phases run in order, and their quadrature, duty and swing.

    A cycle runs from one lo_ip rise through lo_high/2 to the next, T = 1/f_lo later within T/8, and
    holds exactly one rise of lo_qp, lo_in and lo_qn, each within T/8 of T/4, T/2 and 3T/4.
    Quadrature errors are means of the pulse centres against lo_ip's centre in the same cycle, and they,
    duty and swing are taken over the last window_cycles cycles of the run.
    """
    log, (f_lo, lo_high, release, lo_cycles, window_cycles) = _parameters(
        folder, ("f_lo", "lo_high", "release", "lo_cycles", "window_cycles"))
    if _whole(window_cycles) is None:
        raise LogError(f"{log}: 'window_cycles' is not a whole number: {window_cycles:g}")
    period = 1 / f_lo

    path = log.parent / data
    table = read_window(path, STARTUP_COLUMNS)
    time = table["time"]
    waves = {phase: table[f"v({phase})"] for phase in LO_PHASES}

    # grid and run
    _uniform(time, path)
    end = float(time[-1])
    if _whole(end * f_lo - lo_cycles) != 0:
        raise LogError(f"{path}: data ends at LO cycle {end * f_lo:.6g}, "
                       f"not at the end of the run (lo_cycles = {lo_cycles:g})")
    if time[0] > release:
        raise LogError(f"{path}: data starts at {time[0] * 1e9:.6g} ns, after release at {release * 1e9:.6g} ns")
    start = end - window_cycles * period
    if release > start:
        raise LogError(f"{log}: release at LO cycle {release * f_lo:.6g} leaves fewer than "
                       f"window_cycles = {window_cycles:g} cycles before the end of the run")

    # edges after release
    rises, falls = {}, {}
    for phase in LO_PHASES:
        up, down = _crossings(time, waves[phase], lo_high / 2)
        rises[phase], falls[phase] = up[up >= release], down[down >= release]

    # settling
    settled = _settled(rises, period, end)
    run = 0.0 if settled is None else (end - settled) * f_lo
    if run < window_cycles - 1e-6:
        seen = _disorder(waves, rises, falls, release, period, start, end)
        if seen is None and settled is None:
            seen = "no cycle runs in order through to the end of the run"
        if seen is not None:
            raise LogError(f"{path}: LO phases never settle in order: {seen}")
        raise LogError(f"{path}: LO phases run in order for only {run:.2f} LO cycles before the end of the run, "
                       f"fewer than window_cycles = {window_cycles:g}")

    # pulse centres
    errors = {phase: [] for phase in LO_PHASES[1:]}
    for begin in rises["lo_ip"][rises["lo_ip"] >= start]:
        centres = []
        for phase in LO_PHASES:
            rise = np.searchsorted(rises[phase], begin)
            if rise == len(rises[phase]):
                break
            up = rises[phase][rise]
            fall = np.searchsorted(falls[phase], up)
            if fall == len(falls[phase]):
                break
            centres.append((up + falls[phase][fall]) / 2)
        else:
            for quarter, phase in enumerate(LO_PHASES[1:], start=1):
                errors[phase].append(((centres[quarter] - centres[0]) * f_lo - quarter / 4) * 360)
    if not errors["lo_qp"]:
        raise LogError(f"{path}: the window holds no LO cycle with all four pulses whole")

    # duty and swing
    duty, swing = [], []
    for phase in LO_PHASES:
        keep = time > start
        within = np.concatenate([[start], time[keep]])
        voltage = np.concatenate([[np.interp(start, time, waves[phase])], waves[phase][keep]])
        duty.append(_time_above(within, voltage, lo_high / 2) / (end - start))
        swing.append(float(np.max(voltage) - np.min(voltage)))

    return Startup(
        cycles=float((settled - release) * f_lo),
        error_qp_deg=float(np.mean(errors["lo_qp"])),
        error_in_deg=float(np.mean(errors["lo_in"])),
        error_qn_deg=float(np.mean(errors["lo_qn"])),
        duty_min=min(duty),
        duty_max=max(duty),
        swing_min_v=min(swing),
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
    start = readers.add_parser("startup", help="LO divider start-up, quadrature, duty and swing of one startup run")
    start.add_argument("run", help="run folder or its log")
    start.add_argument("--data", default=STARTUP_DATA_NAME, help="wrdata file in the run folder")
    arguments = parser.parse_args(argv)
    try:
        if arguments.reader == "speed":
            result = speed(arguments.run, arguments.length)
            lines = [f"tran_s = {result.seconds:.6g}", f"s_per_ns = {result.seconds_per_ns:.6g}"]
        elif arguments.reader == "lo_leak":
            result = lo_leak(arguments.run, arguments.data)
            lines = [
                f"lo_leak_dbm = {result.leak_dbm:.6g}",
                f"bb_offset_i_mv = {result.offset_i_mv:.6g}",
                f"bb_offset_q_mv = {result.offset_q_mv:.6g}",
                f"lo_power_uw = {result.lo_power_uw:.6g}",
            ]
        else:
            result = startup(arguments.run, arguments.data)
            lines = [
                f"startup_cycles = {result.cycles:.6g}",
                f"quadrature_error_deg = {result.quadrature_error_deg:.6g}",
                f"error_qp_deg = {result.error_qp_deg:.6g}",
                f"error_in_deg = {result.error_in_deg:.6g}",
                f"error_qn_deg = {result.error_qn_deg:.6g}",
                f"duty_min = {result.duty_min:.6g}",
                f"duty_max = {result.duty_max:.6g}",
                f"swing_min_v = {result.swing_min_v:.6g}",
            ]
    except LogError as error:
        print(f"tiaro.measure: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
