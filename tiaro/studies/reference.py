"""The divider's reference: its current against the hand calculation of tiaro.equations, and its start-up
from the zero-current state, each from one ngspice run of the reference devices alone."""
import argparse
import math
import re
import sys
from pathlib import Path

from tiaro import devices as device_data
from tiaro import equations, kits, lo, ngspice, sizing
from tiaro.circuit import Block, Device
from tiaro.proofs import Comparison
from tiaro.views import spice

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "sg13g2.toml"
KIT = "sg13g2"
CORNER = "tt"
# the hand calculation leaves out channel-length modulation and the body effect of the degenerated PMOS
TOLERANCE = 0.30
METER = "nmeter"
RELEASE_NS = 20
STOP_NS = 300
AVERAGE_NS = (250, 300)

_FIGURE = re.compile(r"^iref_ua\s*=\s*(\S+)\s*$", re.M)


class StudyError(RuntimeError):
    pass


def metered(kit, divider: sizing.DividerSizing) -> Block:
    """The reference's devices with the NMOS diode's drain on a meter node, so that a 0 V source between
    nref and the meter reads the reference current."""
    found = []
    for device in lo.reference(kit, divider):
        if device.name == "nref_d":
            device = Device(device.name, device.model, device.w, device.l, device.fingers, {**device.nets, "d": METER})
        found.append(device)
    return Block("tiaro_lo_reference", ["nref", METER, "pref", "vdd", "vss"], found)


def deck(netlist: str) -> str:
    """The reference from vdd, its gates held at zero current until RELEASE_NS, the current averaged
    over AVERAGE_NS."""
    start, stop = AVERAGE_NS
    lines = [
        "divider reference from its zero-current state",
        netlist.rstrip("\n"),
        "vsupply vdd 0 {vdd}",
        f"vmeter nref {METER} 0",
        f"xreference nref {METER} pref vdd 0 tiaro_lo_reference",
        f"vhold hold 0 pwl(0 1 {RELEASE_NS}n 1 {RELEASE_NS + 0.1}n 0)",
        "snref nref 0 hold 0 short",
        "spref pref vdd hold 0 short",
        ".model short sw vt=0.5 vh=0 ron=10 roff=1e12",
        f".tran 0.1n {STOP_NS}n",
        ".control",
        "run",
        f"meas tran iref avg i(vmeter) from={start}n to={stop}n",
        "echo iref_ua = $&iref",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(log: str, where: str) -> float:
    """The printed reference current in uA; zero is a reading, a missing or garbled one is an error."""
    found = _FIGURE.findall(log)
    if len(found) != 1:
        raise StudyError(f"{where}: 'iref_ua' printed {len(found)} times, expected once")
    try:
        value = float(found[0]) * 1e6
    except ValueError:
        raise StudyError(f"{where}: 'iref_ua' is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value < -0.01:
        raise StudyError(f"{where}: 'iref_ua' is {found[0]!r}, not a current into the diode")
    return value


def simulate(kit_name: str, corner_name: str, divider: sizing.DividerSizing, folder: Path) -> float:
    """The reference current in uA after release, at one corner of the kit."""
    kit = kits.load(kit_name)
    netlist = spice.netlist(metered(kit, divider), kit, DESIGN.relative_to(ROOT).as_posix())
    try:
        log = ngspice.run(ngspice.Job(kit, kit.corner(corner_name), deck(netlist), folder))
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None
    return read(log, str(folder))


def compare(folder: Path, design: Path = DESIGN, tolerance: float = TOLERANCE) -> Comparison:
    divider = sizing.load(design).divider
    if divider is None:
        raise StudyError(f"{design} holds no [divider] table")
    predicted = equations.reference_current(device_data.load(KIT, CORNER), divider) * 1e6
    simulated = simulate(KIT, CORNER, divider, folder)
    return Comparison(KIT, "reference_ua", CORNER, predicted, simulated, tolerance)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.studies.reference",
                                     description="the divider's reference current against its hand calculation")
    parser.add_argument("--output", default="build/reference")
    arguments = parser.parse_args(argv)
    try:
        result = compare(Path(arguments.output))
    except (StudyError, device_data.DeviceError, equations.EquationError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 2
    print(f"reference current at {result.case}: predicted {result.predicted:.2f} uA, simulated "
          f"{result.simulated:.2f} uA, ratio {result.ratio:.3f}, tolerance {result.tolerance:.2f}")
    return 0 if result.holds else 1


if __name__ == "__main__":
    sys.exit(main())
