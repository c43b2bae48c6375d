from dataclasses import dataclass, field
from typing import Callable


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    vdd: float
    temp: float
    cap: str


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    nmos: str
    pmos: str
    capacitor: str
    vdd: float
    carrier_hz: float
    min_length_um: float
    cap_density_ff_um2: float
    layers: dict[str, tuple[int, int]]
    pin_datatype: int
    metals: list[str]
    cuts: dict[str, str]
    lef_names: dict[str, str]
    rules: dict[str, float]
    corners: dict[str, Corner]
    spice_init: list[str] = field(default_factory=list)
    spice_libs: Callable[[Corner], list[str]] | None = None

    def rule(self, name: str) -> int:
        """A rule value in nm."""
        if name not in self.rules:
            raise KeyError(f"{self.name} has no rule {name}")
        return round(self.rules[name] * 1000)
