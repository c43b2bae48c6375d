import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

OUTPUTS = ("bb_ip", "bb_qp", "bb_in", "bb_qn")
PAIRS = {"i": ("bb_ip", "bb_in"), "q": ("bb_qp", "bb_qn")}
PROBES = ("emf", "rf", "bb_ip", "bb_in")
DEFAULT_OUTPUT = Path("build/study/baseband_load")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    lo_hz: float = 2440e6
    tones_hz: tuple[float, float] = (2441e6, 2484e6)
    tone_dbm: float = -60.0
    source_ohm: float = 50.0
    match_ohm: float = 300.0
    match_hz: float = 2440e6
    ron_ohm: float = 60.0
    roff_ohm: float = 1e9
    steps_per_cycle: int = 64
    edge_fraction: float = 1 / 200
    settle_cycles: int = 2440
    window_cycles: int = 2440

    def __post_init__(self):
        if self.match_ohm <= self.source_ohm:
            raise StudyError("the L-section steps the source up, so match_ohm must exceed source_ohm")
        if not 0 < self.edge_fraction < 0.05:
            raise StudyError(f"edge_fraction {self.edge_fraction} is not a short edge")
        for frequency in (*self.tones_hz, *self.baseband_hz):
            periods = frequency * self.window
            if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
                raise StudyError(f"a window of {self.window_cycles} LO cycles holds {periods:.6g} periods "
                                 f"of {frequency / 1e6:g} MHz, not a whole number")

    @property
    def period(self) -> float:
        return 1 / self.lo_hz

    @property
    def window(self) -> float:
        return self.window_cycles * self.period

    @property
    def samples(self) -> int:
        return self.window_cycles * self.steps_per_cycle

    @property
    def baseband_hz(self) -> tuple[float, ...]:
        return tuple(abs(tone - self.lo_hz) for tone in self.tones_hz)

    @property
    def emf_volts(self) -> float:
        # peak EMF of a source that delivers tone_dbm into a matched load
        return math.sqrt(8 * self.source_ohm * 10 ** ((self.tone_dbm - 30) / 10))

    def match(self) -> tuple[float, float]:
        quality = math.sqrt(self.match_ohm / self.source_ohm - 1)
        omega = 2 * math.pi * self.match_hz
        inductance = quality * self.source_ohm / omega
        capacitance = quality / (self.match_ohm * omega)
        return inductance, capacitance

    def transfer(self, frequency: float, load_ohm: float | None = None) -> complex:
        """V(rf)/EMF of the source and match alone, open or with a resistor in place of the mixer."""
        inductance, capacitance = self.match()
        omega = 2 * math.pi * frequency
        shunt = 1 / (1j * omega * capacitance)
        if load_ohm is not None:
            shunt = shunt * load_ohm / (shunt + load_ohm)
        return shunt / (self.source_ohm + 1j * omega * inductance + shunt)


@dataclass(frozen=True)
class Case:
    name: str
    cp: float
    cs: float = 0.0
    cd: float = 0.0

    @property
    def per_node(self) -> float:
        return self.cs + 2 * self.cd


FEMTO, PICO = 1e-15, 1e-12

CASES = [
    Case("diff_cp10", cp=10 * FEMTO, cd=6.5 * PICO),
    Case("diff_cp33", cp=33 * FEMTO, cd=6.5 * PICO),
    Case("diff_cp133", cp=133 * FEMTO, cd=6.5 * PICO),
    Case("diff_cp300", cp=300 * FEMTO, cd=6.5 * PICO),
    Case("shunt_19p5", cp=33 * FEMTO, cs=19.5 * PICO),
    Case("shunt_24", cp=33 * FEMTO, cs=24 * PICO),
    Case("shunt_40", cp=33 * FEMTO, cs=40 * PICO),
    Case("diff_cs1", cp=33 * FEMTO, cs=1 * PICO, cd=6.5 * PICO),
    Case("diff_cs3", cp=33 * FEMTO, cs=3 * PICO, cd=6.5 * PICO),
    Case("diff_cs6p5", cp=33 * FEMTO, cs=6.5 * PICO, cd=6.5 * PICO),
    Case("diff_cs13", cp=33 * FEMTO, cs=13 * PICO, cd=6.5 * PICO),
    Case("diff10_cs5", cp=33 * FEMTO, cs=5 * PICO, cd=10 * PICO),
    Case("hybrid", cp=33 * FEMTO, cs=4.8 * PICO, cd=9.6 * PICO),
    Case("hybrid_cp133", cp=133 * FEMTO, cs=4.8 * PICO, cd=9.6 * PICO),
    Case("hybrid_cp300", cp=300 * FEMTO, cs=4.8 * PICO, cd=9.6 * PICO),
    Case("hybrid_x2", cp=33 * FEMTO, cs=9.6 * PICO, cd=19.2 * PICO),
    Case("hybrid_pair4", cp=33 * FEMTO, cs=4.8 * PICO, cd=19.2 * PICO),
]


def _number(value: float) -> str:
    return f"{value:.12g}"


def deck(case: Case, bench: Bench) -> str:
    inductance, capacitance = bench.match()
    low, high = bench.tones_hz
    lines = [
        f"* baseband load study, case {case.name}",
        f".param flo={_number(bench.lo_hz)} period={{1/flo}}",
        f".param step={{period/{bench.steps_per_cycle}}} edge={{period*{_number(bench.edge_fraction)}}}",
        f".param settle={{{bench.settle_cycles}*period}} window={{{bench.window_cycles}*period}}",
        f".param rs={_number(bench.source_ohm)} vemf={_number(bench.emf_volts)}",
        f".param lmatch={_number(inductance)} cmatch={_number(capacitance)}",
        f".param ron={_number(bench.ron_ohm)} roff={_number(bench.roff_ohm)}",
        f".param cp={_number(case.cp)} cs={_number(case.cs)} cd={_number(case.cd)}",
        "",
        "* source and match",
        f"vlow emf mid sin(0 {{vemf}} {_number(low)})",
        f"vhigh mid 0 sin(0 {{vemf}} {_number(high)})",
        "rs emf src {rs}",
        "lmatch src rf {lmatch}",
        "cmatch rf 0 {cmatch}",
        "",
        "* switches",
        ".model ideal sw(vt=0.5 vh=0 ron={ron} roff={roff})",
    ]
    # the drive crosses vt mid-edge, so each window is exactly a quarter period starting at
    # k*90 degrees (centres at 45, 135, 225 and 315), one period late
    for index, output in enumerate(OUTPUTS):
        gate = f"g_{output[3:]}"
        delay = f"{{period*{1 + index / 4}-edge/2}}"
        lines.append(f"s_{output[3:]} rf {output} {gate} 0 ideal")
        lines.append(f"v{gate} {gate} 0 pulse(0 1 {delay} {{edge}} {{edge}} {{period/4-edge}} {{period}})")
    lines += ["", "* baseband load"]
    for output in OUTPUTS:
        lines.append(f"cp_{output[3:]} {output} 0 {{cp}}")
        if case.cs > 0:
            lines.append(f"cs_{output[3:]} {output} 0 {{cs}}")
    if case.cd > 0:
        for pair, (positive, negative) in PAIRS.items():
            lines.append(f"cd_{pair} {positive} {negative} {{cd}}")
    probes = " ".join(f"v({name})" for name in PROBES)
    lines += [
        "",
        ".options interp",
        ".tran {step} {settle+window} {settle} {step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata waves.txt {probes}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(path: str | Path, names=PROBES) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no ngspice output") from None
    rows = text.splitlines()
    expected = ["time", *(f"v({name})" for name in names)]
    if not rows or rows[0].split() != expected:
        found = rows[0].strip() if rows else "an empty file"
        raise StudyError(f"{path}: expected columns {' '.join(expected)}, found {found!r}")
    try:
        data = np.array([[float(item) for item in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise StudyError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(expected):
        raise StudyError(f"{path}: expected rows of {len(expected)} numbers, found {len(data)} usable rows")
    if not np.all(np.isfinite(data)):
        raise StudyError(f"{path}: holds values that are not finite")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def tone_phasors(time: np.ndarray, values: np.ndarray, frequencies) -> np.ndarray:
    """Least-squares fit of an offset and one sinusoid per frequency.

    Returns the complex peak amplitude a of each frequency f, values ~ Re(a exp(j 2 pi f t)).
    On a uniform grid over a whole number of periods of every tone this is the DFT at f.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (time - time[0])
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), values, rcond=None)
    phasors = solution[1::2] - 1j * solution[2::2]
    start = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) * time[0])
    return phasors * start


def window_of(time: np.ndarray, waves: dict[str, np.ndarray], bench: Bench, path: Path):
    count = bench.samples
    step = bench.period / bench.steps_per_cycle
    if len(time) < count:
        raise StudyError(f"{path}: {len(time)} samples, the window needs {count}")
    time = time[-count:]
    spacing = np.diff(time)
    if np.max(np.abs(spacing - step)) > 0.01 * step:
        raise StudyError(f"{path}: samples are not on the {step:.4g} s grid")
    return time, {name: values[-count:] for name, values in waves.items()}


@dataclass
class Result:
    case: str
    cp: float
    cs: float
    cd: float
    baseband_v: tuple[float, float]
    suppression_db: float
    single_pole_hz: float
    rf_to_emf: tuple[float, float]
    emf_v: tuple[float, float]
    seconds: float


def single_pole(suppression_db: float, baseband_hz) -> float:
    """The first-order pole that gives the same ratio between the two baseband tones."""
    low, high = baseband_hz
    ratio = 10 ** (suppression_db / 10)
    if ratio <= 1 or high**2 <= ratio * low**2:
        return math.nan
    return math.sqrt((high**2 - ratio * low**2) / (ratio - 1))


def run_case(case: Case, bench: Bench, folder: str | Path, timeout: float = 900) -> Result:
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(deck(case, bench))

    # one thread per run, the parallelism is across runs
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            completed = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{case.name}: ngspice ran past {timeout:g} s") from None
    seconds = time.monotonic() - start
    if completed.returncode != 0:
        raise StudyError(f"{case.name}: ngspice exited with {completed.returncode}, see {folder / 'ngspice.log'}")

    path = folder / "waves.txt"
    stamp, waves = window_of(*read_waves(path), bench, path)
    low, high = bench.baseband_hz
    baseband = np.abs(tone_phasors(stamp, waves["bb_ip"] - waves["bb_in"], [low, high]))
    if baseband[1] <= 0:
        raise StudyError(f"{path}: no {high / 1e6:g} MHz tone at the output")
    emf = tone_phasors(stamp, waves["emf"], bench.tones_hz)
    rf = tone_phasors(stamp, waves["rf"], bench.tones_hz)
    suppression = 20 * math.log10(baseband[0] / baseband[1])
    return Result(
        case=case.name, cp=case.cp, cs=case.cs, cd=case.cd,
        baseband_v=(float(baseband[0]), float(baseband[1])),
        suppression_db=suppression,
        single_pole_hz=single_pole(suppression, bench.baseband_hz),
        rf_to_emf=tuple(float(value) for value in np.abs(rf / emf)),
        emf_v=tuple(float(value) for value in np.abs(emf)),
        seconds=seconds,
    )


def run_study(cases, bench: Bench, output: str | Path = DEFAULT_OUTPUT, jobs: int | None = None) -> list[Result]:
    output = Path(output)
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise StudyError("case names must be unique, each run has its own folder")
    jobs = max(1, jobs or os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_case, case, bench, output / case.name) for case in cases]
    results, failures = [], []
    for future in futures:
        try:
            results.append(future.result())
        except StudyError as error:
            failures.append(str(error))
    if failures:
        raise StudyError("\n".join(failures))
    return results


def table(results: list[Result], bench: Bench) -> str:
    low, high = (frequency / 1e6 for frequency in bench.baseband_hz)
    tone_low, tone_high = (frequency / 1e6 for frequency in bench.tones_hz)
    header = ("case", "Cp fF", "Cs pF", "Cd pF", "Cs+2Cd pF", f"{low:g}M uV", f"{high:g}M uV",
              "supp dB", "1-pole MHz", f"rf {tone_low:g}", f"rf {tone_high:g}")
    rows = [header]
    for result in results:
        rows.append((
            result.case,
            f"{result.cp / FEMTO:.0f}",
            f"{result.cs / PICO:.1f}",
            f"{result.cd / PICO:.1f}",
            f"{(result.cs + 2 * result.cd) / PICO:.1f}",
            f"{result.baseband_v[0] * 1e6:.1f}",
            f"{result.baseband_v[1] * 1e6:.1f}",
            f"{result.suppression_db:.2f}",
            f"{result.single_pole_hz / 1e6:.2f}",
            f"{result.rf_to_emf[0]:.3f}",
            f"{result.rf_to_emf[1]:.3f}",
        ))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    lines = ["  ".join(item.rjust(width) if column else item.ljust(width)
                       for column, (item, width) in enumerate(zip(row, widths))) for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    open_circuit = [abs(bench.transfer(tone)) for tone in bench.tones_hz]
    loaded = [abs(bench.transfer(tone, bench.match_ohm)) for tone in bench.tones_hz]
    lines += [
        "",
        f"rf columns are |V(rf)|/|EMF| at {tone_low:g} and {tone_high:g} MHz",
        f"no mixer: {open_circuit[0]:.3f} and {open_circuit[1]:.3f}, "
        f"{bench.match_ohm:g} ohm in place of the mixer: {loaded[0]:.3f} and {loaded[1]:.3f}",
    ]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tiaro.studies.baseband_load",
                                     description="ideal-switch study of the mixer baseband load")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT), help="folder for the per-case runs")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--ron", type=float, default=Bench.ron_ohm, help="switch on-resistance in ohm")
    parser.add_argument("--steps-per-cycle", type=int, default=Bench.steps_per_cycle)
    parser.add_argument("--settle-cycles", type=int, default=Bench.settle_cycles)
    arguments = parser.parse_args(argv)

    try:
        bench = Bench(ron_ohm=arguments.ron, steps_per_cycle=arguments.steps_per_cycle,
                      settle_cycles=arguments.settle_cycles)
        cases = CASES
        if arguments.case:
            known = {case.name: case for case in CASES}
            unknown = [name for name in arguments.case if name not in known]
            if unknown:
                raise StudyError(f"unknown cases {unknown}, known: {', '.join(known)}")
            cases = [known[name] for name in arguments.case]
        output = Path(arguments.output)
        for name in ("table.txt", "results.json"):
            (output / name).unlink(missing_ok=True)
        started = datetime.now(timezone.utc)
        clock = time.monotonic()
        results = run_study(cases, bench, arguments.output, arguments.jobs)
        elapsed = time.monotonic() - clock
    except StudyError as error:
        print(f"baseband_load: {error}", file=sys.stderr)
        return 2

    text = table(results, bench)
    stamp = started.isoformat(timespec="seconds")
    footer = f"{len(results)} cases, {arguments.jobs} jobs, {elapsed:.1f} s, started {stamp}"
    print(text)
    print(footer)

    (output / "table.txt").write_text(f"{text}\n{footer}\n")
    record = {
        "started": stamp,
        "seconds": elapsed,
        "jobs": arguments.jobs,
        "bench": asdict(bench),
        "match_h_f": bench.match(),
        "results": [asdict(result) for result in results],
    }
    (output / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
