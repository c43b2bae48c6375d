import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from tiaro import budget, kits, lo, measure, ngspice, sizing
from tiaro.circuit import Block, Device, Instance
from tiaro.kits.kit import Corner
from tiaro.mixer import switch_core
from tiaro.views import cell_layout, spice

ROOT = Path(__file__).resolve().parents[2]
KIT = "sg13g2"
DESIGN = ROOT / "designs" / f"{KIT}.toml"
VIEWS = ROOT / "build" / KIT
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / f"mixer_{KIT}.limits.toml"
POWER_FILE = ROOT / "designs" / f"{KIT}_divider_power.toml"
DEFAULT_OUTPUT = ROOT / "build" / "divider_study"
CONFIG_NAME = "divider_study.toml"

SUPPLY_DATA_NAME = "supply.dat"
LATCH_DATA_NAME = "latch.dat"
REGENERATION_DATA_NAME = "regeneration.dat"
INSTANCE = "xdivider"
SIDES = ("p", "n")
NOMINAL_2XLO = 4880e6

CANDIDATES = ("tail", "notail")
DIVIDER_CELLS = {"tail": "tiaro_lo_divider", "notail": "tiaro_lo_divider_notail"}
DESIGN_CELLS = {
    "input": ("tiaro_lo_input", lo.INPUT_PORTS),
    "drivers": ("tiaro_lo_drivers", lo.DRIVER_PORTS),
    "core": ("tiaro_mixer_core", ["rf", "lo_ip", "lo_in", "lo_qp", "lo_qn", "bb_ip", "bb_in", "bb_qp", "bb_qn", "vss"]),
}

CONDITIONS = {
    "tt": Corner("tt", "tt", 1.2, 27, "typ"),
    "ss_hot": Corner("ss_hot", "ss", 1.08, 85, "wcs"),
    "ff_cold": Corner("ff_cold", "ff", 1.32, -40, "bcs"),
    "slow_cold": Corner("slow_cold", "ss", 1.08, -40, "typ"),
    "fast_hot": Corner("fast_hot", "ff", 1.08, 85, "typ"),
}
# the power row is set at 1.2 V, so the slow and fast corners run again at that supply
POWER_CORNERS = {
    "tt": CONDITIONS["tt"],
    "ss_1v2": Corner("ss_1v2", "ss", 1.2, 85, "wcs"),
    "ff_1v2": Corner("ff_1v2", "ff", 1.2, -40, "bcs"),
}
REGENERATION_CONDITIONS = ("ff_cold", "fast_hot")

# supply sources and the nets they feed
DRIVER_SUPPLY = "vsupply"
DIVIDER_SUPPLY = "v_vdd_divider"
SPLIT_SUPPLIES = {"tiaro_lo_bias": "vdd_bias", "tiaro_lo_latch": "vdd_latch", "tiaro_lo_restore": "vdd_restore"}
SPLIT_CORES = ("extracted", "schematic", "none")

LATCH_IC = {"m": "0", "mb": "{vdd}", "s": "{vdd}", "sb": "0"}
LATCH_NETS = ("m", "mb", "s", "sb")
LATCH_COLUMNS = ("time", "v(ckp)", "v(ckn)", f"v({INSTANCE}.m)", f"v({INSTANCE}.mb)")
REGENERATION_COLUMNS = ("time", f"v({INSTANCE}.m)", f"v({INSTANCE}.mb)")

# a message of measure.startup that says the divider does not divide, as against a broken run
_NO_DIVISION = re.compile(r"LO phases (never settle in order|run in order for only).*", re.S)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    f_lo: float = NOMINAL_2XLO / 2
    clock_peak: float = 0.4
    source_ohm: float = 50.0
    steps_per_cycle: int = 60
    ramp_cycles: int = 4
    release_cycles: int = 100
    startup_cycles: int = 160
    settle_cycles: int = 4
    steady_cycles: int = 60
    window_cycles: int = 20
    regeneration_cycles: int = 10
    start_difference_v: float = 0.01
    hold_offset_v: float = 0.4
    step_ratio: float = 1.025
    sweep_limit: int = 40

    def __post_init__(self):
        if self.settle_cycles + 2 * self.window_cycles > self.steady_cycles:
            raise StudyError("a steady run must hold the settling and two windows")
        if self.release_cycles + self.window_cycles > self.startup_cycles:
            raise StudyError("a start-up run must hold the release and a window")
        if self.ramp_cycles > self.release_cycles:
            raise StudyError("the supply ramp must end before release")
        if not 1 < self.step_ratio <= measure.MAX_STEP:
            raise StudyError(f"a sweep step must lie above 1 and at most {measure.MAX_STEP}")

    @property
    def period(self) -> float:
        return 1 / self.f_lo


# the divider without a tail as the study of commit a641720 chose it, before the redesign
NOTAIL_SIZING = {
    "length_um": 0.13, "clock_um": 4.0, "clock_fingers": 4, "data_um": 3.0, "data_fingers": 3,
    "hold_um": 1.5, "hold_fingers": 2, "load_um": 1.0, "load_length_um": 0.13,
    "restore_nmos_um": 0.4, "restore_pmos_um": 1.2, "keeper_nmos_um": 0.15, "keeper_pmos_um": 0.3,
    "reference_um": 0.6, "reference_length_um": 2.0, "diode_um": 2.0, "diode_fingers": 2,
    "bias_resistor_um": 0.15, "bias_resistor_length_um": 0.3,
}
NOTAIL_LATCHES = {
    "m": {"d": "sb", "db": "s", "q": "m", "qb": "mb", "track": "ckp", "hold": "ckn"},
    "s": {"d": "m", "db": "mb", "q": "s", "qb": "sb", "track": "ckn", "hold": "ckp"},
}
NOTAIL_RESTORES = {"m": {"m": "d_in", "mb": "d_ip"}, "s": {"s": "d_qn", "sb": "d_qp"}}
NOTAIL_ORDER = [
    "nckb_s", "nck_m", "nbias_p", "ndio", "pref", "nckb_m", "nbias_n", "nck_s",
    "nh_mb", "nh_m", "nd_m", "pl_m", "nr_in", "pr_in", "nd_s", "pl_s",
    "nd_sb", "pl_sb", "nr_ip", "pr_ip", "nd_mb", "pl_mb", "nh_s", "nh_sb",
    "nr_qn", "pr_qn", "nr_qp", "pr_qp", "nk_in", "pk_in", "nk_ip", "pk_ip", "nk_qn", "pk_qn", "nk_qp", "pk_qp",
]
NOTAIL_SIDES = {port: "left" if port.startswith("ck") else "right"
                for port in lo.DIVIDER_PORTS if port.startswith(("ck", "d_"))}


def _mos(kit, name, model, width, length, fingers, drain, gate, source):
    bulk = "vss" if model == kit.nmos else "vdd"
    return Device(name, model, width, length, fingers, {"d": drain, "g": gate, "s": source, "b": bulk})


def notail_divider(kit, name: str = DIVIDER_CELLS["notail"]) -> Block:
    """Current-mode latches with no tail on the coupled clocks, triode loads with their gates on vss,
    an inverter on each latch output with weak keepers, and a diode clock bias, in one flat cell."""
    size = NOTAIL_SIZING
    n, p, length = kit.nmos, kit.pmos, size["length_um"]
    devices = [
        _mos(kit, "pref", p, size["reference_um"], size["reference_length_um"], 1, "vb", "vss", "vdd"),
        _mos(kit, "ndio", n, size["diode_um"], length, size["diode_fingers"], "vb", "vb", "vss"),
        _mos(kit, "nbias_p", n, size["bias_resistor_um"], size["bias_resistor_length_um"], 1, "ckp", "vdd", "vb"),
        _mos(kit, "nbias_n", n, size["bias_resistor_um"], size["bias_resistor_length_um"], 1, "ckn", "vdd", "vb"),
    ]
    for tag, nets in NOTAIL_LATCHES.items():
        track, hold = f"t_{tag}", f"h_{tag}"
        clock = (size["clock_um"], length, size["clock_fingers"])
        data = (size["data_um"], length, size["data_fingers"])
        keep = (size["hold_um"], length, size["hold_fingers"])
        load = (size["load_um"], size["load_length_um"], 1)
        devices += [
            _mos(kit, f"nck_{tag}", n, *clock, track, nets["track"], "vss"),
            _mos(kit, f"nd_{tag}b", n, *data, nets["qb"], nets["d"], track),
            _mos(kit, f"pl_{tag}b", p, *load, nets["qb"], "vss", "vdd"),
            _mos(kit, f"nd_{tag}", n, *data, nets["q"], nets["db"], track),
            _mos(kit, f"pl_{tag}", p, *load, nets["q"], "vss", "vdd"),
            _mos(kit, f"nh_{tag}b", n, *keep, nets["qb"], nets["q"], hold),
            _mos(kit, f"nh_{tag}", n, *keep, nets["q"], nets["qb"], hold),
            _mos(kit, f"nckb_{tag}", n, *clock, hold, nets["hold"], "vss"),
        ]
        (first, first_out), (second, second_out) = NOTAIL_RESTORES[tag].items()
        for source, output, other in ((first, first_out, second_out), (second, second_out, first_out)):
            phase = output[2:]
            devices += [
                _mos(kit, f"nr_{phase}", n, size["restore_nmos_um"], length, 1, output, source, "vss"),
                _mos(kit, f"pr_{phase}", p, size["restore_pmos_um"], length, 1, output, source, "vdd"),
                _mos(kit, f"nk_{phase}", n, size["keeper_nmos_um"], length, 1, output, other, "vss"),
                _mos(kit, f"pk_{phase}", p, size["keeper_pmos_um"], length, 1, output, other, "vdd"),
            ]
    found = {device.name: device for device in devices}
    if sorted(found) != sorted(NOTAIL_ORDER):
        raise StudyError(f"{name}: the layout order does not list the devices {sorted(found)}")
    return Block(name, list(lo.DIVIDER_PORTS), [found[device] for device in NOTAIL_ORDER])


def split_divider(block: Block) -> Block:
    """The hierarchical divider with each instance's vdd on the supply of its group."""
    if block.devices:
        raise StudyError(f"{block.name} has devices outside its instances, which no split supply feeds")
    instances = []
    for instance in block.instances:
        supply = SPLIT_SUPPLIES.get(instance.block.name)
        if supply is None:
            raise StudyError(f"{block.name}: instance {instance.name} of {instance.block.name} belongs to no "
                             f"supply of the split")
        nets = {port: supply if net == "vdd" else net for port, net in instance.nets.items()}
        instances.append(Instance(instance.name, instance.block, nets))
    supplies = list(dict.fromkeys(SPLIT_SUPPLIES.values()))
    ports = [port for port in block.ports if port not in ("vdd", "vss")] + supplies + ["vss"]
    split = Block(f"{block.name}_split", ports, [], instances)
    if "vdd" in split.nets():
        raise StudyError(f"{split.name} still holds vdd")
    return split


# extraction

@dataclass(frozen=True)
class Cell:
    name: str
    layout: Path
    schematic: Path
    ports: tuple[str, ...]


def _toml_value(value) -> str:
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"cannot write {value!r} into a configuration")
    return repr(value)


def _relative(path: Path) -> str:
    return os.path.relpath(Path(path).resolve(), ROOT)


def extraction_config(cells: list[Cell], limits: Path = LIMITS) -> str:
    """An analog configuration with the corners of the limits file and one cell for each to extract."""
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{limits}: {error}") from None
    if len(corners) != 3:
        raise StudyError(f"{limits}: expected three corners, found {len(corners)}")
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', ""]
    for corner in corners:
        lines += ["[[corner]]", *(f"{key} = {_toml_value(value)}" for key, value in corner.items()), ""]
    for cell in cells:
        lines += [
            "[[cell]]",
            f"name = {_toml_value(cell.name)}",
            f"layout = {_toml_value(_relative(cell.layout))}",
            f"schematic = {_toml_value(_relative(cell.schematic))}",
            f"ports = {_toml_value(' '.join(cell.ports))}",
            'parasitics = "rc"',
            "",
        ]
    return "\n".join(lines)


def extract(cells: list[Cell], output: Path) -> dict[str, Path]:
    """Run signoff extract on every cell and copy each netlist into output/extracted."""
    signoff = shutil.which("signoff")
    if signoff is None:
        raise StudyError("signoff is not on PATH; the study extracts its cells with signoff extract")
    for cell in cells:
        for path in (cell.layout, cell.schematic):
            if not Path(path).exists():
                raise StudyError(f"{cell.name}: {path} is missing")
    output.mkdir(parents=True, exist_ok=True)
    config = output / CONFIG_NAME
    config.write_text(extraction_config(cells))
    started = time.time()
    command = [signoff, "extract", _relative(config), *(cell.name for cell in cells)]
    completed = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = completed.stdout.decode("utf-8", "replace")
    (output / "extract.log").write_text(log)
    if completed.returncode != 0:
        tail = "\n".join(log.strip().splitlines()[-15:])
        raise StudyError(f"signoff extract failed with {completed.returncode} ({output / 'extract.log'}):\n{tail}")

    found = {}
    folder = output / "extracted"
    folder.mkdir(exist_ok=True)
    for cell in cells:
        netlist = EXTRACTED / f"{cell.name}.spice"
        if not netlist.exists() or netlist.stat().st_mtime < started - 1:
            raise StudyError(f"signoff extract wrote no {netlist}")
        copy = folder / netlist.name
        shutil.copyfile(netlist, copy)
        found[cell.name] = copy
    return found


def netlist_nodes(path: Path, subcircuit: str) -> set[str]:
    """Every node name inside one subcircuit of a netlist, ports included."""
    nodes, inside = set(), False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            nodes.update(words[2:])
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xmrc":
            nodes.update(word for word in words[1:] if "=" not in word)
    if not nodes:
        raise StudyError(f"{path} holds no subcircuit {subcircuit}")
    return nodes


def _same_netlist(path: Path, text: str) -> bool:
    def body(lines):
        return [line.rstrip() for line in lines.splitlines() if line.strip() and not line.startswith("*")]

    return Path(path).exists() and body(Path(path).read_text()) == body(text)


# decks

@dataclass(frozen=True)
class Parts:
    """Netlist files of a deck, the divider's subcircuit and the nets that a testbench reaches in it."""
    divider: Path
    divider_cell: str
    input: Path
    drivers: Path
    core: Path | None
    reference: bool


def _number(value: float) -> str:
    return f"{value:.12g}"


def supply_node(source: str) -> str:
    if source == DRIVER_SUPPLY:
        return "vdd"
    if not source.startswith("v_"):
        raise StudyError(f"supply source {source} names no net")
    return source[2:]


def supply_columns(sources: list[str]) -> tuple[str, ...]:
    return ("time", *(f"v({supply_node(source)})" for source in sources), *(f"i({source})" for source in sources),
            *(f"v(lo2x_{side})" for side in SIDES), *(f"i(vck_{side})" for side in SIDES))


def deck(parts: Parts, bench: Bench, kind: str, title: str, f_lo: float | None = None,
         steps_per_cycle: int | None = None, sources: tuple[str, ...] = (DRIVER_SUPPLY, DIVIDER_SUPPLY),
         clocks: tuple[float, float] | None = None, ic: dict[str, float] | None = None) -> str:
    """One run of the divider, the drivers and the core.

    kind "steady" runs at a constant supply from the latches' .ic, "startup" from a supply ramp with the
    latch outputs (and the reference gates, where there are any) held until release, and "regeneration"
    with DC sources on the clock nodes in place of the input cell, from the .ic given.
    """
    if kind not in ("steady", "startup", "regeneration"):
        raise StudyError(f"unknown run kind {kind!r}")
    f_lo = f_lo or bench.f_lo
    steps_per_cycle = steps_per_cycle or bench.steps_per_cycle
    period = 1 / f_lo
    step = period / steps_per_cycle
    cycles = {"steady": bench.steady_cycles, "startup": bench.startup_cycles,
              "regeneration": bench.regeneration_cycles}[kind]
    release = (bench.release_cycles if kind == "startup" else bench.settle_cycles) * period
    ramp = bench.ramp_cycles * period
    divider_ports = ports_of(parts.divider, parts.divider_cell)
    includes = [parts.divider, parts.drivers] + ([parts.input] if kind != "regeneration" else [])
    includes += [parts.core] if parts.core is not None else []

    lines = [
        f"divider study, {title}, {kind} run",
        *(f".include '{Path(path).resolve()}'" for path in includes),
        f".param period={_number(period)} step={_number(step)}",
        f".csparam f_lo = {_number(f_lo)}",
        ".csparam lo_high = {vdd}",
        f".csparam release = {_number(release)}",
        f".csparam lo_cycles = {cycles}",
        f".csparam window_cycles = {bench.window_cycles}",
        "",
        "* supplies",
        *(f"{source} {supply_node(source)} 0 " + (f"pwl(0 0 {_number(ramp)} {{vdd}})" if kind == "startup"
                                                  else "{vdd}") for source in sources),
        "",
    ]
    if kind == "regeneration":
        if clocks is None:
            raise StudyError("a regeneration run needs the clock levels")
        lines += ["* clocks held, the master holding",
                  f"vckp ckp 0 {_number(clocks[0])}", f"vckn ckn 0 {_number(clocks[1])}", ""]
    else:
        lines += [
            "* 2xLO",
            f"vck_p lo2x_p 0 sin({{vdd/2}} {_number(bench.clock_peak)} {_number(2 * f_lo)})",
            f"vck_n lo2x_n 0 sin({{vdd/2}} {_number(-bench.clock_peak)} {_number(2 * f_lo)})",
            "xinput lo2x_p lo2x_n ckp ckn tiaro_lo_input",
            "",
        ]
    divider_supplies = [supply_node(source) for source in sources if source != DRIVER_SUPPLY]
    nets = []
    for port in divider_ports:
        if port == "vss":
            nets.append("0")
        elif port.startswith("vdd"):
            nets.append(port if port in divider_supplies else "vdd_divider")
        else:
            nets.append(port)
    lines += [
        "* divider, drivers and core",
        f"{INSTANCE} {' '.join(nets)} {parts.divider_cell}",
        "xdrivers d_ip d_in d_qp d_qn lo_ip lo_in lo_qp lo_qn vdd 0 tiaro_lo_drivers",
    ]
    if parts.core is not None:
        lines += ["xcore rf lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn 0 tiaro_mixer_core",
                  f"rrf rf 0 {_number(bench.source_ohm)}"]
    lines.append("")

    if kind == "startup":
        held = "vdd_divider" if "vdd_divider" in nets else divider_supplies[0]
        lines += [
            "* latch outputs shorted" + (" and the reference's gates held at zero current" if parts.reference else "")
            + " until release",
            f"vhold hold 0 pwl(0 1 {{{_number(release)}}} 1 {{{_number(release)} + 3*step}} 0)",
            f"smaster {INSTANCE}.m {INSTANCE}.mb hold 0 short",
            f"sslave {INSTANCE}.s {INSTANCE}.sb hold 0 short",
        ]
        if parts.reference:
            lines += [f"snref {INSTANCE}.nref 0 hold 0 short", f"spref {INSTANCE}.pref {held} hold 0 short"]
        lines += [".model short sw vt=0.5 vh=0 ron=10 roff=1e12", ""]
    else:
        values = ic if ic is not None else LATCH_IC
        lines.append(".ic " + " ".join(f"v({INSTANCE}.{net})={value if isinstance(value, str) else _number(value)}"
                                       for net, value in values.items()))

    phases = f"wrdata {measure.STARTUP_DATA_NAME} {' '.join(f'v({phase})' for phase in measure.LO_PHASES)}"
    records = {"steady": [phases,
                          f"wrdata {SUPPLY_DATA_NAME} {' '.join(supply_columns(list(sources))[1:])}",
                          f"wrdata {LATCH_DATA_NAME} {' '.join(LATCH_COLUMNS[1:])}"],
               "startup": [phases],
               "regeneration": [f"wrdata {REGENERATION_DATA_NAME} {' '.join(REGENERATION_COLUMNS[1:])}"]}[kind]
    lines += [
        ".options klu",
        f".tran {{step}} {_number(cycles * period)} 0 {{step}}",
        ".control",
        "run",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        *records,
        # echo rounds to six digits, too few for the sweep's frequencies, and print keeps them all
        "print f_lo",
        *(f"echo {name} = $&{name}" for name in ("lo_high", "release", "lo_cycles", "window_cycles")),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ports_of(path: Path, subcircuit: str) -> list[str]:
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subcircuit:
            return words[2:]
    raise StudyError(f"{path} holds no subcircuit {subcircuit}")


# readers

def read_supply(path: str | Path, sources: list[str]) -> dict[str, np.ndarray]:
    try:
        return measure.read_window(path, supply_columns(sources))
    except measure.LogError as error:
        raise StudyError(str(error)) from None


def last_cycles(time: np.ndarray, f_lo: float, cycles: int, path, skip: int = 0) -> slice:
    """Samples of a whole number of LO cycles that end skip cycles before the end of the run.

    The last point lies a whole number of cycles after the first and is left out, so that every sum
    covers whole cycles.
    """
    steps = np.diff(time)
    step = (time[-1] - time[0]) / len(steps)
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise StudyError(f"{path}: time steps are not uniform")
    per_cycle = 1 / (f_lo * step)
    if abs(per_cycle - round(per_cycle)) > 1e-6 * per_cycle:
        raise StudyError(f"{path}: an LO cycle holds {per_cycle:.6g} steps, not a whole number")
    per_cycle = round(per_cycle)
    stop = len(time) - 1 - skip * per_cycle
    start = stop - cycles * per_cycle
    if start < 0:
        raise StudyError(f"{path}: {(len(time) - 1) / per_cycle:.6g} LO cycles of data, "
                         f"the window needs {cycles + skip}")
    return slice(start, stop)


def supply_power(table: dict[str, np.ndarray], source: str, window: slice) -> float:
    """Mean power that an ngspice voltage source delivers into the circuit at its net."""
    return float(np.mean(-table[f"i({source})"][window] * table[f"v({supply_node(source)})"][window]))


def input_admittance(table: dict[str, np.ndarray], side: str, frequency: float, window: slice, path) -> complex:
    """Admittance that a 2xLO source sees, from the fundamental of its current and voltage."""
    time = table["time"][window]
    rotation = np.exp(-2j * np.pi * frequency * time)
    voltage = 2 * np.mean(table[f"v(lo2x_{side})"][window] * rotation)
    current = -2 * np.mean(table[f"i(vck_{side})"][window] * rotation)
    if abs(voltage) == 0:
        raise StudyError(f"{path}: v(lo2x_{side}) holds nothing at {frequency / 1e6:g} MHz")
    return complex(current / voltage)


@dataclass
class Phases:
    divides: bool
    reason: str = ""
    cycles: float = math.nan
    error_deg: float = math.nan
    duty_min: float = math.nan
    duty_max: float = math.nan
    swing_min_v: float = math.nan
    overlap_ps: float = math.nan
    rises: dict[str, int] = field(default_factory=dict)


@dataclass
class Supply:
    power_mw: dict[str, float]
    drift: float
    cin_ff: dict[str, float]
    gin_us: dict[str, float]


@dataclass
class Latch:
    clock_bias_v: float
    common_v: float
    swing_v: float


@dataclass
class Regeneration:
    regenerates: bool
    seconds: float = math.nan
    reason: str = ""
    swing_v: float = math.nan


def count_rises(folder: Path, f_lo: float, window_cycles: int, high: float) -> dict[str, int]:
    """Rises of each LO phase through high/2 over the last window of the run."""
    path = Path(folder) / measure.STARTUP_DATA_NAME
    try:
        table = measure.read_window(path, measure.STARTUP_COLUMNS)
    except measure.LogError as error:
        raise StudyError(str(error)) from None
    window = last_cycles(table["time"], f_lo, window_cycles, path)
    rises = {}
    for phase in measure.LO_PHASES:
        above = table[f"v({phase})"][window.start:window.stop + 1] >= high / 2
        rises[phase] = int(np.sum(above[1:] & ~above[:-1]))
    return rises


def read_phases(folder: Path, bench: Bench, high: float, f_lo: float | None = None) -> Phases:
    f_lo = f_lo or bench.f_lo
    try:
        found = measure.startup(folder)
    except measure.LogError as error:
        match = _NO_DIVISION.search(str(error))
        if match is None:
            raise StudyError(str(error)) from None
        return Phases(divides=False, reason=match.group(0),
                      rises=count_rises(folder, f_lo, bench.window_cycles, high))
    return Phases(divides=True, cycles=found.cycles, error_deg=found.quadrature_error_deg,
                  duty_min=found.duty_min, duty_max=found.duty_max, swing_min_v=found.swing_min_v,
                  overlap_ps=found.window_overlap_ps, rises=count_rises(folder, f_lo, bench.window_cycles, high))


def read_steady(folder: Path, bench: Bench, sources: list[str]) -> Supply:
    path = Path(folder) / SUPPLY_DATA_NAME
    table = read_supply(path, sources)
    window = last_cycles(table["time"], bench.f_lo, bench.window_cycles, path)
    before = last_cycles(table["time"], bench.f_lo, bench.window_cycles, path, skip=bench.window_cycles)
    power = {source: 1e3 * supply_power(table, source, window) for source in sources}
    total = sum(power.values())
    earlier = sum(1e3 * supply_power(table, source, before) for source in sources)
    if total <= 0:
        raise StudyError(f"{path}: the supplies deliver {total:.4g} mW")
    cin, gin = {}, {}
    omega = 2 * np.pi * 2 * bench.f_lo
    for side in SIDES:
        admittance = input_admittance(table, side, 2 * bench.f_lo, window, path)
        cin[side] = 1e15 * admittance.imag / omega
        gin[side] = 1e6 * admittance.real
    return Supply(power_mw=power, drift=(total - earlier) / total, cin_ff=cin, gin_us=gin)


def read_latch(folder: Path, bench: Bench) -> Latch:
    """Clock bias as the mean of ckp and ckn, and the master's common level and largest output
    difference, over the last window of a steady run."""
    path = Path(folder) / LATCH_DATA_NAME
    try:
        table = measure.read_window(path, LATCH_COLUMNS)
    except measure.LogError as error:
        raise StudyError(str(error)) from None
    window = last_cycles(table["time"], bench.f_lo, bench.window_cycles, path)
    true, complement = table[f"v({INSTANCE}.m)"][window], table[f"v({INSTANCE}.mb)"][window]
    bias = float(np.mean(table["v(ckp)"][window] + table["v(ckn)"][window]) / 2)
    return Latch(clock_bias_v=bias, common_v=float(np.mean(true + complement) / 2),
                 swing_v=float(np.max(np.abs(true - complement))))


def read_regeneration(path: str | Path, swing: float | None = None) -> Regeneration:
    """Whether the master's output difference grows from its start to 90 % of the latch swing, keeping
    its sign, and the time it takes from the start of the run.

    With no swing given, the reference is the largest difference that the run itself reaches.
    """
    path = Path(path)
    try:
        table = measure.read_window(path, REGENERATION_COLUMNS)
    except measure.LogError as error:
        raise StudyError(str(error)) from None
    time_s = table["time"]
    if np.any(np.diff(time_s) <= 0):
        raise StudyError(f"{path}: time does not rise")
    difference = table[f"v({INSTANCE}.m)"] - table[f"v({INSTANCE}.mb)"]
    start = float(difference[0])
    if start == 0:
        raise StudyError(f"{path}: the outputs start equal")
    along = difference * math.copysign(1, start)
    end = float(along[-1])
    if -end >= abs(start):
        return Regeneration(False, reason=f"settles the other way, at {1e3 * end:.1f} mV")
    if float(np.max(along)) <= abs(start) or end < abs(start):
        return Regeneration(False, reason=f"decays from {1e3 * abs(start):.1f} to {1e3 * end:.2f} mV")
    if swing is None:
        swing = float(np.max(along))
    if not math.isfinite(swing) or swing <= abs(start):
        raise StudyError(f"{path}: a latch swing of {swing:.4g} V is no more than the starting difference "
                         f"of {abs(start):.4g} V")
    target = 0.9 * swing
    reached = np.flatnonzero(along >= target)
    if not len(reached):
        return Regeneration(False, reason=f"reaches only {1e3 * end:.1f} of {1e3 * target:.1f} mV by the end "
                                          f"of the run", swing_v=swing)
    index = int(reached[0])
    if index == 0:
        raise StudyError(f"{path}: the difference starts above 90 % of the swing")
    fraction = (target - along[index - 1]) / (along[index] - along[index - 1])
    seconds = time_s[index - 1] + fraction * (time_s[index] - time_s[index - 1]) - time_s[0]
    return Regeneration(True, float(seconds), swing_v=swing)


# sweep

def sweep_frequency(bench: Bench, step: int) -> float:
    """2xLO frequency of a sweep step; step 0 is the nominal."""
    return NOMINAL_2XLO * bench.step_ratio ** step


def next_steps(verdicts: list[bool], count: int, limit: int) -> list[int]:
    """The sweep steps to run next, given whether each step so far divides, in order from step 0.

    A sweep ends when step 0 does not divide, when two steps fail and the last one run fails, or at the
    last step allowed if that one fails.
    """
    if not verdicts:
        return list(range(count))
    if not verdicts[0]:
        return []
    failing = verdicts.count(False)
    if failing >= 2 and not verdicts[-1]:
        return []
    if len(verdicts) > limit:
        if not verdicts[-1]:
            return []
        raise StudyError(f"the sweep still divides within {limit} steps")
    return list(range(len(verdicts), min(len(verdicts) + count, limit + 1)))


# process corners of the power file, each run at the nominal supply
POWER_PROCESSES = {"tt": "tt", "ss": "ss_1v2", "ff": "ff_1v2"}


def host_processor(path: Path = Path("/proc/cpuinfo")) -> str:
    try:
        for line in path.read_text().splitlines():
            key, _, value = line.partition(":")
            if key.strip() == "model name":
                return value.strip()
    except OSError:
        pass
    return "unknown"


# study

@dataclass
class Task:
    job: ngspice.Job
    candidate: str
    condition: str
    kind: str
    sources: tuple[str, ...] = ()
    step: int = 0
    f_lo: float = 0.0


@dataclass
class Outcome:
    candidate: str
    condition: str
    kind: str
    folder: str
    phases: Phases | None = None
    supply: Supply | None = None
    latch: Latch | None = None


@dataclass
class Sweep:
    candidate: str
    condition: str
    folders: dict[int, str] = field(default_factory=dict)
    verdicts: dict[int, bool] = field(default_factory=dict)
    highest_mhz: float = math.nan
    first_fail_mhz: float = math.nan
    margin_pct: float = math.nan
    note: str = ""

    def ordered(self) -> list[bool]:
        return [self.verdicts[step] for step in sorted(self.verdicts)]


@dataclass
class Check:
    frequency_mhz: float
    divides: bool
    next_mhz: float
    next_divides: bool
    agrees: bool


@dataclass
class Views:
    parts: dict[str, Parts]
    schematic_core: Path
    split: Path
    sources: dict[str, str]
    hashes: dict[str, str]


class Study:
    def __init__(self, bench: Bench, output: Path, jobs: int, names: list[str], tail_view: str):
        self.bench, self.output, self.jobs, self.names, self.tail_view = bench, output, jobs, names, tail_view
        self.kit = kits.load(KIT)
        try:
            self.design = sizing.load(DESIGN)
        except sizing.SizingError as error:
            raise StudyError(str(error)) from None
        if self.design.divider is None or self.design.drivers is None:
            raise StudyError(f"{DESIGN} holds no [divider] or [drivers] table")
        self.runs = 0
        self.outcomes: dict[tuple[str, str, str], Outcome] = {}
        self.sweeps: dict[tuple[str, str], Sweep] = {}
        self.regeneration: dict[tuple[str, str], tuple[Latch, Regeneration | None, str]] = {}
        self.references: dict[tuple[str, str], float | None] = {}
        self.split: dict[str, Outcome] = {}
        self.check: Check | None = None
        self.check_note = ""

    # netlists

    def views(self) -> Views:
        kit, design, output = self.kit, self.design, self.output
        folder = output / "netlists"
        folder.mkdir(parents=True, exist_ok=True)
        source = _relative(DESIGN)
        sources, cells = {}, []

        # the design's cells, as make views draws them
        blocks = {"input": lo.input_stage(kit, design.divider), "drivers": lo.drivers(kit, design.drivers),
                  "core": switch_core(kit, design.mixer)}
        if "tail" in self.names and self.tail_view == "extracted":
            blocks["tail"] = lo.divider(kit, design.divider)
        for key, block in blocks.items():
            schematic = VIEWS / f"{block.name}.spice"
            layout = VIEWS / f"{block.name}.gds"
            if not layout.exists():
                raise StudyError(f"{layout} is missing; run make views" +
                                 (" or pass --tail schematic" if key == "tail" else ""))
            if not _same_netlist(schematic, spice.netlist(block, kit, source)):
                raise StudyError(f"{schematic} is not the netlist of {DESIGN.name} as it stands; run make views" +
                                 (" or pass --tail schematic" if key == "tail" else ""))
            cells.append(Cell(block.name, layout, schematic, tuple(block.ports)))
            sources[key] = f"extracted from {_relative(layout)}"

        # the divider without a tail, drawn here
        if "notail" in self.names:
            block = notail_divider(kit)
            drawn = output / "notail"
            drawn.mkdir(parents=True, exist_ok=True)
            try:
                canvas = cell_layout.draw(kit, block, sides=NOTAIL_SIDES, labels=list(LATCH_NETS))
            except ValueError as error:
                raise StudyError(f"{block.name} cannot be drawn: {error}") from None
            canvas.layout.write(str(drawn / f"{block.name}.gds"))
            (drawn / f"{block.name}.spice").write_text(spice.netlist(block, kit, "tiaro.studies.divider"))
            cells.append(Cell(block.name, drawn / f"{block.name}.gds", drawn / f"{block.name}.spice",
                              tuple(block.ports)))
            sources["notail"] = f"extracted from {_relative(drawn / f'{block.name}.gds')}"

        extracted = extract(cells, output)
        files = {key: extracted[block.name] for key, block in blocks.items()}
        if "notail" in self.names:
            files["notail"] = extracted[DIVIDER_CELLS["notail"]]
        if "tail" in self.names and self.tail_view == "schematic":
            path = folder / "tiaro_lo_divider.spice"
            path.write_text(spice.netlist(lo.divider(kit, design.divider), kit, source))
            files["tail"] = path
            sources["tail"] = f"schematic, tiaro.views.spice.netlist of tiaro.lo.divider from {source}"

        # nets that the benches reach inside the divider
        parts = {}
        for name in self.names:
            wanted = set(LATCH_NETS) | ({"nref", "pref"} if name == "tail" else set())
            if name == "notail" or self.tail_view == "extracted":
                missing = sorted(wanted - netlist_nodes(files[name], DIVIDER_CELLS[name]))
                if missing:
                    raise StudyError(f"{files[name]}: no node {', '.join(missing)}; the layout must label them")
            parts[name] = Parts(files[name], DIVIDER_CELLS[name], files["input"], files["drivers"], files["core"],
                                reference=name == "tail")

        schematic_core = folder / "tiaro_mixer_core.spice"
        schematic_core.write_text(spice.netlist(blocks["core"], kit, source))
        split = folder / "tiaro_lo_divider_split.spice"
        split.write_text(spice.netlist(split_divider(lo.divider(kit, design.divider)), kit, source))
        hashes = {str(_relative(path)): hashlib.sha256(Path(path).read_bytes()).hexdigest()
                  for path in sorted(set(files.values()), key=str)}
        return Views(parts, schematic_core, split, sources, hashes)

    # runs

    def task(self, parts: Parts, candidate: str, corner: Corner, kind: str, folder: str, **options) -> Task:
        deck_kind = "steady" if kind in ("steady", "sweep", "halfstep", "split") else kind
        sources = options.pop("sources", (DRIVER_SUPPLY, DIVIDER_SUPPLY))
        step = options.pop("step", 0)
        f_lo = options.get("f_lo") or self.bench.f_lo
        text = deck(parts, self.bench, deck_kind, f"{candidate} at {corner.name}", sources=sources, **options)
        job = ngspice.Job(self.kit, corner, text, self.output / "runs" / candidate / folder)
        return Task(job, candidate, corner.name, kind, tuple(sources), step, f_lo)

    def run(self, tasks: list[Task]) -> None:
        if not tasks:
            return
        try:
            ngspice.run_all([task.job for task in tasks], workers=self.jobs)
        except ngspice.SimulationError as error:
            raise StudyError(str(error)) from None
        self.runs += len(tasks)

    def first_batch(self, views: Views) -> list[Task]:
        tasks = []
        # the long start-up runs first, so that the short ones fill the cores at the end
        for name in self.names:
            for corner in CONDITIONS.values():
                tasks.append(self.task(views.parts[name], name, corner, "startup", f"{corner.name}_startup"))
        for name in self.names:
            for corner in {**CONDITIONS, **POWER_CORNERS}.values():
                tasks.append(self.task(views.parts[name], name, corner, "steady", f"{corner.name}_steady"))
        if "tail" in self.names:
            tail = views.parts["tail"]
            sources = (DRIVER_SUPPLY, *(f"v_{supply}" for supply in dict.fromkeys(SPLIT_SUPPLIES.values())))
            for core in SPLIT_CORES:
                path = {"extracted": tail.core, "schematic": views.schematic_core, "none": None}[core]
                parts = Parts(views.split, "tiaro_lo_divider_split", tail.input, tail.drivers, path, True)
                task = self.task(parts, "split", CONDITIONS["tt"], "split", f"tt_core_{core}", sources=sources)
                task.condition = core
                tasks.append(task)
        return tasks

    def read(self, task: Task) -> None:
        folder = Path(task.job.folder)
        high = task.job.corner.vdd
        if task.kind == "startup":
            self.outcomes[(task.candidate, task.condition, "startup")] = Outcome(
                task.candidate, task.condition, "startup", str(folder), read_phases(folder, self.bench, high))
        elif task.kind in ("steady", "split"):
            outcome = Outcome(task.candidate, task.condition, task.kind, str(folder),
                              read_phases(folder, self.bench, high),
                              read_steady(folder, self.bench, list(task.sources)),
                              read_latch(folder, self.bench))
            if task.kind == "split":
                self.split[task.condition] = outcome
            else:
                self.outcomes[(task.candidate, task.condition, "steady")] = outcome
                if task.condition in CONDITIONS:
                    sweep = self.sweeps.setdefault((task.candidate, task.condition),
                                                   Sweep(task.candidate, task.condition))
                    sweep.folders[0] = str(folder)
                    sweep.verdicts[0] = outcome.phases.divides
        elif task.kind == "sweep":
            sweep = self.sweeps[(task.candidate, task.condition)]
            sweep.folders[task.step] = str(folder)
            sweep.verdicts[task.step] = read_phases(folder, self.bench, high, task.f_lo).divides
        elif task.kind == "regeneration":
            latch, _, _ = self.regeneration[(task.candidate, task.condition)]
            reference = self.references[(task.candidate, task.condition)]
            found = read_regeneration(folder / REGENERATION_DATA_NAME, reference)
            self.regeneration[(task.candidate, task.condition)] = (latch, found, str(folder))

    def regeneration_tasks(self, views: Views) -> list[Task]:
        tasks = []
        for name in self.names:
            for condition in REGENERATION_CONDITIONS:
                steady = self.outcomes[(name, condition, "steady")]
                latch = steady.latch
                # a latch that does not divide has no swing of its own, so it is judged against its hold level
                self.references[(name, condition)] = latch.swing_v if steady.phases.divides else None
                self.regeneration[(name, condition)] = (latch, None, "")
                half = self.bench.start_difference_v / 2
                clocks = (latch.clock_bias_v - self.bench.hold_offset_v, latch.clock_bias_v + self.bench.hold_offset_v)
                ic = {"m": latch.common_v + half, "mb": latch.common_v - half}
                tasks.append(self.task(views.parts[name], name, CONDITIONS[condition], "regeneration",
                                       f"{condition}_regeneration", clocks=clocks, ic=ic))
        return tasks

    def sweep_tasks(self, views: Views) -> list[Task]:
        open_sweeps = []
        for sweep in self.sweeps.values():
            if next_steps(sweep.ordered(), 1, self.bench.sweep_limit):
                open_sweeps.append(sweep)
        if not open_sweeps:
            return []
        count = max(3, math.ceil(self.jobs / len(open_sweeps)))
        tasks = []
        for sweep in open_sweeps:
            for step in next_steps(sweep.ordered(), count, self.bench.sweep_limit):
                f_lo = sweep_frequency(self.bench, step) / 2
                tasks.append(self.task(views.parts[sweep.candidate], sweep.candidate, CONDITIONS[sweep.condition],
                                       "sweep", f"{sweep.condition}_sweep{step:02d}", f_lo=f_lo, step=step))
        return tasks

    def close_sweep(self, sweep: Sweep) -> None:
        if not sweep.verdicts[0]:
            sweep.note = f"does not divide at {NOMINAL_2XLO / 1e6:.0f} MHz"
            return
        folders = [sweep.folders[step] for step in sorted(sweep.folders)]
        try:
            found = measure.margin(folders)
        except measure.LogError as error:
            raise StudyError(f"{sweep.candidate} at {sweep.condition}: {error}") from None
        sweep.highest_mhz = found.highest_hz / 1e6
        sweep.first_fail_mhz = found.first_fail_hz / 1e6
        sweep.margin_pct = found.percent_over(NOMINAL_2XLO)
        beyond = [step for step, divides in sweep.verdicts.items()
                  if divides and step > 0 and sweep_frequency(self.bench, step) > found.first_fail_hz]
        if beyond:
            steps = ", ".join(f"{sweep_frequency(self.bench, step) / 1e6:.0f}" for step in sorted(beyond))
            sweep.note = f"divides again at {steps} MHz above the first failing step"

    def check_tasks(self, views: Views) -> list[Task]:
        sweep = self.sweeps.get(("tail", "tt"))
        if sweep is None or self.check is not None or self.check_note:
            return []
        if next_steps(sweep.ordered(), 1, self.bench.sweep_limit):
            return []
        self.close_sweep(sweep)
        if not sweep.verdicts[0]:
            self.check_note = "tail does not divide at tt, so the half-step check has no frequency to confirm"
            return []
        tasks = []
        for label, mhz in (("found", sweep.highest_mhz), ("next", sweep.first_fail_mhz)):
            task = self.task(views.parts["tail"], "tail", CONDITIONS["tt"], "halfstep", f"tt_halfstep_{label}",
                             f_lo=mhz * 1e6 / 2, steps_per_cycle=2 * self.bench.steps_per_cycle)
            task.condition = label
            tasks.append(task)
        return tasks

    def read_check(self, tasks: list[Task]) -> None:
        found = {}
        for task in tasks:
            found[task.condition] = read_phases(Path(task.job.folder), self.bench, task.job.corner.vdd, task.f_lo)
        sweep = self.sweeps[("tail", "tt")]
        self.check = Check(sweep.highest_mhz, found["found"].divides, sweep.first_fail_mhz, found["next"].divides,
                           found["found"].divides and not found["next"].divides)

    def go(self) -> Views:
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on PATH")
        shutil.rmtree(self.output / "runs", ignore_errors=True)
        views = self.views()
        batch = self.first_batch(views)
        self.run(batch)
        for task in batch:
            self.read(task)

        pending = self.regeneration_tasks(views)
        while True:
            checks = self.check_tasks(views)
            batch = pending + self.sweep_tasks(views) + checks
            if not batch:
                break
            pending = []
            self.run(batch)
            for task in batch:
                if task.kind == "halfstep":
                    continue
                self.read(task)
            if checks:
                self.read_check(checks)
        for sweep in self.sweeps.values():
            if math.isnan(sweep.highest_mhz) and not sweep.note:
                self.close_sweep(sweep)
        return views


# tables

def rst_table(header, rows) -> str:
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def tables(study: Study, views: Views) -> str:
    names, found = study.names, study.outcomes
    conditions = list(CONDITIONS)
    reasons = []

    def per_condition(title, cell, kind="steady", corners=conditions):
        rows = [[name, *(cell(found[(name, corner, kind)]) for corner in corners)] for name in names]
        return f"{title}\n\n" + rst_table(["candidate", *corners], rows)

    def note(outcome):
        reasons.append(outcome)
        return f"({len(reasons)})"

    def divides(outcome):
        return "yes" if outcome.phases.divides else f"no {note(outcome)}"

    def starts(outcome):
        return f"{outcome.phases.cycles:.1f}" if outcome.phases.divides else f"none {note(outcome)}"

    def when_divides(text):
        return lambda outcome: text(outcome.phases) if outcome.phases.divides else "\\-"

    def margin(name, condition):
        sweep = study.sweeps[(name, condition)]
        if not sweep.verdicts[0]:
            return "none, no division at 4880"
        text = f"{sweep.highest_mhz:.0f} ({sweep.margin_pct:+.1f} %)"
        return text + " *" if sweep.note else text

    def capacitance(outcome):
        return f"{outcome.supply.cin_ff['p']:.1f} / {outcome.supply.cin_ff['n']:.1f}"

    sections = [
        "Candidates\n\n" + rst_table(["candidate", "divider"], [[name, views.sources[name]] for name in names]),
        per_condition("Divides, steady supply from .ic at 4880 MHz", divides),
        per_condition(f"Start-up, LO cycles from release at {study.bench.release_cycles} LO cycles", starts,
                      kind="startup"),
        "Highest dividing 2xLO, MHz, and margin over 4880 MHz\n\n" + rst_table(
            ["candidate", *conditions],
            [[name, *(margin(name, condition) for condition in conditions)] for name in names]),
        per_condition("Quadrature error at the switch gates, degrees", when_divides(lambda p: f"{p.error_deg:+.2f}")),
        per_condition("Duty, min to max", when_divides(lambda p: f"{p.duty_min:.3f} to {p.duty_max:.3f}")),
        per_condition("Swing min at the switch gates, V", when_divides(lambda p: f"{p.swing_min_v:.3f}")),
        per_condition("Largest overlap of neighbouring AND windows at vdd/2, ps, negative for a gap",
                      when_divides(lambda p: f"{p.overlap_ps:+.1f}")),
    ]

    marked = [sweep for sweep in study.sweeps.values() if sweep.note and sweep.verdicts[0]]
    if marked:
        sections.append("Sweeps marked *\n\n" + "\n".join(f"- {sweep.candidate} at {sweep.condition}: {sweep.note}"
                                                           for sweep in marked))
    if study.check is not None:
        check = study.check
        sections.append(
            f"Half-step check, tail at tt, {2 * study.bench.steps_per_cycle} steps per LO cycle: "
            f"{'divides' if check.divides else 'does not divide'} at {check.frequency_mhz:.0f} MHz and "
            f"{'divides' if check.next_divides else 'does not divide'} at {check.next_mhz:.0f} MHz, so the margin "
            f"{'holds within one sweep step' if check.agrees else 'moves by more than one sweep step'}.")
    elif study.check_note:
        sections.append(f"Half-step check: {study.check_note}.")

    rows = []
    for (name, condition), (latch, regeneration, _) in study.regeneration.items():
        own = study.references[(name, condition)] is None
        swing = "\\-" if math.isnan(regeneration.swing_v) else f"{regeneration.swing_v:.3f}"
        swing += " (hold)" if own and not math.isnan(regeneration.swing_v) else ""
        if regeneration.regenerates:
            verdict, seconds = "yes", f"{1e12 * regeneration.seconds:.1f}"
        else:
            verdict, seconds = f"no, {regeneration.reason}", "\\-"
        rows.append([name, condition, f"{latch.clock_bias_v:.3f}", f"{latch.common_v:.3f}", swing, verdict, seconds])
    if rows:
        sections.append(
            f"Regeneration of the master holding, ckp at the clock bias less {study.bench.hold_offset_v:g} V and ckn "
            f"above it by as much, outputs started {1e3 * study.bench.start_difference_v:g} mV apart about the "
            f"common level. The swing is the largest output difference of the steady run, or where that run does "
            f"not divide, the largest that the hold run reaches (hold)\n\n" + rst_table(
                ["candidate", "condition", "clock bias V", "common V", "swing V", "regenerates", "to 90 % ps"], rows))

    rows = []
    for name in names:
        for corner in POWER_CORNERS:
            outcome = found[(name, corner, "steady")]
            power = outcome.supply.power_mw
            mark = "" if outcome.phases.divides else " *"
            rows.append([name, corner, f"{sum(power.values()):.3f}{mark}", f"{power[DIVIDER_SUPPLY]:.3f}{mark}",
                         f"{power[DRIVER_SUPPLY]:.3f}{mark}"])
    sections.append("Power at 1.2 V with the extracted core, mW (* does not divide)\n\n" + rst_table(
        ["candidate", "corner", "divider and drivers", "divider", "drivers"], rows))

    if study.split:
        with_core, bare, none = (study.split[core] for core in SPLIT_CORES)
        power = with_core.supply.power_mw
        drivers = none.supply.power_mw[DRIVER_SUPPLY]
        gates = bare.supply.power_mw[DRIVER_SUPPLY] - drivers
        wiring = power[DRIVER_SUPPLY] - bare.supply.power_mw[DRIVER_SUPPLY]
        rows = [["reference and bias cell", f"{power['v_vdd_bias']:.3f}"],
                ["latches", f"{power['v_vdd_latch']:.3f}"],
                ["restore cells", f"{power['v_vdd_restore']:.3f}"],
                ["drivers", f"{drivers:.3f}"],
                ["switch gates", f"{gates:.3f}"],
                ["LO wiring", f"{wiring:.3f}"],
                ["total", f"{sum(power.values()):.3f}"]]
        divides_all = all(outcome.phases.divides for outcome in study.split.values())
        sections.append(
            "Power split at tt, mW. This is a schematic run: the divider is the schematic of tiaro.lo.divider "
            "with a supply for each group of instances, the input cell and drivers are extracted, and the gates "
            "and wiring are the drivers' supply with the extracted core less that with the schematic core, and "
            "with the schematic core less that with no core" + ("" if divides_all else " (a split run does not divide)")
            + "\n\n" + rst_table(["part", "mW"], rows))

    sections.append(per_condition("Input capacitance at lo2x_p / lo2x_n, fF", capacitance))

    drift = [abs(outcome.supply.drift) for outcome in found.values()
             if outcome.supply is not None and outcome.phases.divides]
    if drift:
        sections.append(f"Largest change of the supply power between the last two windows of a steady run "
                        f"that divides: {100 * max(drift):.2f} %")

    if reasons:
        rows = [[str(index), outcome.candidate, outcome.condition, outcome.kind,
                 " ".join(str(outcome.phases.rises[phase]) for phase in measure.LO_PHASES), outcome.phases.reason]
                for index, outcome in enumerate(reasons, start=1)]
        sections.append("Reasons, with the rises of lo_ip, lo_qp, lo_in and lo_qn over the last window\n\n"
                        + rst_table(["note", "candidate", "condition", "run", "rises", "reason"], rows))
    return "\n\n".join(sections)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.studies.divider",
                                     description="extracted LO dividers on the drivers and the extracted mixer core")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help="folder for the configuration and the runs")
    parser.add_argument("--candidate", action="append", choices=CANDIDATES, help="run only this candidate (repeatable)")
    parser.add_argument("--tail", choices=("extracted", "schematic"), default="extracted",
                        help="view of the tail divider (schematic until its layout is drawn)")
    arguments = parser.parse_args(argv)

    output = Path(arguments.output).resolve()
    names = [name for name in CANDIDATES if name in (arguments.candidate or CANDIDATES)]
    host = host_processor()
    try:
        for name in ("tables.rst", "results.json"):
            (output / name).unlink(missing_ok=True)
        started = datetime.now(timezone.utc)
        clock = time.monotonic()
        study = Study(Bench(), output, max(1, arguments.jobs), names, arguments.tail)
        views = study.go()
        elapsed = time.monotonic() - clock
        text = tables(study, views)
        written = None
        # the sizing's budget takes the extracted divider's power only
        if "tail" in names and arguments.tail == "extracted":
            steady = {process: study.outcomes[("tail", condition, "steady")]
                      for process, condition in POWER_PROCESSES.items()}
            power = {process: outcome.supply.power_mw[DIVIDER_SUPPLY] for process, outcome in steady.items()}
            divides = {process: outcome.phases.divides for process, outcome in steady.items()}
            temps = {process: POWER_CORNERS[condition].temp for process, condition in POWER_PROCESSES.items()}
            record = budget.DividerPower(POWER_CORNERS["tt"].vdd, power, temps, divides,
                                         started.isoformat(timespec="seconds"), host, arguments.tail)
            budget.write(POWER_FILE, record, "python -m tiaro.studies.divider")
            written = POWER_FILE
    except (StudyError, budget.BudgetError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 2

    stamp = started.isoformat(timespec="seconds")
    footer = (f"{study.runs} ngspice runs, {arguments.jobs} jobs, {elapsed:.0f} s wall time, started {stamp}, "
              f"host {host}; mixer core {views.sources['core']}")
    if written is not None:
        footer += f"; divider power of tail written to {_relative(written)}"
    print(text)
    print(footer)
    output.mkdir(parents=True, exist_ok=True)
    (output / "tables.rst").write_text(f"{text}\n\n{footer}\n")
    record = {"started": stamp, "seconds": elapsed, "jobs": arguments.jobs, "runs": study.runs, "host": host,
              "bench": asdict(Bench()), "views": views.sources, "netlist_sha256": views.hashes,
              "outcomes": [asdict(outcome) for outcome in study.outcomes.values()],
              "sweeps": [asdict(sweep) for sweep in study.sweeps.values()],
              "half_step_check": asdict(study.check) if study.check else study.check_note,
              "regeneration": [{"candidate": name, "condition": condition, "latch": asdict(latch),
                                "result": asdict(result) if result else None, "folder": folder}
                               for (name, condition), (latch, result, folder) in study.regeneration.items()],
              "split": {core: asdict(outcome) for core, outcome in study.split.items()}}
    (output / "results.json").write_text(json.dumps(record, indent=1, default=str) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
