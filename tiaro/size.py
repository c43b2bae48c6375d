import argparse
import dataclasses
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tiaro import budget, corners, devices, equations, kits
from tiaro.corners import Limit, Result
from tiaro.sizing import DividerSizing, MixerSizing

ROOT = Path(__file__).resolve().parents[1]
WANTED_HZ = 1e6
BLOCKER_HZ = 44e6
FLAT_HZ = 1e3
FINGER_STEP_UM = 0.05


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    lo_power_w: float
    power_margin: float
    wire_per_phase_f: float
    suppression_db: float
    suppression_margin_db: float
    droop_db: float
    gain_db: float
    finger_min_um: float
    finger_max_um: float
    driver_first_nmos_um: float
    driver_p_ratio: float
    driver_fanout: float
    driver_finger_um: float
    first_fingers: int = 6
    second_fingers: int = 4
    shunt_units: int = 1
    pair_units: int = 4
    source_ohm: float = 50.0
    q_max: float = 5.0

    @property
    def power_budget_mw(self) -> float:
        """What the whole LO path may draw at the nominal supply at its worst process corner."""
        return self.lo_power_w * (1 - self.power_margin) * 1e3


# the LO wiring comes from the extracted core, see lo_wiring(); the divider's power per process corner from its
# study, see divider_power()
TARGETS = {
    "sg13g2": Targets(lo_power_w=1e-3, power_margin=0.10, wire_per_phase_f=math.nan,
                      suppression_db=20.0, suppression_margin_db=1.5, droop_db=3.0, gain_db=-3.0,
                      finger_min_um=0.3, finger_max_um=4.8, driver_first_nmos_um=0.5, driver_p_ratio=2.0,
                      driver_fanout=4.0, driver_finger_um=1.2),
}


# current-mode latch pair on mirrored tails, clocked through coupling capacitors lifted by a replica of
# the latch stack; the sizes come from the divider study (python -m tiaro.studies.divider), the restore stage
# at twice its first current, which made the extracted divider divide at tt (LO divider notes)
DIVIDERS = {
    "sg13g2": DividerSizing(
        length_um=0.13, latch_fingers=5, clock_um=2.0, data_um=2.0, hold_um=2.0, hold_fingers=2,
        load_um=1.5, load_length_um=0.13, unit_um=1.0, unit_length_um=0.5, tail_units=20,
        reference_pmos_um=1.0, reference_length_um=0.5, reference_ratio=8, reference_resistor_um=1.2,
        reference_resistor_length_um=2.0, startup_um=0.3, startup_pulldown_um=0.15, startup_pulldown_length_um=10.0,
        lift_um=0.3, lift_units=1, bias_resistor_um=0.15, bias_resistor_length_um=0.13, swing_um=4.0,
        divider_um=0.15, divider_length_um=4.0,
        amplifier_um=1.0, amplifier_pmos_um=1.0, amplifier_units=2, loop_cap_um=1.0, loop_cap_length_um=1.0,
        output_um=1.0, output_length_um=0.5, output_load_um=0.15,
        output_load_length_um=3.0, converter_um=1.0,
        converter_pmos_um=2.0, converter_units=16, buffer_nmos_um=1.1, buffer_pmos_um=1.0, keeper_nmos_um=0.15,
        keeper_pmos_um=0.3, restore_nmos_um=0.9, restore_pmos_um=0.8, coupling_side_um=8.16),
}


def lo_wiring(kit_name: str, folder: Path = ROOT / "designs") -> float:
    """Power-equivalent LO wiring per phase, in F, from the core's extraction summary."""
    path = folder / f"{kit_name}_lo_wiring.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no LO wiring summary; run python -m tiaro.parasitics on the extracted core") from None
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    value = data.get("per_phase_ff")
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < 1e4:
        raise SizeError(f"{path}: per_phase_ff is not a capacitance in fF")
    return value * 1e-15


def load_targets(kit_name: str, folder: Path = ROOT / "designs") -> Targets:
    if kit_name not in TARGETS:
        kits.load(kit_name)
        raise SizeError(f"{kit_name} has no sizing targets yet")
    return dataclasses.replace(TARGETS[kit_name], wire_per_phase_f=lo_wiring(kit_name, folder))


def divider_power(kit, folder: Path = ROOT / "designs") -> budget.DividerPower:
    """The divider's measured power per process corner, which must be that of the kit's supply and corners."""
    path = folder / f"{kit.name}_divider_power.toml"
    try:
        power = budget.read(path)
    except budget.BudgetError as error:
        raise SizeError(str(error)) from None
    if not math.isclose(power.vdd, kit.vdd):
        raise SizeError(f"{path}: the divider power is given at {power.vdd:g} V, the kit's supply is {kit.vdd:g} V")
    for process, corner in process_corners(kit).items():
        if power.temp_c[process] != corner.temp:
            raise SizeError(f"{path}: the divider power at {process} is given at {power.temp_c[process]:g} C, "
                            f"the {corner.name} device data at {corner.temp:g} C")
    return power


def process_corners(kit) -> dict:
    """The kit corner of each process corner of the power budget."""
    found = {}
    for process in budget.PROCESSES:
        matching = [corner for corner in kit.corners.values() if corner.process == process]
        if len(matching) != 1:
            raise SizeError(f"{kit.name}: {len(matching)} corners of process {process}, the power budget needs one")
        found[process] = matching[0]
    return found


@dataclass(frozen=True)
class Design:
    kit: str
    mixer: MixerSizing
    driver: equations.Driver
    network: equations.LSection
    predicted: dict[str, float]
    divider: DividerSizing | None = None
    budget: corners.Worst | None = None


@dataclass(frozen=True)
class Candidate:
    """A switch finger with its least capacitor, the figures of every corner and the LO path power of every
    process corner."""
    mixer: MixerSizing
    network: equations.LSection
    results: list[Result]
    driver: equations.Driver
    power: list[Result]


def _mixer(targets: Targets, length: float, finger: float, side: float) -> MixerSizing:
    return MixerSizing(length_um=length, finger_width_um=finger, first_fingers=targets.first_fingers,
                       second_fingers=targets.second_fingers, unit_cap_side_um=side,
                       shunt_units=targets.shunt_units, pair_units=targets.pair_units)


def _driver(data, targets: Targets, length: float, mixer: MixerSizing) -> equations.Driver:
    load = equations.phase_gate_capacitance(data, mixer) + targets.wire_per_phase_f
    return equations.taper(data, load, targets.driver_first_nmos_um, targets.driver_p_ratio, length,
                           targets.driver_fanout, targets.driver_finger_um)


def evaluate(kit, corner_data: dict, targets: Targets, mixer: MixerSizing):
    """The tt-matched network and the figures of every corner, for one sizing."""
    tt = corner_data["tt"]
    model = equations.FourPath(equations.Resistive(targets.source_ohm), equations.branch_resistance(tt, mixer),
                               equations.node_capacitance(tt, mixer), kit.carrier_hz)
    network, _ = equations.match(model, targets.source_ohm, kit.carrier_hz + WANTED_HZ, targets.q_max)
    results = []
    for name, data in corner_data.items():
        model = equations.FourPath(network, equations.branch_resistance(data, mixer),
                                   equations.node_capacitance(data, mixer), kit.carrier_hz)
        wanted = model.response(WANTED_HZ)
        results.append(Result(name, None, {
            "suppression_db": model.suppression_db(WANTED_HZ, BLOCKER_HZ),
            "droop_db": 20 * math.log10(abs(model.response(FLAT_HZ).baseband) / abs(wanted.baseband)),
            "gain_db": wanted.gain_db,
            "s11_db": network.s11_db(kit.carrier_hz + WANTED_HZ, wanted.input_impedance),
            "time_constant_ns": model.time_constant() * 1e9,
            "branch_ohm": model.switch_ohm,
            "node_pf": model.node_capacitance * 1e12,
        }))
    return network, results


def limits(targets: Targets) -> list[Limit]:
    return [
        Limit("suppression", "suppression_db", min=targets.suppression_db + targets.suppression_margin_db),
        Limit("droop", "droop_db", max=targets.droop_db),
        Limit("gain", "gain_db", min=targets.gain_db),
    ]


def _holds(kit, corner_data, targets, length, finger, side) -> bool:
    try:
        _, results = evaluate(kit, corner_data, targets, _mixer(targets, length, finger, side))
    except equations.EquationError:
        return False
    worst = corners.reduce(limits(targets), results)
    return worst["suppression"].holds and worst["gain"].holds


def least_capacitor(kit, corner_data, targets: Targets, length: float, finger: float) -> float | None:
    """The smallest unit side, in 0.05 um steps, whose suppression and gain hold at every corner with a network
    of loaded Q within the limit, or None."""
    sides = [float(side) for side in range(5, 205, 5)]
    high = next((side for side in sides if _holds(kit, corner_data, targets, length, finger, side)), None)
    if high is None:
        return None
    low = high - 5.0
    while high - low > 0.05:
        middle = (low + high) / 2
        low, high = (low, middle) if _holds(kit, corner_data, targets, length, finger, middle) else (middle, high)
    return math.ceil(high * 20) / 20


def candidates(kit, corner_data: dict, targets: Targets, divider: budget.DividerPower) -> list[Candidate]:
    """Every finger width, in steps of FINGER_STEP_UM, whose least capacitor holds the suppression, the droop and
    the gain at every corner, narrowest first."""
    tt = corner_data["tt"]
    length = kit.min_length_um
    by_process = {process: corner_data[corner.name] for process, corner in process_corners(kit).items()}
    found = []
    steps = round((targets.finger_max_um - targets.finger_min_um) / FINGER_STEP_UM)
    for step in range(steps + 1):
        finger = round(targets.finger_min_um + step * FINGER_STEP_UM, 3)
        side = least_capacitor(kit, corner_data, targets, length, finger)
        if side is None:
            continue
        mixer = _mixer(targets, length, finger, side)
        network, results = evaluate(kit, corner_data, targets, mixer)
        if not all(item.holds for item in corners.reduce(limits(targets), results).values()):
            continue
        driver = _driver(tt, targets, length, mixer)
        power = budget.path_power(by_process, mixer, driver, targets.wire_per_phase_f, kit.carrier_hz, divider)
        found.append(Candidate(mixer, network, results, driver, power))
    return found


def choose(found: list[Candidate], budget_mw: float) -> tuple[Candidate, corners.Worst]:
    """The widest switch whose LO path fits the budget at its worst process corner; if none fits, the one whose
    worst corner draws least."""
    if not found:
        raise SizeError("no switch finger holds the suppression, the droop and the gain")
    scored = [(candidate, budget.worst(candidate.power, budget_mw)) for candidate in found]
    fitting = [item for item in scored if item[1].holds]
    if fitting:
        return max(fitting, key=lambda item: item[0].mixer.finger_width_um)
    return min(scored, key=lambda item: item[1].value)


def size(kit_name: str, folder: Path = ROOT / "designs") -> Design:
    targets = load_targets(kit_name, folder)
    kit = kits.load(kit_name)
    divider = divider_power(kit, folder)
    corner_data = {name: devices.load(kit_name, name) for name in kit.corners}
    return from_candidates(kit_name, targets, candidates(kit, corner_data, targets, divider))


def from_candidates(kit_name: str, targets: Targets, found: list[Candidate]) -> Design:
    chosen, worst_power = choose(found, targets.power_budget_mw)
    mixer, results = chosen.mixer, chosen.results
    worst = corners.reduce(limits(targets), results)
    typical = next(result.figures for result in results if result.corner == "tt")
    unit = mixer.unit_cap_side_um
    predicted = {
        "branch_ohm_tt": typical["branch_ohm"],
        "node_pf_tt": typical["node_pf"],
        "time_constant_ns_tt": typical["time_constant_ns"],
        "gain_db_tt": typical["gain_db"],
        "s11_db_tt": typical["s11_db"],
        "gain_db_worst": worst["gain"].value,
        "suppression_db_worst": worst["suppression"].value,
        "droop_db_worst": worst["droop"].value,
    }
    for result in chosen.power:
        figures = result.figures
        predicted |= {
            f"switch_gates_mw_{result.corner}": figures["switch_gates_mw"],
            f"drivers_mw_{result.corner}": figures["drivers_mw"],
            f"lo_wiring_mw_{result.corner}": figures["wiring_mw"],
            f"divider_mw_{result.corner}": figures["divider_mw"],
            f"lo_power_mw_{result.corner}": figures[budget.FIGURE],
        }
    predicted["lo_power_budget_mw"] = targets.power_budget_mw
    predicted["capacitor_area_um2"] = unit * unit * (4 * mixer.shunt_units + 2 * mixer.pair_units)
    return Design(kit_name, mixer, chosen.driver, chosen.network, predicted, DIVIDERS.get(kit_name), worst_power)


def _table(name: str, values) -> list[str]:
    if values is None:
        return []
    return [f"[{name}]", *(f"{item.name} = {getattr(values, item.name):g}" for item in dataclasses.fields(values)), ""]


def render(design: Design) -> str:
    mixer, stages = design.mixer, design.driver.stages

    def numbers(values) -> str:
        return "[" + ", ".join(f"{value:g}" for value in values) + "]"

    lines = [
        f"# generated by python -m tiaro.size {design.kit} from the sizing equations, tiaro/kits/data/{design.kit}.toml, "
        f"designs/{design.kit}_lo_wiring.toml and designs/{design.kit}_divider_power.toml; do not edit",
        *([f"# {shortfall(design)}"] if design.budget is not None and not design.budget.holds else []),
        f'kit = "{design.kit}"',
        "",
        "[mixer]",
        f"length_um = {mixer.length_um:g}",
        f"finger_width_um = {mixer.finger_width_um:g}",
        f"first_fingers = {mixer.first_fingers}",
        f"second_fingers = {mixer.second_fingers}",
        f"unit_cap_side_um = {mixer.unit_cap_side_um:g}",
        f"shunt_units = {mixer.shunt_units}",
        f"pair_units = {mixer.pair_units}",
        "",
        "[drivers]",
        f"length_um = {stages[0].length_um:g}",
        f"nmos_um = {numbers(stage.nmos_um for stage in stages)}",
        f"pmos_um = {numbers(stage.pmos_um for stage in stages)}",
        f"nmos_fingers = {numbers(stage.fingers_n for stage in stages)}",
        f"pmos_fingers = {numbers(stage.fingers_p for stage in stages)}",
        "",
        *_table("divider", design.divider),
        "[match]",
        f"source_ohm = {design.network.source_ohm:g}",
        f"inductance_nh = {design.network.inductance * 1e9:.4f}",
        f"capacitance_ff = {design.network.capacitance * 1e15:.2f}",
        "",
        "[predicted]",
        *(f"{name} = {value:.4g}" for name, value in design.predicted.items()),
    ]
    return "\n".join(lines) + "\n"


def shortfall(design: Design) -> str:
    worst = design.budget
    return (f"the LO path draws {worst.value:.3f} mW at {worst.corner} against a budget of "
            f"{worst.limit.max:.3f} mW; no switch fits, so the one of least LO path power is taken")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.size", description="first sizing from the equations")
    parser.add_argument("kit")
    parser.add_argument("--output", help="sizing file to write (default designs/<kit>.toml)")
    arguments = parser.parse_args(argv)
    try:
        design = size(arguments.kit)
    except (SizeError, kits.KitError, devices.DeviceError, equations.EquationError,
            FileNotFoundError) as error:
        print(f"tiaro.size: {error}", file=sys.stderr)
        return 2
    output = Path(arguments.output or ROOT / "designs" / f"{arguments.kit}.toml")
    output.write_text(render(design))
    print(output)
    if not design.budget.holds:
        print(f"tiaro.size: {arguments.kit}: {shortfall(design)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
