import argparse
import hashlib
import json
import math
import re
import sys
import time
from dataclasses import asdict, dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from tiaro import kits, lo, measure, ngspice, sizing
from tiaro.circuit import Block, Device, Instance
from tiaro.kits.kit import Corner
from tiaro.views import spice

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "sg13g2.toml"
CORE = ROOT / "build" / "signoff" / "mixer_sg13g2" / "netlists" / "tiaro_mixer_core.spice"
DEFAULT_OUTPUT = Path("build/divider_study")
SUPPLY_DATA_NAME = "supply.dat"
INSTANCE = "xdivider"
PORTS = ["lo2x_p", "lo2x_n", "d_ip", "d_in", "d_qp", "d_qn", "vdd", "vss"]
SIDES = ("p", "n")
SPLIT = ("vdd_bias", "vdd_latch", "vdd_restore")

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

# a message of measure.startup that says the divider does not divide, as against a broken run
_NO_DIVISION = re.compile(r"LO phases (never settle in order|run in order for only).*", re.S)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    f_lo: float = 2440e6
    clock_peak: float = 0.4
    source_ohm: float = 50.0
    steps_per_cycle: int = 100
    ramp_cycles: int = 4
    startup_cycles: int = 300
    steady_cycles: int = 100
    window_cycles: int = 20

    def __post_init__(self):
        if self.ramp_cycles + 2 * self.window_cycles > min(self.startup_cycles, self.steady_cycles):
            raise StudyError("every run must hold the ramp and two windows")

    @property
    def period(self) -> float:
        return 1 / self.f_lo

    @property
    def step(self) -> float:
        return self.period / self.steps_per_cycle


@dataclass
class Candidate:
    name: str
    blocks: list[Block]
    ic: dict[str, str] = field(default_factory=dict)

    @property
    def top(self) -> Block:
        return self.blocks[-1]


def _mos(kit, name, model, width, drain, gate, source, length=None, fingers=1):
    bulk = "vss" if model == kit.nmos else "vdd"
    return Device(name, model, width, length or kit.min_length_um, fingers,
                  {"d": drain, "g": gate, "s": source, "b": bulk})


def _inverter(kit, name, source, output, nmos_um, pmos_um):
    return [_mos(kit, f"n{name}", kit.nmos, nmos_um, output, source, "vss"),
            _mos(kit, f"p{name}", kit.pmos, pmos_um, output, source, "vdd")]


def _restore(kit, pairs, restore_um, keeper_um):
    """An inverter on each latch output, each pair held complementary by a cross-coupled keeper."""
    devices = []
    for (source, output), (_, other) in zip(pairs, pairs[1:] + pairs[:1]):
        devices += _inverter(kit, f"r_{output}", source, output, *restore_um)
        devices += _inverter(kit, f"k_{output}", other, output, *keeper_um)
    return devices


def static(kit) -> Candidate:
    """Transmission-gate master-slave latches behind two inverters on the 2xLO."""
    n, p = kit.nmos, kit.pmos

    def gate(name, a, b, enable, enable_bar, nmos_um, pmos_um):
        return [_mos(kit, f"n{name}", n, nmos_um, a, enable, b), _mos(kit, f"p{name}", p, pmos_um, a, enable_bar, b)]

    devices = _inverter(kit, "in_p", "lo2x_p", "ckb", 2, 4) + _inverter(kit, "in_n", "lo2x_n", "ck", 2, 4)
    # the master follows d_qn while ckb is high, the slave d_ip while ck is high
    for tag, data, output, output_bar, enable, enable_bar in (("m", "d_qn", "d_ip", "d_in", "ckb", "ck"),
                                                             ("s", "d_ip", "d_qp", "d_qn", "ck", "ckb")):
        held = f"x_{tag}"
        devices += gate(f"pass_{tag}", data, held, enable, enable_bar, 1, 2)
        devices += _inverter(kit, f"forward_{tag}", held, output_bar, 2, 4)
        devices += _inverter(kit, f"back_{tag}", output_bar, output, 1, 2)
        devices += gate(f"hold_{tag}", output, held, enable_bar, enable, 0.3, 0.6)
    block = Block("divider_static", list(PORTS), devices)
    ic = {"d_ip": "0", "d_in": "{vdd}", "d_qp": "{vdd}", "d_qn": "0",
          f"{INSTANCE}.x_m": "0", f"{INSTANCE}.x_s": "{vdd}"}
    return Candidate("static", [block], ic)


def _cml_latches(kit, clocks, clock_um, data_um, hold_um, load_um):
    """Current-mode latches with no tail, triode PMOS loads with their gates on vss."""
    n, p = kit.nmos, kit.pmos
    nets = {"m": ("sb", "s", "m", "mb"), "s": ("m", "mb", "s", "sb")}
    devices = []
    for tag, (data, data_bar, output, output_bar) in nets.items():
        track, hold = clocks[tag]
        devices += [
            _mos(kit, f"nck_{tag}", n, clock_um, f"t_{tag}", track, "vss"),
            _mos(kit, f"nd_{tag}b", n, data_um, output_bar, data, f"t_{tag}"),
            _mos(kit, f"nd_{tag}", n, data_um, output, data_bar, f"t_{tag}"),
            _mos(kit, f"nckb_{tag}", n, clock_um, f"h_{tag}", hold, "vss"),
            _mos(kit, f"nh_{tag}b", n, hold_um, output_bar, output, f"h_{tag}"),
            _mos(kit, f"nh_{tag}", n, hold_um, output, output_bar, f"h_{tag}"),
            _mos(kit, f"pl_{tag}b", p, load_um, output_bar, "vss", "vdd"),
            _mos(kit, f"pl_{tag}", p, load_um, output, "vss", "vdd"),
        ]
    return devices


LATCH_IC = {"m": "0", "mb": "{vdd}", "s": "{vdd}", "sb": "0"}


def cml_direct(kit) -> Candidate:
    """The current-mode latch pair with its clock pairs on the 2xLO pins, and level-shift inverters."""
    clocks = {"m": ("lo2x_p", "lo2x_n"), "s": ("lo2x_n", "lo2x_p")}
    devices = _cml_latches(kit, clocks, clock_um=4, data_um=3, hold_um=1.5, load_um=1)
    for source, output in (("m", "d_in"), ("mb", "d_ip"), ("s", "d_qn"), ("sb", "d_qp")):
        devices += _inverter(kit, f"shift_{output}", source, output, 0.3, 1.2)
    block = Block("divider_cml_direct", list(PORTS), devices)
    return Candidate("cml_direct", [block], {f"{INSTANCE}.{net}": value for net, value in LATCH_IC.items()})


def _group(device: Device) -> str:
    """Supply of a device of tiaro.lo.divider in the split run."""
    kind = device.name.split("_")[0]
    for supply, kinds in (("vdd_bias", {"pref", "ndio", "nbias"}),
                          ("vdd_latch", {"nck", "nckb", "nd", "nh", "pl"}),
                          ("vdd_restore", {"nr", "pr", "nk", "pk"})):
        if kind in kinds:
            return supply
    raise StudyError(f"divider device {device.name} belongs to no supply of the split")


def _split(block: Block) -> Block:
    devices = []
    for device in block.devices:
        supply = _group(device)
        nets = {terminal: supply if net == "vdd" else net for terminal, net in device.nets.items()}
        devices.append(Device(device.name, device.model, device.w, device.l, device.fingers, nets))
    ports = [port for port in block.ports if port not in ("vdd", "vss")] + list(SPLIT) + ["vss"]
    return Block(f"{block.name}_split", ports, devices)


def cml_coupled(kit, design: sizing.Sizing, split: bool = False) -> Candidate:
    """The drawn design, tiaro.lo.input_stage and tiaro.lo.divider from designs/sg13g2.toml."""
    entry = lo.input_stage(kit, design.divider)
    divider = lo.divider(kit, design.divider)
    ports = list(PORTS)
    if split:
        divider = _split(divider)
        ports = [port for port in PORTS if port not in ("vdd", "vss")] + list(SPLIT) + ["vss"]
    top = Block("divider_cml_coupled" + ("_split" if split else ""), ports, instances=[
        Instance("input", entry, {port: port for port in entry.ports}),
        Instance("divider", divider, {port: port for port in divider.ports}),
    ])
    ic = {f"{INSTANCE}.xdivider.{net}": value for net, value in LATCH_IC.items()}
    return Candidate("cml_coupled", [entry, divider, top], ic)


def clocked_cmos(kit) -> Candidate:
    """Differential clocked-CMOS latches on coupled clocks, NMOS clock gates biased high and PMOS low."""
    n, p = kit.nmos, kit.pmos
    devices = []

    # coupling capacitors
    for clock, side in (("cn", 6), ("cp", 9)):
        for phase in SIDES:
            devices.append(Device(f"c_{clock}{phase}", kit.capacitor, side, side, 1,
                                  {"plus": f"{clock}{phase}", "minus": f"lo2x_{phase}"}))

    # clock bias
    devices += [
        _mos(kit, "pbias_1", p, 0.3, "x1", "x1", "vdd"),
        _mos(kit, "pbias_2", p, 0.3, "bp", "bp", "x1"),
        _mos(kit, "nbias_sink", n, 0.15, "bp", "vdd", "vss", length=20),
        _mos(kit, "nbias_1", n, 0.3, "y1", "y1", "vss"),
        _mos(kit, "nbias_2", n, 0.3, "bn", "bn", "y1"),
        _mos(kit, "pbias_source", p, 0.15, "bn", "vss", "vdd", length=20),
    ]
    for phase in SIDES:
        devices += [_mos(kit, f"pseudo_n{phase}", p, 0.15, f"cn{phase}", "vss", "bn", length=1),
                    _mos(kit, f"pseudo_p{phase}", n, 0.15, f"cp{phase}", "vdd", "bp", length=1)]

    def clocked(tag, source, output, nclock, pclock, nmos_um, pmos_um):
        return [
            _mos(kit, f"n{tag}", n, nmos_um, output, source, f"n{tag}"),
            _mos(kit, f"nc{tag}", n, nmos_um, f"n{tag}", nclock, "vss"),
            _mos(kit, f"p{tag}", p, pmos_um, output, source, f"p{tag}"),
            _mos(kit, f"pc{tag}", p, pmos_um, f"p{tag}", pclock, "vdd"),
        ]

    # latches, the master tracking while lo2x_p is high
    latches = {"m": ("sb", "s", "m", "mb", ("cnp", "cpn"), ("cnn", "cpp")),
               "s": ("m", "mb", "s", "sb", ("cnn", "cpp"), ("cnp", "cpn"))}
    for tag, (data, data_bar, output, output_bar, track, hold) in latches.items():
        devices += clocked(f"t1_{tag}", data, output_bar, *track, 1, 2)
        devices += clocked(f"t2_{tag}", data_bar, output, *track, 1, 2)
        devices += clocked(f"h1_{tag}", output, output_bar, *hold, 0.2, 0.4)
        devices += clocked(f"h2_{tag}", output_bar, output, *hold, 0.2, 0.4)

    # restore inverters
    devices += _restore(kit, [("m", "d_in"), ("mb", "d_ip")], (0.3, 0.6), (0.15, 0.2))
    devices += _restore(kit, [("s", "d_qn"), ("sb", "d_qp")], (0.3, 0.6), (0.15, 0.2))
    block = Block("divider_clocked_cmos", list(PORTS), devices)
    return Candidate("clocked_cmos", [block], {f"{INSTANCE}.{net}": value for net, value in LATCH_IC.items()})


def candidates(kit, design: sizing.Sizing) -> list[Candidate]:
    return [static(kit), cml_direct(kit), cml_coupled(kit, design), clocked_cmos(kit)]


def _number(value: float) -> str:
    return f"{value:.12g}"


def deck(candidate: Candidate, drivers: Block, kit, bench: Bench, kind: str) -> str:
    """A run from a supply ramp (kind "ramp") or at a steady supply from the latches' .ic ("steady")."""
    if kind not in ("ramp", "steady"):
        raise StudyError(f"unknown run kind {kind!r}")
    ramp = kind == "ramp"
    cycles = bench.startup_cycles if ramp else bench.steady_cycles
    top = candidate.top
    supplies = [port for port in top.ports if port.startswith("vdd_")]
    lines = [
        f"divider study, {candidate.name}, {kind} run",
        f".include '{CORE}'",
        f".param period={_number(bench.period)} step={_number(bench.step)}",
        f".csparam f_lo = {_number(bench.f_lo)}",
        ".csparam lo_high = {vdd}",
        f".csparam release = {_number(bench.ramp_cycles * bench.period)}",
        f".csparam lo_cycles = {cycles}",
        f".csparam window_cycles = {bench.window_cycles}",
        "",
        "* supply",
        f"vsupply vdd 0 pwl(0 0 {_number(bench.ramp_cycles * bench.period)} {{vdd}})" if ramp
        else "vsupply vdd 0 {vdd}",
        *(f"v_{supply} {supply} 0 {{vdd}}" for supply in supplies),
        "",
        "* 2xLO",
        f"vck_p lo2x_p 0 sin({{vdd/2}} {_number(bench.clock_peak)} {_number(2 * bench.f_lo)})",
        f"vck_n lo2x_n 0 sin({{vdd/2}} {_number(-bench.clock_peak)} {_number(2 * bench.f_lo)})",
        "",
        "* divider, drivers and the extracted mixer core",
        *(spice.subcircuit(block, kit).rstrip("\n") for block in candidate.blocks),
        spice.subcircuit(drivers, kit).rstrip("\n"),
        f"{INSTANCE} {' '.join('0' if port == 'vss' else port for port in top.ports)} {top.name}",
        "xdrivers d_ip d_in d_qp d_qn lo_ip lo_in lo_qp lo_qn vdd 0 tiaro_lo_drivers",
        "xcore rf lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn 0 tiaro_mixer_core",
        f"rrf rf 0 {_number(bench.source_ohm)}",
        "",
    ]
    if not ramp:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in candidate.ic.items()))
    currents = " ".join(f"i({source})" for source in ["vsupply", *(f"v_{supply}" for supply in supplies)])
    # a 1 Tohm shunt on every node lets the static divider's .ic operating point converge at slow_cold
    lines += [
        ".options klu rshunt=1e12",
        f".tran {{step}} {_number(cycles * bench.period)} 0 {{step}}",
        ".control",
        "run",
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {measure.STARTUP_DATA_NAME} {' '.join(f'v({phase})' for phase in measure.LO_PHASES)}",
    ]
    if not ramp:
        lines.append(f"wrdata {SUPPLY_DATA_NAME} v(vdd) {currents} v(lo2x_p) v(lo2x_n) i(vck_p) i(vck_n)")
    lines += [
        *(f"echo {name} = $&{name}" for name in ("f_lo", "lo_high", "release", "lo_cycles", "window_cycles")),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def supply_columns(sources: list[str]) -> tuple[str, ...]:
    return ("time", "v(vdd)", *(f"i({source})" for source in sources),
            *(f"v(lo2x_{side})" for side in SIDES), *(f"i(vck_{side})" for side in SIDES))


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
    """Mean power that an ngspice voltage source delivers into the circuit at v(vdd)."""
    return float(np.mean(-table[f"i({source})"][window] * table["v(vdd)"][window]))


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
    rises: dict[str, int] = field(default_factory=dict)


@dataclass
class Supply:
    power_mw: dict[str, float]
    drift: float
    cin_ff: dict[str, float]
    gin_us: dict[str, float]


def count_rises(folder: Path, bench: Bench, high: float) -> dict[str, int]:
    """Rises of each LO phase through high/2 over the last window of the run."""
    path = Path(folder) / measure.STARTUP_DATA_NAME
    try:
        table = measure.read_window(path, measure.STARTUP_COLUMNS)
    except measure.LogError as error:
        raise StudyError(str(error)) from None
    window = last_cycles(table["time"], bench.f_lo, bench.window_cycles, path)
    rises = {}
    for phase in measure.LO_PHASES:
        above = table[f"v({phase})"][window.start:window.stop + 1] >= high / 2
        rises[phase] = int(np.sum(above[1:] & ~above[:-1]))
    return rises


def read_phases(folder: Path, bench: Bench, high: float) -> Phases:
    try:
        found = measure.startup(folder)
    except measure.LogError as error:
        match = _NO_DIVISION.search(str(error))
        if match is None:
            raise StudyError(str(error)) from None
        return Phases(divides=False, reason=match.group(0), rises=count_rises(folder, bench, high))
    return Phases(divides=True, cycles=found.cycles, error_deg=found.quadrature_error_deg,
                  duty_min=found.duty_min, duty_max=found.duty_max, swing_min_v=found.swing_min_v,
                  rises=count_rises(folder, bench, high))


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


@dataclass
class Run:
    candidate: str
    corner: str
    kind: str
    folder: str
    phases: Phases
    supply: Supply | None = None


def plan(kit, design: sizing.Sizing, bench: Bench, output: Path, names=None) -> list[tuple[ngspice.Job, dict]]:
    drivers = lo.drivers(kit, design.drivers)
    selected = candidates(kit, design)
    if names:
        known = {candidate.name for candidate in selected}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise StudyError(f"unknown candidates {unknown}, known: {', '.join(sorted(known))}")
        selected = [candidate for candidate in selected if candidate.name in names]
    work = []

    def add(candidate, corner, kind, folder):
        job = ngspice.Job(kit, corner, deck(candidate, drivers, kit, bench, kind), output / candidate.name / folder)
        work.append((job, {"candidate": candidate.name, "corner": corner.name, "kind": kind,
                           "sources": ["vsupply", *(f"v_{port}" for port in candidate.top.ports
                                                    if port.startswith("vdd_"))]}))

    # the long ramp runs first, so that the short ones fill the cores at the end
    for candidate in selected:
        for corner in CONDITIONS.values():
            add(candidate, corner, "ramp", f"{corner.name}_ramp")
    for candidate in selected:
        for corner in {**CONDITIONS, **POWER_CORNERS}.values():
            add(candidate, corner, "steady", f"{corner.name}_steady")
    if any(candidate.name == "cml_coupled" for candidate in selected):
        split = cml_coupled(kit, design, split=True)
        job = ngspice.Job(kit, CONDITIONS["tt"], deck(split, drivers, kit, bench, "steady"),
                          output / split.name / "tt_split")
        work.append((job, {"candidate": split.name, "corner": "tt", "kind": "split",
                           "sources": ["vsupply", *(f"v_{supply}" for supply in SPLIT)]}))
    return work


def run_study(bench: Bench, output: Path, jobs: int, names=None) -> list[Run]:
    if not CORE.exists():
        raise StudyError(f"{CORE} is missing: the study loads the mixer core's extracted netlist, "
                         "which a signoff run of signoff/mixer_sg13g2.toml writes")
    kit = kits.load("sg13g2")
    design = sizing.load(DESIGN)
    if design.divider is None or design.drivers is None:
        raise StudyError(f"{DESIGN} holds no [divider] or [drivers] table")
    work = plan(kit, design, bench, output, names)
    try:
        ngspice.run_all([job for job, _ in work], workers=jobs)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None

    runs = []
    for job, about in work:
        folder = Path(job.folder)
        phases = read_phases(folder, bench, job.corner.vdd)
        supply = read_steady(folder, bench, about["sources"]) if about["kind"] != "ramp" else None
        runs.append(Run(about["candidate"], about["corner"], about["kind"], str(folder), phases, supply))
    return runs


def rst_table(header, rows) -> str:
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(item.ljust(width) for item, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def tables(runs: list[Run], names: list[str]) -> str:
    found = {(run.candidate, run.corner, run.kind): run for run in runs}
    conditions = list(CONDITIONS)
    reasons = []

    def per_condition(title, cell, kind="steady", corners=conditions):
        rows = []
        for name in names:
            rows.append([name, *(cell(found[(name, corner, kind)]) for corner in corners)])
        return f"{title}\n\n" + rst_table(["candidate", *corners], rows)

    def divides(run):
        if run.phases.divides:
            return "yes"
        reasons.append(run)
        return f"no ({len(reasons)})"

    def starts(run):
        if run.phases.divides:
            return f"{run.phases.cycles:.1f}"
        reasons.append(run)
        return f"none ({len(reasons)})"

    def when_divides(text):
        return lambda run: text(run.phases) if run.phases.divides else "\\-"

    def power(run):
        total = sum(run.supply.power_mw.values())
        return f"{total:.3f}" if run.phases.divides else f"{total:.3f} *"

    def capacitance(run):
        return f"{run.supply.cin_ff['p']:.1f} / {run.supply.cin_ff['n']:.1f}"

    sections = [
        per_condition("Divides, steady supply from .ic", divides),
        per_condition("Start-up, LO cycles from the end of the supply ramp", starts, kind="ramp"),
        per_condition("Quadrature error at the switch gates, degrees", when_divides(lambda p: f"{p.error_deg:+.2f}")),
        per_condition("Duty, min to max", when_divides(lambda p: f"{p.duty_min:.3f} to {p.duty_max:.3f}")),
        per_condition("Swing min at the switch gates, V", when_divides(lambda p: f"{p.swing_min_v:.3f}")),
        per_condition("LO path power, mW (* does not divide)", power),
        per_condition("LO path power at 1.2 V, mW (* does not divide)", power, corners=list(POWER_CORNERS)),
        per_condition("Input capacitance at lo2x_p / lo2x_n, fF", capacitance),
    ]
    split = found.get(("cml_coupled", "tt", "split"))
    if split is not None:
        power_mw = split.supply.power_mw
        rows = [["2xLO clock bias", f"{power_mw['v_vdd_bias']:.3f}"],
                ["latches", f"{power_mw['v_vdd_latch']:.3f}"],
                ["restore inverters and keepers", f"{power_mw['v_vdd_restore']:.3f}"],
                ["drivers with the mixer load", f"{power_mw['vsupply']:.3f}"],
                ["total", f"{sum(power_mw.values()):.3f}"]]
        sections.append("Power split of cml_coupled at tt, mW" + ("" if split.phases.divides else " (does not divide)")
                        + "\n\n" + rst_table(["supply", "mW"], rows))

    # ramp end against steady
    rows = []
    for name in names:
        for corner in conditions:
            end, held = found[(name, corner, "ramp")].phases, found[(name, corner, "steady")].phases
            if end.divides and held.divides:
                rows.append([name, corner, f"{end.error_deg - held.error_deg:+.3f}",
                             f"{end.duty_min - held.duty_min:+.4f}", f"{end.duty_max - held.duty_max:+.4f}",
                             f"{end.swing_min_v - held.swing_min_v:+.4f}"])
    if rows:
        sections.append("End of the ramp run less the steady run\n\n" + rst_table(
            ["candidate", "condition", "error deg", "duty min", "duty max", "swing V"], rows))

    drift = [abs(run.supply.drift) for run in runs if run.supply is not None and run.phases.divides]
    if drift:
        sections.append(f"Largest change of the supply power between the last two windows of a steady run "
                        f"that divides: {100 * max(drift):.2f} %")

    if reasons:
        rows = [[str(index), run.candidate, run.corner, run.kind,
                 " ".join(str(run.phases.rises[phase]) for phase in measure.LO_PHASES), run.phases.reason]
                for index, run in enumerate(reasons, start=1)]
        sections.append("Reasons, with the rises of lo_ip, lo_qp, lo_in and lo_qn over the last window\n\n"
                        + rst_table(["note", "candidate", "condition", "run", "rises", "reason"], rows))
    return "\n\n".join(sections)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.studies.divider",
                                     description="divide-by-two topologies on the LO drivers and the extracted mixer core")
    parser.add_argument("--jobs", type=int, default=4, help="parallel ngspice runs")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help="folder for the run folders")
    parser.add_argument("--candidate", action="append", help="run only this candidate (repeatable)")
    parser.add_argument("--startup-cycles", type=int, default=Bench.startup_cycles)
    parser.add_argument("--steady-cycles", type=int, default=Bench.steady_cycles)
    arguments = parser.parse_args(argv)

    output = Path(arguments.output)
    try:
        bench = Bench(startup_cycles=arguments.startup_cycles, steady_cycles=arguments.steady_cycles)
        for name in ("tables.rst", "results.json"):
            (output / name).unlink(missing_ok=True)
        started = datetime.now(timezone.utc)
        clock = time.monotonic()
        runs = run_study(bench, output, max(1, arguments.jobs), arguments.candidate)
        elapsed = time.monotonic() - clock
        names = list(dict.fromkeys(run.candidate for run in runs if run.kind != "split"))
        text = tables(runs, names)
    except StudyError as error:
        print(f"divider: {error}", file=sys.stderr)
        return 2

    stamp = started.isoformat(timespec="seconds")
    core = hashlib.sha256(CORE.read_bytes()).hexdigest()
    footer = (f"{len(runs)} runs, {arguments.jobs} jobs, {elapsed:.0f} s, started {stamp}, "
              f"mixer core netlist sha256 {core}")
    print(text)
    print(footer)
    output.mkdir(parents=True, exist_ok=True)
    (output / "tables.rst").write_text(f"{text}\n\n{footer}\n")
    record = {"started": stamp, "seconds": elapsed, "jobs": arguments.jobs, "bench": asdict(bench),
              "core": str(CORE), "core_sha256": core,
              "runs": [asdict(run) for run in runs]}
    (output / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
