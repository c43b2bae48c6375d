import shutil

import numpy as np
import pytest

from tiaro import kits, measure, ngspice
from tiaro.measure import LogError

from edits import cut_last_number, cut_last_row, garble, short_row, uneven

F_LO = 2440e6
LO_CYCLES = 600
WINDOW_CYCLES = 40
STEPS_PER_CYCLE = 60

# capacitor between the lo_ip source and ground or another phase, with its multiple of C V^2 f
LOADS = {"grounded": 1, "quadrature": 2, "antiphase": 4}


def write_window(folder, cases, rf_dbm=-60.0, log="lo_leak_run.out"):
    """A run folder whose v(rf) is a sine of rf_dbm into 50 ohm at f_lo, and which holds no other signal."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cases / log, folder / "run.log")
    steps = WINDOW_CYCLES * STEPS_PER_CYCLE
    time = (LO_CYCLES - WINDOW_CYCLES + np.arange(steps + 1) / STEPS_PER_CYCLE) / F_LO
    table = np.zeros((len(time), len(measure.LEAK_COLUMNS)))
    table[:, 0] = time
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))
    table[:, 1] = peak * np.cos(2 * np.pi * F_LO * time + 0.7)
    header = " ".join(measure.LEAK_COLUMNS)
    np.savetxt(folder / measure.LEAK_DATA_NAME, table, fmt="%.15e", header=header, comments=" ")
    return folder


def rewrite_data(folder, change):
    path = folder / measure.LEAK_DATA_NAME
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(change(lines)))


@pytest.fixture(scope="module")
def ideal_runs(cases, tmp_path_factory):
    kit = kits.load("sg13g2")
    folder = tmp_path_factory.mktemp("lo_leak")
    results = {}
    for load in LOADS:
        job = ngspice.Job(kit, kit.corner("tt"), (cases / f"lo_leak_{load}.sp").read_text(), folder / load)
        ngspice.run(job)
        results[load] = measure.lo_leak(job.folder)
    return results


@pytest.mark.parametrize("load", LOADS)
def test_known_sine_reads_its_power(ideal_runs, load):
    # 3.16227766 mV peak into 50 ohm
    assert ideal_runs[load].leak_dbm == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("load", LOADS)
def test_baseband_levels_read_as_signed_offsets(ideal_runs, load):
    assert ideal_runs[load].offset_i_mv == pytest.approx(1.5, abs=1e-6)
    assert ideal_runs[load].offset_q_mv == pytest.approx(-0.8, abs=1e-6)


@pytest.mark.parametrize("load, multiple", LOADS.items())
def test_capacitor_draws_its_multiple_of_cv2f(ideal_runs, load, multiple):
    # 1 pF at 1.2 V and 2440 MHz is 3513.6 uW
    assert ideal_runs[load].lo_power_uw == pytest.approx(multiple * 3513.6, rel=0.01)


@pytest.mark.parametrize("dbm", [-59.95, -60.05])
def test_threshold_read_on_the_right_side(cases, tmp_path, dbm):
    result = measure.lo_leak(write_window(tmp_path / "run", cases, rf_dbm=dbm))
    assert result.leak_dbm == pytest.approx(dbm, abs=1e-6)
    assert (result.leak_dbm < -60) == (dbm < -60)
    assert result.offset_i_mv == result.offset_q_mv == result.lo_power_uw == 0


def test_log_given_as_a_file(cases, tmp_path):
    folder = write_window(tmp_path / "run", cases)
    assert measure.lo_leak(folder / "run.log").leak_dbm == pytest.approx(-60.0, abs=1e-6)


@pytest.mark.parametrize("log, says", [
    ("lo_leak_empty.out", "empty log"),
    ("lo_leak_truncated.out", "before ngspice finished"),
    ("lo_leak_garbled.out", "'f_lo' is not a number"),
    ("lo_leak_no_window.out", "'window_cycles' printed 0 times"),
])
def test_bad_leak_log_fails(cases, tmp_path, log, says):
    folder = write_window(tmp_path / "run", cases, log=log)
    with pytest.raises(LogError, match=says):
        measure.lo_leak(folder)


def _nan(lines):
    fields = lines[500].split()
    fields[4] = "nan"
    lines[500] = " ".join(fields) + "\n"
    return lines


def _shifted(lines):
    shifted = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[0] = repr(float(fields[0]) - 1 / F_LO)
        shifted.append(" ".join(fields) + "\n")
    return shifted


@pytest.mark.parametrize("change, says", [
    pytest.param(lambda lines: [], "empty data file", id="empty"),
    pytest.param(garble, "line 101 is not numeric", id="garbled"),
    pytest.param(cut_last_row, "truncated in line 2402", id="truncated"),
    pytest.param(cut_last_number, "truncated in line 2402", id="truncated_number"),
    pytest.param(short_row, "line 701 holds 13 of 14 values", id="short_row"),
    pytest.param(lambda lines: lines[:-7], "window holds 39.8833 LO cycles, not a whole number", id="part_cycle"),
    pytest.param(lambda lines: lines[:-60], "window holds 39 LO cycles, the deck printed window_cycles = 40",
                 id="short_window"),
    pytest.param(_shifted, "window ends at LO cycle 599, not at the end of the run", id="early_window"),
    pytest.param(_nan, r"v\(bb_qp\) holds NaN", id="nan"),
    pytest.param(uneven, "time steps are not uniform", id="uneven"),
    pytest.param(lambda lines: [lines[0].replace("v(rf)", "v(in)")] + lines[1:], "columns are", id="columns"),
])
def test_bad_window_fails(cases, tmp_path, change, says):
    folder = write_window(tmp_path / "run", cases)
    rewrite_data(folder, change)
    with pytest.raises(LogError, match=says):
        measure.lo_leak(folder)


def test_missing_window_fails(cases, tmp_path):
    folder = write_window(tmp_path / "run", cases)
    (folder / measure.LEAK_DATA_NAME).unlink()
    with pytest.raises(LogError, match="no data file"):
        measure.lo_leak(folder)


def test_silent_rf_fails(cases, tmp_path):
    folder = write_window(tmp_path / "run", cases, rf_dbm=-np.inf)
    with pytest.raises(LogError, match="holds nothing at f_lo"):
        measure.lo_leak(folder)


def test_leak_command_prints_figures(cases, tmp_path, capsys):
    folder = write_window(tmp_path / "run", cases, rf_dbm=-32.0)
    assert measure.main(["lo_leak", str(folder)]) == 0
    assert capsys.readouterr().out == (
        "lo_leak_dbm = -32\nbb_offset_i_mv = 0\nbb_offset_q_mv = 0\nlo_power_uw = 0\n")


def test_leak_command_fails_on_a_bad_window(cases, tmp_path, capsys):
    folder = write_window(tmp_path / "run", cases)
    rewrite_data(folder, lambda lines: lines[:-7])
    assert measure.main(["lo_leak", str(folder)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert "not a whole number" in captured.err
