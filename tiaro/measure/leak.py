import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiaro.measure.log import LO_PHASES, LogError, _parameters, _uniform, _whole, read_window

LEAK_DATA_NAME = "lo_leak.dat"
LEAK_COLUMNS = ("time", "v(rf)", "v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)",
                *(f"v({phase})" for phase in LO_PHASES), *(f"i(v{phase})" for phase in LO_PHASES))


@dataclass(frozen=True)
class Leak:
    leak_dbm: float
    offset_i_mv: float
    offset_q_mv: float
    lo_power_uw: float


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
    window = read_window(path, LEAK_COLUMNS)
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
