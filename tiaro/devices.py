import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

DATA = Path(__file__).resolve().parent / "kits" / "data"
POLARITIES = ("nmos", "pmos")


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    """Characterised switch figures of one device type at one corner."""
    polarity: str
    lengths: np.ndarray
    finger_widths: np.ndarray
    vgs: np.ndarray
    ron: RegularGridInterpolator
    gate: RegularGridInterpolator
    drain: RegularGridInterpolator

    def _point(self, width: float, length: float, fingers: int) -> tuple[float, float]:
        if width <= 0 or length <= 0 or fingers < 1:
            raise DeviceError(f"{self.polarity}: w, l and fingers must be positive")
        finger_width = width / fingers
        if not (self.lengths[0] <= length <= self.lengths[-1]):
            raise DeviceError(f"{self.polarity}: l = {length:g} um lies outside the characterised "
                              f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        if not (self.finger_widths[0] <= finger_width <= self.finger_widths[-1]):
            raise DeviceError(f"{self.polarity}: finger width {finger_width:g} um lies outside the characterised "
                              f"{self.finger_widths[0]:g} to {self.finger_widths[-1]:g} um")
        return length, math.log(finger_width)

    def resistance(self, width: float, length: float, fingers: int, vgs: float) -> float:
        """On-resistance in ohm near zero drain-source voltage, source at the bulk."""
        length, finger = self._point(width, length, fingers)
        if not (self.vgs[0] <= vgs <= self.vgs[-1]):
            raise DeviceError(f"{self.polarity}: vgs = {vgs:g} V lies outside the characterised sweep")
        return float(self.ron((length, finger, vgs))) / width

    def gate_capacitance(self, width: float, length: float, fingers: int) -> float:
        """Gate charge from 0 V to the corner's vdd over vdd, in F, channel on at the end."""
        return float(self.gate(self._point(width, length, fingers))) * width * 1e-15

    def drain_capacitance(self, width: float, length: float, fingers: int) -> float:
        """Drain charge from 0 V to vdd over vdd, in F, device off."""
        return float(self.drain(self._point(width, length, fingers))) * width * 1e-15


@dataclass(frozen=True)
class CornerDevices:
    kit: str
    corner: str
    vdd: float
    nmos: Mos
    pmos: Mos
    cap_area_ff_um2: float
    cap_perimeter_ff_um: float

    def capacitor(self, width: float, length: float) -> float:
        """A MIM capacitor of the kit, in F."""
        return (self.cap_area_ff_um2 * width * length + self.cap_perimeter_ff_um * 2 * (width + length)) * 1e-15


def _array(table: dict, name: str, where: str, shape: tuple[int, ...]) -> np.ndarray:
    if name not in table:
        raise DeviceError(f"{where} has no {name}")
    try:
        values = np.array(table[name], dtype=float)
    except (TypeError, ValueError):
        raise DeviceError(f"{where}: {name} is not a table of numbers") from None
    if values.shape != shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise DeviceError(f"{where}: {name} is not a {'x'.join(map(str, shape))} table of positive numbers")
    return values


def load(kit: str, corner: str, path: str | Path | None = None) -> CornerDevices:
    path = Path(path) if path else DATA / f"{kit}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DeviceError(f"no device data for {kit} at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeviceError(f"{path} is not valid TOML: {error}") from None
    if data.get("kit") != kit:
        raise DeviceError(f"{path} holds data for {data.get('kit')!r}, not {kit}")
    if not isinstance(data.get(corner), dict):
        raise DeviceError(f"{path} has no corner {corner}")
    axes = {}
    for name in ("lengths_um", "finger_widths_um", "vgs"):
        values = np.array(data.get(name, []), dtype=float)
        if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0):
            raise DeviceError(f"{path}: {name} is not a rising list")
        axes[name] = values
    lengths, widths, vgs = axes["lengths_um"], axes["finger_widths_um"], axes["vgs"]
    table = data[corner]
    devices = {}
    for polarity in POLARITIES:
        where = f"{path} [{corner}.{polarity}]"
        if not isinstance(table.get(polarity), dict):
            raise DeviceError(f"{path} has no [{corner}.{polarity}]")
        entry = table[polarity]
        ron = _array(entry, "ron_ohm_um", where, (len(lengths), len(widths), len(vgs)))
        gate = _array(entry, "gate_ff_um", where, (len(lengths), len(widths)))
        drain = _array(entry, "drain_ff_um", where, (len(lengths), len(widths)))
        grid = (lengths, np.log(widths))
        devices[polarity] = Mos(polarity, lengths, widths, vgs,
                                RegularGridInterpolator((*grid, vgs), ron),
                                RegularGridInterpolator(grid, gate),
                                RegularGridInterpolator(grid, drain))
    capacitor = table.get("capacitor", {})
    try:
        area, perimeter = float(capacitor["area_ff_um2"]), float(capacitor["perimeter_ff_um"])
    except (KeyError, TypeError, ValueError):
        raise DeviceError(f"{path} [{corner}.capacitor] needs area_ff_um2 and perimeter_ff_um") from None
    if not (math.isfinite(area) and area > 0 and math.isfinite(perimeter)):
        raise DeviceError(f"{path} [{corner}.capacitor] is not a usable density")
    try:
        vdd = float(table["vdd"])
    except (KeyError, TypeError, ValueError):
        raise DeviceError(f"{path} [{corner}] has no vdd") from None
    return CornerDevices(kit, corner, vdd, devices["nmos"], devices["pmos"], area, perimeter)
