import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable


def pdk(folder: str) -> Path:
    """A kit's folder under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    return Path(root) / folder


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passive: str = "typ"


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    nmos: str
    pmos: str
    capacitor: str
    vdd: float
    vdd_range: tuple[float, float]
    carrier_hz: float
    min_length_um: float
    min_width_um: float
    cap_density_ff_um2: float
    corners: dict[str, Corner]
    model_lines: Callable[[Corner], list[str]]
    mos_parameters: Callable[[float, float, int], str]
    cap_parameters: Callable[[float, float], str]
    spice_init: list[str] = field(default_factory=list)

    # layout facts, absent until the kit's layout is drawn
    layers: dict[str, tuple[int, int]] = field(default_factory=dict)
    pin_datatype: int = 0
    label_datatype: int = 0
    metals: list[str] = field(default_factory=list)
    cuts: dict[str, str] = field(default_factory=dict)
    lef_names: dict[str, str] = field(default_factory=dict)
    rules: dict[str, float] = field(default_factory=dict)
    # metal, then the rule table's prefix of its wide-line space rule
    wide_space: dict[str, str] = field(default_factory=dict)

    def rule(self, name: str) -> int:
        """A rule value in nm."""
        if not self.rules:
            raise KeyError(f"{self.name} has no layout rules yet")
        if name not in self.rules:
            raise KeyError(f"{self.name} has no rule {name}")
        return round(self.rules[name] * 1000)

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise KeyError(f"{self.name} has no corner {name}: it has {', '.join(self.corners)}")
        return self.corners[name]

    def header(self, corner: Corner) -> list[str]:
        """Model set-up, temperature and vdd of a corner, for decks that tiaro runs itself."""
        return [*self.model_lines(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
