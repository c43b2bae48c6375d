import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiaro.measure.log import LO_PHASES, LogError, _parameters, _uniform, _whole, read_window

STARTUP_DATA_NAME = "startup.dat"
STARTUP_COLUMNS = ("time", *(f"v({phase})" for phase in LO_PHASES))
AND_WINDOWS = (("lo_ip", "lo_qn"), ("lo_ip", "lo_qp"), ("lo_in", "lo_qp"), ("lo_in", "lo_qn"))


@dataclass(frozen=True)
class Startup:
    cycles: float
    error_qp_deg: float
    error_in_deg: float
    error_qn_deg: float
    duty_min: float
    duty_max: float
    swing_min_v: float
    window_overlap_ps: float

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


def _window_overlap(rises: dict[str, np.ndarray], falls: dict[str, np.ndarray], start: float, path: Path) -> float:
    """Largest overlap in ps of neighbouring AND windows, from each window that starts at start or later
    to the one after it; negative for a gap."""
    high = {}
    for phase in LO_PHASES:
        down = falls[phase][falls[phase] > rises[phase][0]]
        high[phase] = (rises[phase][:len(down)], down)

    # windows in time order
    begins, stops, kinds = [], [], []
    for kind, (one, other) in enumerate(AND_WINDOWS):
        first = np.maximum.outer(high[one][0], high[other][0])
        last = np.minimum.outer(high[one][1], high[other][1])
        keep = first < last
        begins.append(first[keep])
        stops.append(last[keep])
        kinds.append(np.full(np.sum(keep), kind))
    order = np.argsort(np.concatenate(begins), kind="stable")
    begins, stops, kinds = (np.concatenate(part)[order] for part in (begins, stops, kinds))

    # neighbour pairs
    name = ["/".join(pair) for pair in AND_WINDOWS]
    overlaps = []
    for n in np.flatnonzero(begins[:-1] >= start):
        due = (kinds[n] + 1) % len(AND_WINDOWS)
        if kinds[n + 1] != due:
            raise LogError(f"{path}: no {name[due]} window between the {name[kinds[n]]} window at "
                           f"{begins[n] * 1e9:.6g} ns and the {name[kinds[n + 1]]} window at "
                           f"{begins[n + 1] * 1e9:.6g} ns")
        overlaps.append(stops[n] - begins[n + 1])
    if len(overlaps) < len(AND_WINDOWS):
        raise LogError(f"{path}: {len(overlaps)} pairs of neighbouring AND windows from {start * 1e9:.6g} ns, "
                       f"fewer than {len(AND_WINDOWS)}")
    return float(max(overlaps) * 1e12)


def startup(folder: str | Path, data: str = STARTUP_DATA_NAME) -> Startup:
    """LO cycles from release until the divider's phases run in order, and their quadrature, duty and swing.

    A cycle runs from one lo_ip rise through lo_high/2 to the next, T = 1/f_lo later within T/8, and
    holds exactly one rise of lo_qp, lo_in and lo_qn, each within T/8 of T/4, T/2 and 3T/4.
    Quadrature errors are means of the pulse centres against lo_ip's centre in the same cycle, and they,
    duty and swing are taken over the last window_cycles cycles of the run.
    The window overlap is the largest end of an AND window at lo_high/2 less the start of the next (lo_ip/lo_qn,
    lo_ip/lo_qp, lo_in/lo_qp, lo_in/lo_qn in turn) over the same cycles, positive where I and Q conduct together.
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
        window_overlap_ps=_window_overlap(rises, falls, start, path),
    )
