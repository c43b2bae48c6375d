import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from tiaro import kits, lo, measure, ngspice, sizing
from tiaro.kits.kit import Corner
from tiaro.studies.divider import CONDITIONS, rst_table
from tiaro.views import spice

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "designs" / "sg13g2.toml"
DEFAULT_OUTPUT = Path("build/headroom")
PROBES = {
    "vdd": "v(vdd)",
    "vck": "v(xdivider.xbias.vck)",
    "nref": "v(xdivider.nref)",
    "pbias": "v(xdivider.pbias)",
    "rout": "v(xdivider.xbias.rout)",
    "rsrc": "v(xdivider.xbias.rsrc)",
    "rtail": "v(xdivider.xbias.rtail)",
}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Headroom:
    """The latch stack as the bias cell's replica holds it: one finger of each device at the tail current
    per finger, the clock device's gate on vdd, and a load of two fingers, so that the replica drops half
    of the latch swing."""

    vdd: float
    vck: float
    nref: float
    pbias: float
    rout: float
    rsrc: float
    rtail: float

    @property
    def swing(self) -> float:
        return 2 * (self.vdd - self.rout)

    @property
    def data_v(self) -> float:
        """Drain to source of the conducting data device at the latch's low level."""
        return self.vdd - self.swing - self.rsrc

    @property
    def clock_v(self) -> float:
        return self.rsrc - self.rtail

    @property
    def crossing_v(self) -> float:
        """Gate to tail of the clock pair where the two clocks cross, at the clock bias."""
        return self.vck - self.rtail


def deck(divider: str) -> str:
    """An operating point of the schematic divider with its clock nodes on capacitors, where they settle
    at the clock bias."""
    lines = [
        "divider latch stack from its replica",
        divider.rstrip("\n"),
        "vsupply vdd 0 {vdd}",
        "ccp ckp 0 100f",
        "ccn ckn 0 100f",
        "xdivider ckp ckn d_ip d_in d_qp d_qn vdd 0 tiaro_lo_divider",
        ".options rshunt=1e12",
        ".control",
        "op",
        *(f"let {name} = {probe}" for name, probe in PROBES.items()),
        "print " + " ".join(PROBES),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(log: str, where: str) -> Headroom:
    found = measure.figures(log)
    try:
        return Headroom(**{name: measure.positive(found, name, where) for name in PROBES})
    except measure.LogError as error:
        raise StudyError(str(error)) from None


def headroom(kit, corner: Corner, divider: str, folder: Path) -> Headroom:
    try:
        log = ngspice.run(ngspice.Job(kit, corner, deck(divider), folder))
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None
    return read(log, str(folder))


def table(results: dict[str, Headroom]) -> str:
    header = ["condition", "vdd", "swing", "load gate", "data on", "clock on", "tail", "tail gate",
              "clock bias", "clock at crossing"]
    rows = [[name, f"{item.vdd:.2f}", f"{item.swing:.3f}", f"{item.pbias:.3f}", f"{item.data_v:.3f}",
             f"{item.clock_v:.3f}", f"{item.rtail:.3f}", f"{item.nref:.3f}", f"{item.vck:.3f}",
             f"{item.crossing_v:.3f}"]
            for name, item in results.items()]
    return rst_table(header, rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.studies.headroom",
                                     description="voltage across each device of the divider's latch stack")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help="folder for the run folders")
    arguments = parser.parse_args(argv)
    kit = kits.load("sg13g2")
    design = sizing.load(DESIGN)
    if design.divider is None:
        print(f"headroom: {DESIGN} holds no [divider] table", file=sys.stderr)
        return 2
    divider = spice.netlist(lo.divider(kit, design.divider), kit, DESIGN.relative_to(ROOT).as_posix())
    try:
        results = {name: headroom(kit, corner, divider, Path(arguments.output) / name)
                   for name, corner in CONDITIONS.items()}
    except StudyError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
