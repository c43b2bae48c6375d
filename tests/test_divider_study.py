import math
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from tiaro import kits, lo, measure, sizing
from tiaro.studies import divider
from tiaro.studies.divider import Bench, Parts, StudyError

BENCH = Bench()
STEP = BENCH.period / BENCH.steps_per_cycle
OMEGA = 2 * np.pi * 2 * BENCH.f_lo
CLOCK_PF = {"p": 11e-15, "n": 23e-15}
LOAD_OHM = 1000.0


def write_supply(folder, cycles=BENCH.steady_cycles, sources=("vsupply",), change=None):
    """A supply.dat of 1.2 V supplies into LOAD_OHM and 2xLO sources into CLOCK_PF with 20 uS in parallel."""
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(cycles * BENCH.steps_per_cycle + 1) * STEP
    columns = [time, *(np.full_like(time, 1.2) for _ in sources)]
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
    sources = ["vsupply", "v_vdd_bias", "v_vdd_latch", "v_vdd_restore"]
    supply = divider.read_steady(write_supply(tmp_path / "run", sources=sources), BENCH, sources)
    assert sum(supply.power_mw.values()) == pytest.approx(1.44, rel=0.01)
    assert supply.power_mw["v_vdd_bias"] == pytest.approx(0.36, rel=0.01)


def test_input_capacitance_reads_a_capacitor(tmp_path):
    supply = divider.read_steady(write_supply(tmp_path / "run"), BENCH, ["vsupply"])
    assert supply.cin_ff["p"] == pytest.approx(11, rel=0.01)
    assert supply.cin_ff["n"] == pytest.approx(23, rel=0.01)
    assert supply.gin_us["p"] == pytest.approx(20, rel=0.01)


def test_ngspice_signs_of_a_resistor_and_capacitors(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    sources = ["vsupply", "v_vdd_divider"]
    columns = " ".join(divider.supply_columns(sources)[1:])
    deck = "\n".join([
        "divider study reader check",
        "vsupply vdd 0 1.2",
        "v_vdd_divider vdd_divider 0 1.2",
        f"rload vdd 0 {LOAD_OHM:g}",
        f"rdivider vdd_divider 0 {2 * LOAD_OHM:g}",
        f"vck_p lo2x_p 0 sin(0.6 0.4 {2 * BENCH.f_lo:.12g})",
        f"vck_n lo2x_n 0 sin(0.6 -0.4 {2 * BENCH.f_lo:.12g})",
        f"cp lo2x_p 0 {CLOCK_PF['p']:g}",
        f"cn lo2x_n 0 {CLOCK_PF['n']:g}",
        f".tran {STEP:.12g} {BENCH.steady_cycles * BENCH.period:.12g} 0 {STEP:.12g}",
        ".control", "run", "linearize", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
        f"wrdata {divider.SUPPLY_DATA_NAME} {columns}", "quit", ".endc", ".end", ""])
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    supply = divider.read_steady(tmp_path, BENCH, sources)
    assert supply.power_mw["vsupply"] == pytest.approx(1.44, rel=0.01)
    assert supply.power_mw["v_vdd_divider"] == pytest.approx(0.72, rel=0.01)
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
        "f_lo = 2.440000000000000e+09", "lo_high = 1.2",
        f"release = {BENCH.settle_cycles * BENCH.period:.6e}",
        f"lo_cycles = {BENCH.steady_cycles}", f"window_cycles = {BENCH.window_cycles}", "ngspice-45 done", ""]))
    if data:
        time = np.arange(BENCH.steady_cycles * BENCH.steps_per_cycle + 1) * STEP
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


def test_split_design_keeps_every_instance_off_vdd():
    kit = kits.load("sg13g2")
    design = sizing.load(divider.DESIGN)
    whole = lo.divider(kit, design.divider)
    split = divider.split_divider(whole)
    assert [instance.name for instance in split.instances] == [instance.name for instance in whole.instances]
    assert "vdd" not in split.nets()
    assert {"vdd_bias", "vdd_latch", "vdd_restore"} <= set(split.ports)
    supplies = {instance.block.name: instance.nets["vdd"] for instance in split.instances}
    assert supplies == divider.SPLIT_SUPPLIES


def test_notail_divider_is_the_flat_cell_of_36_devices():
    kit = kits.load("sg13g2")
    block = divider.notail_divider(kit)
    assert len(block.devices) == 36 and not block.instances
    assert block.ports == lo.DIVIDER_PORTS
    assert set(divider.LATCH_NETS) <= block.nets()
    assert block.device("nck_m").nets["g"] == "ckp" and block.device("nck_m").fingers == 4


def test_extraction_config_takes_the_limits_corners(tmp_path):
    cell = divider.Cell("tiaro_lo_input", divider.VIEWS / "tiaro_lo_input.gds", divider.VIEWS / "tiaro_lo_input.spice",
                        tuple(lo.INPUT_PORTS))
    config = tomllib.loads(divider.extraction_config([cell]))
    limits = tomllib.loads(divider.LIMITS.read_text())
    assert config["kind"] == "analog" and config["kit"] == "ihp-sg13g2"
    assert config["corner"] == limits["corner"]
    assert config["cell"] == [{"name": "tiaro_lo_input", "layout": "build/sg13g2/tiaro_lo_input.gds",
                               "schematic": "build/sg13g2/tiaro_lo_input.spice", "ports": "lo2x_p lo2x_n ckp ckn",
                               "parasitics": "rc"}]


def fake_parts(tmp_path, reference):
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / "divider.spice"
    netlist.write_text(f".subckt cell {' '.join(lo.DIVIDER_PORTS)}\n.ends cell\n")
    return Parts(netlist, "cell", tmp_path / "input.spice", tmp_path / "drivers.spice", tmp_path / "core.spice",
                 reference)


def test_startup_deck_holds_the_reference_only_where_there_is_one(tmp_path):
    with_reference = divider.deck(fake_parts(tmp_path / "a", True), BENCH, "startup", "tail")
    without = divider.deck(fake_parts(tmp_path / "b", False), BENCH, "startup", "notail")
    assert "snref xdivider.nref 0 hold 0 short" in with_reference
    assert "spref xdivider.pref vdd_divider hold 0 short" in with_reference
    assert "nref" not in without
    for text in (with_reference, without):
        assert "smaster xdivider.m xdivider.mb hold 0 short" in text
        assert "xdivider ckp ckn d_ip d_in d_qp d_qn vdd_divider 0 cell" in text
        assert f".csparam release = {100 / BENCH.f_lo:.12g}" in text


def test_regeneration_deck_holds_the_clocks(tmp_path):
    text = divider.deck(fake_parts(tmp_path, True), BENCH, "regeneration", "tail", clocks=(0.6, 1.4),
                        ic={"m": 0.905, "mb": 0.895})
    assert "xinput" not in text and "vck_p" not in text
    assert "vckp ckp 0 0.6" in text and "vckn ckn 0 1.4" in text
    assert ".ic v(xdivider.m)=0.905 v(xdivider.mb)=0.895" in text


def test_sweep_deck_prints_its_whole_frequency(tmp_path):
    f_lo = divider.sweep_frequency(BENCH, 7) / 2
    text = divider.deck(fake_parts(tmp_path, True), BENCH, "steady", "tail", f_lo=f_lo)
    assert f".csparam f_lo = {f_lo:.12g}" in text
    assert "print f_lo" in text and "$&f_lo" not in text


def write_regeneration(path, difference, change=None):
    time = np.arange(10 * BENCH.steps_per_cycle + 1) * STEP
    common = 0.9
    values = difference(time)
    lines = [" ".join(divider.REGENERATION_COLUMNS)]
    lines += [f"{t:.15e} {common + value / 2:.15e} {common - value / 2:.15e}" for t, value in zip(time, values)]
    if change:
        lines = change(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_growing_difference_regenerates(tmp_path):
    tau = 20e-12
    path = write_regeneration(tmp_path / "regeneration.dat", lambda t: np.minimum(0.01 * np.exp(t / tau), 0.7))
    found = divider.read_regeneration(path, 0.7)
    assert found.regenerates
    assert found.seconds == pytest.approx(tau * math.log(0.9 * 0.7 / 0.01), abs=STEP)


def test_hold_level_is_the_reference_without_a_swing(tmp_path):
    tau = 20e-12
    path = write_regeneration(tmp_path / "regeneration.dat", lambda t: np.minimum(0.01 * np.exp(t / tau), 0.5))
    found = divider.read_regeneration(path)
    assert found.regenerates and found.swing_v == pytest.approx(0.5)
    assert found.seconds == pytest.approx(tau * math.log(0.9 * 0.5 / 0.01), abs=STEP)


def test_decaying_difference_does_not_regenerate(tmp_path):
    path = write_regeneration(tmp_path / "regeneration.dat", lambda t: 0.01 * np.exp(-t / 50e-12))
    found = divider.read_regeneration(path, 0.7)
    assert not found.regenerates
    assert found.reason.startswith("decays from 10.0 to")
    assert not divider.read_regeneration(path).regenerates


def test_slow_difference_does_not_reach_the_swing(tmp_path):
    path = write_regeneration(tmp_path / "regeneration.dat", lambda t: 0.01 + t / t[-1] * 0.2)
    found = divider.read_regeneration(path, 0.7)
    assert not found.regenerates and found.reason.startswith("reaches only 210.0 of 630.0 mV")


def test_garbled_regeneration_record_fails(tmp_path):
    path = write_regeneration(tmp_path / "regeneration.dat", lambda t: 0.01 * np.exp(t / 20e-12),
                              change=lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:])
    with pytest.raises(StudyError, match="line 51 is not numeric"):
        divider.read_regeneration(path, 0.7)


def test_sweep_steps_never_exceed_the_margin_readers_step():
    frequencies = [divider.sweep_frequency(BENCH, step) for step in range(BENCH.sweep_limit + 1)]
    assert frequencies[0] == divider.NOMINAL_2XLO
    ratios = np.array(frequencies[1:]) / np.array(frequencies[:-1])
    assert np.all(ratios > 1)
    assert np.all(ratios <= measure.MAX_STEP * (1 + 1e-12))


@pytest.mark.parametrize("verdicts, planned", [
    ([True], [1, 2, 3]),
    ([True, True, False], [3, 4, 5]),
    ([True, False, True], [3, 4, 5]),
    ([True, True, False, False], []),
    ([True, False, True, False], []),
    ([False], []),
])
def test_sweep_plan_runs_on_until_two_steps_fail(verdicts, planned):
    assert divider.next_steps(verdicts, 3, BENCH.sweep_limit) == planned


def test_sweep_plan_stops_at_its_limit():
    assert divider.next_steps([True] * 4, 3, 5) == [4, 5]
    with pytest.raises(StudyError, match="still divides within 5 steps"):
        divider.next_steps([True] * 6, 3, 5)
    # a single failure at the last step allowed bounds the margin
    assert divider.next_steps([True] * 5 + [False], 3, 5) == []
    with pytest.raises(StudyError, match="still divides within 5 steps"):
        divider.next_steps([True] * 4 + [False, True], 3, 5)


def test_host_processor_reads_the_model_name(tmp_path):
    path = tmp_path / "cpuinfo"
    path.write_text("processor\t: 0\nvendor_id\t: AuthenticAMD\nmodel name\t: AMD EPYC\n")
    assert divider.host_processor(path) == "AMD EPYC"
