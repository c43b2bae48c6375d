import tomllib
from dataclasses import dataclass, fields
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
class Sizing:
    kit: str
    mixer: MixerSizing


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
    return Sizing(kit=data["kit"], mixer=_section(data, "mixer", MixerSizing))
