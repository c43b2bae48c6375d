import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# LO phases in degrees
PHASES = {"lo_ip": 0, "lo_qp": 90, "lo_in": 180, "lo_qn": 270}

# supply charge per cycle, in C V, of a capacitor between two square phases this far apart
PAIR_WEIGHT = {0: 0, 90: 2, 180: 4}

COLUMNS = list(PHASES) + ["rf", "vss"]

_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ParasiticsError(ValueError):
    pass


def _farads(text: str, where: str) -> float:
    match = _NUMBER.match(text)
    if not match:
        raise ParasiticsError(f"{where}: capacitance {text!r} is not a number")
    suffix = match.group(2).lower()
    if suffix not in _SCALE and suffix.endswith("f"):
        suffix = suffix[:-1]
    if suffix not in _SCALE:
        raise ParasiticsError(f"{where}: capacitance {text!r} has an unknown scale")
    value = float(match.group(1)) * _SCALE[suffix]
    if not math.isfinite(value) or value < 0:
        raise ParasiticsError(f"{where}: capacitance {text!r} is not a finite positive value")
    return value


def net_of(node: str) -> str:
    """The net that an extracted node belongs to (Magic names a net's pieces NET__piece)."""
    return node.split("__", 1)[0].lower()


@dataclass
class Coupling:
    """Capacitance between every pair of nets of one extracted netlist, in F."""

    pairs: dict[tuple[str, str], float]

    def between(self, first: str, second: str) -> float:
        return self.pairs.get(tuple(sorted((first, second))), 0.0)

    def nets(self) -> set[str]:
        return {net for pair in self.pairs for net in pair}

    def total(self, net: str) -> float:
        return sum(value for pair, value in self.pairs.items() if net in pair)

    def others(self, net: str) -> dict[str, float]:
        found = {}
        for (first, second), value in self.pairs.items():
            if net == first:
                found[second] = value
            elif net == second:
                found[first] = value
        return found


def read(path: str | Path) -> Coupling:
    """Capacitors of a flat extracted netlist, summed over each pair of nets; a net's own pieces drop out."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParasiticsError(f"{path}: no extracted netlist") from None
    except UnicodeDecodeError:
        raise ParasiticsError(f"{path}: not a text netlist") from None
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise ParasiticsError(f"{path}: no complete subcircuit")
    pairs: dict[tuple[str, str], float] = {}
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        where = f"{path}:{number}"
        if len(fields) < 4:
            raise ParasiticsError(f"{where}: capacitor line has {len(fields)} fields")
        first, second = net_of(fields[1]), net_of(fields[2])
        value = _farads(fields[3], where)
        count += 1
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    if count == 0:
        raise ParasiticsError(f"{path}: no capacitor in the netlist")
    return Coupling(pairs)


def phase_weight(first: str, second: str) -> int:
    apart = abs(PHASES[first] - PHASES[second]) % 360
    return PAIR_WEIGHT[min(apart, 360 - apart)]


def lo_charge(coupling: Coupling) -> dict[str, float]:
    """Capacitance per phase that, times V^2 f, gives what the LO drivers draw for the wiring.

    A capacitor to any net that does not swing with the LO counts once. One between two phases
    counts twice in quadrature and four times in anti-phase, shared equally by its two phases.
    """
    missing = [phase for phase in PHASES if phase not in coupling.nets()]
    if missing:
        raise ParasiticsError(f"no capacitance on {', '.join(missing)}")
    charge = {}
    for phase in PHASES:
        value = 0.0
        for other, capacitance in coupling.others(phase).items():
            value += capacitance * (phase_weight(phase, other) / 2 if other in PHASES else 1)
        charge[phase] = value
    return charge


def lo_wiring_power(coupling: Coupling, vdd: float, lo_hz: float) -> float:
    if vdd <= 0 or lo_hz <= 0:
        raise ParasiticsError("vdd and the LO frequency must be positive")
    return sum(lo_charge(coupling).values()) * vdd**2 * lo_hz


def pin_table(coupling: Coupling, pins: list[str]) -> list[dict[str, float]]:
    """Per pin: total, to each LO phase, to rf, to vss and to every other net, in fF."""
    rows = []
    for pin in pins:
        if pin not in coupling.nets():
            raise ParasiticsError(f"no capacitance on {pin}")
        others = coupling.others(pin)
        row = {"pin": pin, "total": coupling.total(pin) * 1e15}
        for column in COLUMNS:
            row[column] = math.nan if column == pin else others.pop(column, 0.0) * 1e15
        others.pop(pin, None)
        row["other"] = sum(others.values()) * 1e15
        rows.append(row)
    return rows


def write_summary(coupling: Coupling, source: str, vdd: float, lo_hz: float) -> str:
    charge = lo_charge(coupling)
    lines = [
        f"# generated by python -m tiaro.parasitics from {source}; do not edit",
        f"vdd = {vdd:g}",
        f"lo_hz = {lo_hz:g}",
        f"lo_wiring_mw = {lo_wiring_power(coupling, vdd, lo_hz) * 1e3:.4g}",
        f"per_phase_ff = {sum(charge.values()) / len(charge) * 1e15:.4g}",
        "",
        "[phase_ff]",
    ]
    lines += [f"{phase} = {value * 1e15:.4g}" for phase, value in charge.items()]
    return "\n".join(lines) + "\n"


def _format(rows: list[dict[str, float]]) -> str:
    columns = ["total"] + COLUMNS + ["other"]
    lines = ["pin     " + " ".join(f"{column:>7}" for column in columns)]
    for row in rows:
        cells = ["      -" if math.isnan(row[column]) else f"{row[column]:7.2f}" for column in columns]
        lines.append(f"{row['pin']:<8}" + " ".join(cells))
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.parasitics",
                                     description="per-pin capacitance and LO wiring power of an extracted core")
    parser.add_argument("netlist")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--lo-hz", type=float, default=2.44e9)
    parser.add_argument("--summary", help="write the per-phase figures for the sizing to this file")
    arguments = parser.parse_args(argv)
    try:
        coupling = read(arguments.netlist)
        rows = pin_table(coupling, list(PHASES) + ["rf"])
        power = lo_wiring_power(coupling, arguments.vdd, arguments.lo_hz)
        summary = write_summary(coupling, arguments.netlist, arguments.vdd, arguments.lo_hz)
    except ParasiticsError as error:
        print(f"tiaro.parasitics: {error}", file=sys.stderr)
        return 2
    print(_format(rows))
    print(f"lo_wiring_mw = {power * 1e3:.4g}")
    if arguments.summary:
        Path(arguments.summary).write_text(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
