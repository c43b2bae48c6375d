from dataclasses import dataclass, field

MOS_TERMINALS = ("d", "g", "s", "b")
CAP_TERMINALS = ("plus", "minus")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    nets: dict[str, str]

    def __post_init__(self):
        if self.w <= 0 or self.l <= 0 or self.fingers < 1:
            raise ValueError(f"{self.name}: w, l and fingers must be positive")
        if set(self.nets) not in (set(MOS_TERMINALS), set(CAP_TERMINALS)):
            raise ValueError(f"{self.name}: terminals {sorted(self.nets)} are neither a MOSFET's nor a capacitor's")

    @property
    def is_capacitor(self) -> bool:
        return "plus" in self.nets

    @property
    def finger_width(self) -> float:
        return self.w / self.fingers

    def terminals(self) -> tuple[str, ...]:
        return CAP_TERMINALS if self.is_capacitor else MOS_TERMINALS


@dataclass(frozen=True)
class Instance:
    name: str
    block: "Block"
    nets: dict[str, str]


@dataclass
class Block:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def __post_init__(self):
        names = [device.name for device in self.devices] + [instance.name for instance in self.instances]
        duplicated = sorted({name for name in names if names.count(name) > 1})
        if duplicated:
            raise ValueError(f"{self.name}: duplicated names {duplicated}")

    def device(self, name: str) -> Device:
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(f"{self.name} has no device {name}")

    def nets(self) -> set[str]:
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nets.values())
        for instance in self.instances:
            found.update(instance.nets.values())
        return found
