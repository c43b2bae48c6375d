import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tiaro.kits.kit import Corner, Kit

DECK_NAME = "deck.sp"
LOG_NAME = "run.log"

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such command|^undefined parameter|could not find|unknown subckt",
                    re.I | re.M)
_FINISHED = re.compile(r"^(Note: Simulation executed from \.control section|ngspice-\S+ done)", re.M)


def finished(log: str) -> bool:
    """Whether a batch log reached ngspice's own end of run."""
    return _FINISHED.search(log) is not None


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    """One ngspice run of a corner-free deck at a kit's corner, in a folder of its own."""
    kit: Kit
    corner: Corner
    deck: str
    folder: Path


def compose(kit: Kit, corner: Corner, deck: str) -> str:
    """The deck with the corner's models, temperature and vdd after its title line."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SimulationError("a deck starts with its title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise SimulationError(f"deck '{lines[0].strip()}' has no .end")
    return "\n".join([lines[0], *kit.header(corner), *lines[1:]]) + "\n"


def run(job: Job, timeout: float = 900) -> str:
    """Run one job and return its log, or raise with the log's first error."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK_NAME).write_text(compose(job.kit, job.corner, job.deck))
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *job.kit.spice_init]) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        completed = subprocess.run([ngspice, "-b", DECK_NAME], cwd=folder, env=environment, timeout=timeout,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {timeout:g} s") from None
    log = completed.stdout.decode("utf-8", "replace")
    (folder / LOG_NAME).write_text(log)
    error = _ERROR.search(log)
    if error:
        line = log[error.start():].splitlines()[0].strip()
        raise SimulationError(f"{folder}: ngspice reported '{line}'")
    if completed.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {completed.returncode}")
    if not finished(log):
        raise SimulationError(f"{folder}: log ends before ngspice finished")
    return log


def run_all(jobs: list[Job], workers: int | None = None) -> list[str]:
    """Run jobs in parallel, one thread each, and return their logs in order."""
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise SimulationError("every run needs a folder of its own")
    workers = max(1, min(workers or len(os.sched_getaffinity(0)), len(jobs) or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job) for job in jobs]
    logs, failures = [], []
    for future in futures:
        try:
            logs.append(future.result())
        except SimulationError as error:
            failures.append(str(error))
    if failures:
        raise SimulationError("\n".join(failures))
    return logs
