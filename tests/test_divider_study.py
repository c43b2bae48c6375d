import shutil
import subprocess

import numpy as np
import pytest

from tiaro import kits, lo, measure, sizing
from tiaro.studies import divider
from tiaro.studies.divider import Bench, StudyError

BENCH = Bench(steady_cycles=50, startup_cycles=50)
OMEGA = 2 * np.pi * 2 * BENCH.f_lo
CLOCK_PF = {"p": 11e-15, "n": 23e-15}
LOAD_OHM = 1000.0


def write_supply(folder, cycles=BENCH.steady_cycles, sources=("vsupply",), change=None):
    """A supply.dat of a 1.2 V supply into LOAD_OHM and 2xLO sources into CLOCK_PF with 20 uS in parallel."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(cycles * BENCH.steps_per_cycle + 1) * BENCH.step
    columns = [time, np.full_like(time, 1.2)]
    columns += [np.full_like(time, -1.2 / LOAD_OHM / len(sources)) for _ in sources]
    for sign in (1, -1):
        columns.append(0.6 + sign * 0.4 * np.sin(OMEGA * time))
    for side, sign in zip(divider.SIDES, (1, -1)):
        swing = sign * 0.4 * np.sin(OMEGA * time)
        columns.append(-(CLOCK_PF[side] * sign * 0.4 * OMEGA * np.cos(OMEGA * time) + 20e-6 * swing))
    lines = [" ".join(divider.supply_columns(list(sources)))]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in np.column_stack(columns)]
    if change:
        lines = change(lines)
    (folder / divider.SUPPLY_DATA_NAME).write_text("\n".join(lines) + "\n")
    return folder


def test_power_reads_a_resistor(tmp_path):
    supply = divider.read_steady(write_supply(tmp_path / "run"), BENCH, ["vsupply"])
    assert supply.power_mw["vsupply"] == pytest.approx(1e3 * 1.2**2 / LOAD_OHM, rel=0.01)
    assert supply.drift == pytest.approx(0, abs=1e-9)


def test_power_sums_split_supplies(tmp_path):
    sources = ["vsupply", "v_vdd_bias", "v_vdd_latch"]
    supply = divider.read_steady(write_supply(tmp_path / "run", sources=sources), BENCH, sources)
    assert sum(supply.power_mw.values()) == pytest.approx(1.44, rel=0.01)


def test_input_capacitance_reads_a_capacitor(tmp_path):
    supply = divider.read_steady(write_supply(tmp_path / "run"), BENCH, ["vsupply"])
    assert supply.cin_ff["p"] == pytest.approx(11, rel=0.01)
    assert supply.cin_ff["n"] == pytest.approx(23, rel=0.01)
    assert supply.gin_us["p"] == pytest.approx(20, rel=0.01)


def test_ngspice_signs_of_a_resistor_and_capacitors(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    columns = " ".join(divider.supply_columns(["vsupply"])[1:])
    deck = "\n".join([
        "divider study reader check",
        "vsupply vdd 0 1.2",
        f"rload vdd 0 {LOAD_OHM:g}",
        f"vck_p lo2x_p 0 sin(0.6 0.4 {2 * BENCH.f_lo:.12g})",
        f"vck_n lo2x_n 0 sin(0.6 -0.4 {2 * BENCH.f_lo:.12g})",
        f"cp lo2x_p 0 {CLOCK_PF['p']:g}",
        f"cn lo2x_n 0 {CLOCK_PF['n']:g}",
        f".tran {BENCH.step:.12g} {BENCH.steady_cycles * BENCH.period:.12g} 0 {BENCH.step:.12g}",
        ".control", "run", "linearize", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata {divider.SUPPLY_DATA_NAME} {columns}", "quit", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    supply = divider.read_steady(tmp_path, BENCH, ["vsupply"])
    assert supply.power_mw["vsupply"] == pytest.approx(1.44, rel=0.01)
    assert supply.cin_ff["p"] == pytest.approx(11, rel=0.01)
    assert supply.cin_ff["n"] == pytest.approx(23, rel=0.01)


@pytest.mark.parametrize("change, says", [
    pytest.param(lambda lines: lines[:1], "fewer than two rows", id="header_only"),
    pytest.param(lambda lines: ["time v(vdd) i(vsupply)"] + lines[1:], "columns are", id="wrong_columns"),
    pytest.param(lambda lines: lines[:9] + [lines[9].replace("e", "x", 1)] + lines[10:], "line 10 is not numeric",
                 id="garbled"),
    pytest.param(lambda lines: lines[:30] + lines[31:], "not uniform", id="gap"),
    pytest.param(lambda lines: lines[:-1] + [lines[-1].rsplit(" ", 1)[0]], "holds 6 of 7 values", id="short_row"),
])
def test_bad_supply_data_fails(tmp_path, change, says):
    folder = write_supply(tmp_path / "run", change=change)
    with pytest.raises(StudyError, match=says):
        divider.read_steady(folder, BENCH, ["vsupply"])


def test_missing_supply_data_fails(tmp_path):
    with pytest.raises(StudyError, match="no data file"):
        divider.read_steady(tmp_path, BENCH, ["vsupply"])


def test_short_run_holds_no_window(tmp_path):
    with pytest.raises(StudyError, match="the window needs 40"):
        divider.read_steady(write_supply(tmp_path / "run", cycles=30), BENCH, ["vsupply"])


def write_startup(folder, data=True):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / measure.LOG_NAME).write_text("\n".join([
        "f_lo = 2.44E+09", "lo_high = 1.2", f"release = {BENCH.ramp_cycles * BENCH.period:.6e}",
        f"lo_cycles = {BENCH.steady_cycles}", f"window_cycles = {BENCH.window_cycles}", "ngspice-45 done", ""]))
    if data:
        time = np.arange(BENCH.steady_cycles * BENCH.steps_per_cycle + 1) * BENCH.step
        flat = np.column_stack([time] + [np.full_like(time, level) for level in (1.2, 0, 0, 1.2)])
        np.savetxt(folder / measure.STARTUP_DATA_NAME, flat, fmt="%.15e",
                   header=" ".join(measure.STARTUP_COLUMNS), comments="")
    return folder


def test_stuck_phases_read_as_no_division(tmp_path):
    phases = divider.read_phases(write_startup(tmp_path / "run"), BENCH, 1.2)
    assert not phases.divides
    assert phases.reason == "LO phases never settle in order: no edges on any LO phase after release"
    assert phases.rises == {phase: 0 for phase in measure.LO_PHASES}


def test_missing_phase_data_is_not_a_result(tmp_path):
    with pytest.raises(StudyError, match="no data file"):
        divider.read_phases(write_startup(tmp_path / "run", data=False), BENCH, 1.2)


def test_split_design_keeps_every_device_off_vdd():
    kit = kits.load("sg13g2")
    design = sizing.load(divider.DESIGN)
    whole = lo.divider(kit, design.divider)
    split = divider.cml_coupled(kit, design, split=True).blocks[1]
    assert [device.name for device in split.devices] == [device.name for device in whole.devices]
    assert "vdd" not in split.nets()
    assert set(divider.SPLIT) <= set(split.ports)
