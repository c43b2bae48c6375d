import tomllib
from dataclasses import dataclass, field, fields
from pathlib import Path


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class MixerSizing:
    length_um: float
    finger_width_um: float
    first_fingers: int
    second_fingers: int
    unit_cap_side_um: float
    shunt_units: int
    pair_units: int


@dataclass(frozen=True)
class DriverSizing:
    length_um: float
    nmos_um: tuple[float, ...]
    pmos_um: tuple[float, ...]
    nmos_fingers: tuple[int, ...]
    pmos_fingers: tuple[int, ...]


@dataclass(frozen=True)
class DividerSizing:
    length_um: float
    latch_fingers: int
    clock_um: float
    data_um: float
    hold_um: float
    hold_fingers: int
    load_um: float
    load_length_um: float
    unit_um: float
    unit_length_um: float
    tail_units: int
    reference_pmos_um: float
    reference_length_um: float
    reference_ratio: int
    reference_resistor_um: float
    reference_resistor_length_um: float
    startup_um: float
    startup_pulldown_um: float
    startup_pulldown_length_um: float
    lift_um: float
    lift_units: int
    bias_resistor_um: float
    bias_resistor_length_um: float
    swing_um: float
    divider_um: float
    divider_length_um: float
    amplifier_um: float
    amplifier_pmos_um: float
    amplifier_units: int
    loop_cap_um: float
    loop_cap_length_um: float
    output_um: float
    output_length_um: float
    output_load_um: float
    output_load_length_um: float
    converter_um: float
    converter_pmos_um: float
    converter_units: int
    buffer_nmos_um: float
    buffer_pmos_um: float
    keeper_nmos_um: float
    keeper_pmos_um: float
    restore_nmos_um: float
    restore_pmos_um: float
    coupling_side_um: float


@dataclass(frozen=True)
class MatchSizing:
    source_ohm: float
    inductance_nh: float
    capacitance_ff: float


@dataclass(frozen=True)
class Sizing:
    kit: str
    mixer: MixerSizing
    drivers: DriverSizing | None = None
    divider: DividerSizing | None = None
    match: MatchSizing | None = None
    predicted: dict[str, float] = field(default_factory=dict)


def _section(data: dict, name: str, kind):
    if name not in data or not isinstance(data[name], dict):
        raise SizingError(f"sizing has no [{name}] table")
    table = data[name]
    values = {}
    for item in fields(kind):
        if item.name not in table:
            raise SizingError(f"[{name}] has no {item.name}")
        value = table[item.name]
        expected = int if item.type in (int, "int") else float
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"[{name}] {item.name} is not a number: {value!r}")
        if expected is int and not isinstance(value, int):
            raise SizingError(f"[{name}] {item.name} must be a whole number: {value!r}")
        if value <= 0:
            raise SizingError(f"[{name}] {item.name} must be positive: {value!r}")
        values[item.name] = expected(value)
    unknown = sorted(set(table) - set(values))
    if unknown:
        raise SizingError(f"[{name}] has unknown keys {unknown}")
    return kind(**values)


def _drivers(data: dict) -> DriverSizing | None:
    if "drivers" not in data:
        return None
    table = data["drivers"]
    if not isinstance(table, dict):
        raise SizingError("[drivers] is not a table")
    expected = {"length_um", "nmos_um", "pmos_um", "nmos_fingers", "pmos_fingers"}
    if set(table) != expected:
        raise SizingError(f"[drivers] needs exactly {sorted(expected)}")
    length = table["length_um"]
    if isinstance(length, bool) or not isinstance(length, (int, float)) or length <= 0:
        raise SizingError(f"[drivers] length_um is not a positive number: {length!r}")
    lists = {}
    for name in ("nmos_um", "pmos_um", "nmos_fingers", "pmos_fingers"):
        values = table[name]
        kind = int if name.endswith("fingers") else (int, float)
        if (not isinstance(values, list) or not values
                or any(isinstance(value, bool) or not isinstance(value, kind) or value <= 0 for value in values)):
            raise SizingError(f"[drivers] {name} is not a list of positive numbers")
        lists[name] = tuple(values)
    if len({len(values) for values in lists.values()}) != 1:
        raise SizingError("[drivers] lists differ in length")
    return DriverSizing(float(length), tuple(map(float, lists["nmos_um"])), tuple(map(float, lists["pmos_um"])),
                        lists["nmos_fingers"], lists["pmos_fingers"])


def _numbers(data: dict, name: str) -> dict[str, float]:
    if name not in data:
        return {}
    table = data[name]
    if not isinstance(table, dict):
        raise SizingError(f"[{name}] is not a table")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"[{name}] {key} is not a number: {value!r}")
    return {key: float(value) for key, value in table.items()}


def load(path: str | Path) -> Sizing:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"sizing file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"sizing file {path} is not valid TOML: {error}") from None
    if not isinstance(data.get("kit"), str):
        raise SizingError(f"sizing file {path} names no kit")
    unknown = sorted(set(data) - {"kit", "mixer", "drivers", "divider", "match", "predicted"})
    if unknown:
        raise SizingError(f"sizing file {path} has unknown tables {unknown}")
    match = _section(data, "match", MatchSizing) if "match" in data else None
    divider = _section(data, "divider", DividerSizing) if "divider" in data else None
    return Sizing(kit=data["kit"], mixer=_section(data, "mixer", MixerSizing), drivers=_drivers(data),
                  divider=divider, match=match, predicted=_numbers(data, "predicted"))
