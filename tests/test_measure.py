import shutil

import numpy as np
import pytest

from tiaro import kits, measure, ngspice
from tiaro.measure import LogError

F_LO = 2440e6
LO_CYCLES = 600
WINDOW_CYCLES = 40
STEPS_PER_CYCLE = 60

# capacitor between the lo_ip source and ground or another phase, with its multiple of C V^2 f
LOADS = {"grounded": 1, "quadrature": 2, "antiphase": 4}


def test_good_log_gives_seconds_per_ns(cases):
    result = measure.speed(cases / "speed_good.out")
    assert result.seconds == 12.5
    assert result.simulated_ns == 50.0
    assert result.seconds_per_ns == pytest.approx(0.25, rel=1e-12)


def test_run_folder_is_read_through_its_log(cases, tmp_path):
    (tmp_path / "run.log").write_text((cases / "speed_good.out").read_text())
    assert measure.speed(tmp_path).seconds_per_ns == pytest.approx(0.25, rel=1e-12)


def test_logged_ngspice_run_gives_its_figures(root):
    # 3.59418 s over 40.9836 ns is 0.0876980 s/ns
    result = measure.speed(root / "tests" / "fixtures" / "speed_schematic_tt.out")
    assert result.seconds == 3.59418
    assert result.simulated_ns == 40.9836
    assert result.seconds_per_ns == pytest.approx(0.0876980, rel=1e-6)


def test_figure_under_another_name(cases, tmp_path):
    log = tmp_path / "renamed.out"
    log.write_text((cases / "speed_good.out").read_text().replace("sim_ns = 50", "run_ns = 25"))
    assert measure.speed(log, length="run_ns").seconds_per_ns == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("name, says", [
    ("speed_empty.out", "empty log"),
    ("speed_truncated.out", "before ngspice finished"),
    ("speed_garbled.out", "not a number"),
    ("speed_zero.out", "not a positive number"),
    ("speed_no_length.out", "'sim_ns' printed 0 times"),
])
def test_bad_log_fails(cases, name, says):
    with pytest.raises(LogError, match=says):
        measure.speed(cases / name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(LogError, match="no ngspice log"):
        measure.speed(tmp_path)


def test_binary_log_fails(tmp_path):
    log = tmp_path / "binary.out"
    log.write_bytes(b"\xff\xfe\x00garbage\x80")
    with pytest.raises(LogError, match="not a text log"):
        measure.speed(log)


def test_repeated_figure_fails(cases, tmp_path):
    text = (cases / "speed_good.out").read_text()
    log = tmp_path / "twice.out"
    log.write_text(text.replace("sim_ns = 50\n", "sim_ns = 50\nsim_ns = 60\n"))
    with pytest.raises(LogError, match="printed 2 times"):
        measure.speed(log)


def test_command_prints_figures(cases, capsys):
    assert measure.main(["speed", str(cases / "speed_good.out")]) == 0
    assert capsys.readouterr().out == "tran_s = 12.5\ns_per_ns = 0.25\n"


def test_command_fails_on_a_bad_log(cases, capsys):
    assert measure.main(["speed", str(cases / "speed_truncated.out")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "before ngspice finished" in captured.err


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


def _garble(lines):
    lines[100] = lines[100].replace("e", "x", 1)
    return lines


def _cut_last_row(lines):
    lines[-1] = lines[-1][:40]
    return lines


def _cut_last_number(lines):
    lines[-1] = lines[-1].rstrip("\n")[:-2]
    return lines


def _short_row(lines):
    lines[700] = " ".join(lines[700].split()[:-1]) + "\n"
    return lines


def _nan(lines):
    fields = lines[500].split()
    fields[4] = "nan"
    lines[500] = " ".join(fields) + "\n"
    return lines


def _uneven(lines):
    fields = lines[500].split()
    fields[0] = repr(float(fields[0]) + 1e-13)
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
    pytest.param(_garble, "line 101 is not numeric", id="garbled"),
    pytest.param(_cut_last_row, "truncated in line 2402", id="truncated"),
    pytest.param(_cut_last_number, "truncated in line 2402", id="truncated_number"),
    pytest.param(_short_row, "line 701 holds 13 of 14 values", id="short_row"),
    pytest.param(lambda lines: lines[:-7], "window holds 39.8833 LO cycles, not a whole number", id="part_cycle"),
    pytest.param(lambda lines: lines[:-60], "window holds 39 LO cycles, the deck printed window_cycles = 40",
                 id="short_window"),
    pytest.param(_shifted, "window ends at LO cycle 599, not at the end of the run", id="early_window"),
    pytest.param(_nan, r"v\(bb_qp\) holds NaN", id="nan"),
    pytest.param(_uneven, "time steps are not uniform", id="uneven"),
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


PERIOD = 1 / F_LO
LO_HIGH = 1.2
RELEASE = 2.05e-9
RUN_CYCLES = 60
RUN_STEPS = 64
RAMP = 4 * PERIOD / RUN_STEPS
RUN_END = RUN_CYCLES * PERIOD
QUARTERS = {"lo_ip": 0, "lo_qp": 1, "lo_in": 2, "lo_qn": 3}
SETTLE = RELEASE + 7.37 * PERIOD


def divided(first, order=QUARTERS, skew=None, width=None, stop=RUN_END):
    """(rise, fall) pulses of each phase from an lo_ip rise at first. skew moves a pulse's centre, and width
    changes its duty about the same centre."""
    skew, width = skew or {}, width or {}
    pulses = {}
    for phase, quarter in order.items():
        duty = width.get(phase, 0.5)
        rise = first + quarter * PERIOD / 4 + skew.get(phase, 0.0) - (duty - 0.5) * PERIOD / 2
        rises = rise + PERIOD * np.arange(int((stop - rise) / PERIOD) + 1)
        pulses[phase] = [(up, up + duty * PERIOD) for up in rises if up < stop]
    return pulses


def doubled(first, stop=RUN_END):
    """Pulses of a quarter period at twice f_lo, the phases an eighth of a period apart."""
    pulses = {}
    for quarter, phase in enumerate(measure.LO_PHASES):
        rises = first + quarter * PERIOD / 8 + PERIOD / 2 * np.arange(int(2 * (stop - first) / PERIOD) + 1)
        pulses[phase] = [(up, up + PERIOD / 4) for up in rises if up + PERIOD / 4 < stop]
    return pulses


def joined(*parts):
    return {phase: [pulse for part in parts for pulse in part[phase]] for phase in measure.LO_PHASES}


def settling(**divider):
    """Input-rate pulses from just after release, then the divider in order from an lo_ip rise at SETTLE."""
    return joined(doubled(RELEASE + 0.2 * PERIOD, stop=SETTLE - PERIOD / 4), divided(SETTLE, **divider))


def write_startup(folder, cases, pulses, swing=None, log="startup_run.out"):
    """A run folder whose phases hold lo_high/2 with a small ripple until release, then run the pulses on
    ramps of four grid steps, so that every crossing lies on a straight segment and reads exactly."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cases / log, folder / "run.log")
    time = np.arange(RUN_CYCLES * RUN_STEPS + 1) / RUN_STEPS / F_LO
    table = [time]
    for phase in measure.LO_PHASES:
        shape = np.zeros_like(time)
        for rise, fall in pulses[phase]:
            shape += np.clip(np.minimum(fall, time + RAMP / 2) - np.maximum(rise, time - RAMP / 2), 0, None) / RAMP
        height = (swing or {}).get(phase, LO_HIGH)
        voltage = LO_HIGH / 2 + height * (shape - 0.5)
        held = time < RELEASE
        voltage[held] = LO_HIGH / 2 + 1e-3 * (-1) ** np.arange(np.sum(held))
        table.append(voltage)
    header = " ".join(measure.STARTUP_COLUMNS)
    np.savetxt(folder / measure.STARTUP_DATA_NAME, np.column_stack(table), fmt="%.15e", header=header, comments=" ")
    return folder


def test_divider_settling_after_release_reads_its_cycles(cases, tmp_path):
    result = measure.startup(write_startup(tmp_path / "run", cases, settling()))
    assert result.cycles == pytest.approx(7.37, abs=0.05)
    assert result.quadrature_error_deg == pytest.approx(0, abs=1e-6)
    assert result.duty_min == pytest.approx(0.5, abs=1e-6)
    assert result.duty_max == pytest.approx(0.5, abs=1e-6)
    assert result.swing_min_v == pytest.approx(LO_HIGH, abs=1e-6)


def test_divider_in_order_from_release(cases, tmp_path):
    result = measure.startup(write_startup(tmp_path / "run", cases, divided(RELEASE + 0.6 * PERIOD)))
    assert result.cycles == pytest.approx(0.6, abs=0.05)


def test_ideal_sources_in_ngspice_read_their_delay(cases, tmp_path):
    kit = kits.load("sg13g2")
    job = ngspice.Job(kit, kit.corner("tt"), (cases / "startup_ideal.sp").read_text(), tmp_path / "ideal")
    ngspice.run(job)
    result = measure.startup(job.folder)
    assert result.cycles == pytest.approx(3.2734375, abs=1e-4)
    assert result.quadrature_error_deg == pytest.approx(0, abs=1e-6)
    assert (result.duty_min, result.duty_max) == pytest.approx((0.5, 0.5), abs=1e-6)
    assert result.swing_min_v == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("pulses, says", [
    pytest.param(doubled(RELEASE + 0.2 * PERIOD), "running at the input rate: lo_ip, lo_qp, lo_in, lo_qn rise every "
                 "204.9 ps", id="input_rate"),
    pytest.param({phase: [] for phase in measure.LO_PHASES}, "no edges on any LO phase after release", id="no_edges"),
    pytest.param({"lo_ip": [(RELEASE + PERIOD, np.inf)], "lo_qp": [], "lo_in": [(RELEASE + PERIOD, np.inf)],
                  "lo_qn": []}, "stuck: lo_ip at 1.2 V from 1.00 LO cycles after release, "
                 "lo_qp at 0 V with no edges after release", id="latched"),
    pytest.param(divided(RELEASE + 0.6 * PERIOD, stop=50 * PERIOD), "stuck: lo_ip at 0 V from", id="stops"),
    pytest.param(divided(RELEASE + 0.6 * PERIOD, order={"lo_ip": 0, "lo_qn": 1, "lo_in": 2, "lo_qp": 3}),
                 "wrong order: I and Q swapped", id="swapped"),
    pytest.param(settling(order={"lo_ip": 0, "lo_qp": 1, "lo_in": 3, "lo_qn": 2}),
                 "wrong order: lo_qp, lo_in, lo_qn rise 0.250, 0.750, 0.500", id="in_qn_swapped"),
    pytest.param(joined(doubled(RELEASE, stop=RUN_END - 19.5 * PERIOD), divided(RUN_END - 19.4 * PERIOD)),
                 "in order for only 19.40 LO cycles before the end of the run, fewer than window_cycles = 20",
                 id="late"),
])
def test_phases_out_of_order_fail(cases, tmp_path, pulses, says):
    folder = write_startup(tmp_path / "run", cases, pulses)
    with pytest.raises(LogError, match=says):
        measure.startup(folder)


@pytest.mark.parametrize("delay, sign", [(5e-12, 1), (-5e-12, -1)])
def test_skewed_qp_reads_its_quadrature_error(cases, tmp_path, delay, sign):
    # 5e-12 s * 2440e6 Hz * 360 deg = 4.392 deg
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(skew={"lo_qp": delay})))
    assert result.quadrature_error_deg == pytest.approx(sign * 4.392, abs=0.01)
    assert result.error_qp_deg == pytest.approx(sign * 4.392, abs=0.01)
    assert result.error_in_deg == pytest.approx(0, abs=1e-6)
    assert result.error_qn_deg == pytest.approx(0, abs=1e-6)
    assert result.cycles == pytest.approx(7.37, abs=0.05)


@pytest.mark.parametrize("early, late", [("lo_qp", "lo_qn"), ("lo_qn", "lo_qp")])
def test_worst_phase_is_picked_in_either_order(cases, tmp_path, early, late):
    # -3 ps is -2.6352 deg and +4 ps is +3.5136 deg
    skew = {early: -3e-12, late: 4e-12}
    width = {early: 0.46, late: 0.53}
    swing = {early: 1.1, late: 1.15}
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(skew=skew, width=width), swing=swing))
    assert result.quadrature_error_deg == pytest.approx(3.5136, abs=1e-3)
    assert getattr(result, f"error_{early[3:]}_deg") == pytest.approx(-2.6352, abs=1e-3)
    assert getattr(result, f"error_{late[3:]}_deg") == pytest.approx(3.5136, abs=1e-3)
    assert result.duty_min == pytest.approx(0.46, abs=1e-6)
    assert result.duty_max == pytest.approx(0.53, abs=1e-6)
    assert result.swing_min_v == pytest.approx(1.1, abs=1e-6)


def test_negative_error_is_picked_when_larger(cases, tmp_path):
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(skew={"lo_in": -4e-12, "lo_qn": 3e-12})))
    assert result.quadrature_error_deg == pytest.approx(-3.5136, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_qp_just_inside_the_order_tolerance(cases, tmp_path, sign):
    # an eighth of the LO period less 1 ps is 45 - 0.8784 deg
    skew = sign * (PERIOD / 8 - 1e-12)
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(skew={"lo_qp": skew})))
    assert result.error_qp_deg == pytest.approx(sign * 44.1216, abs=1e-3)
    assert result.cycles == pytest.approx(7.37, abs=0.05)


@pytest.mark.parametrize("sign, lag", [(1, "0.377"), (-1, "0.123")])
def test_qp_just_past_the_order_tolerance_fails(cases, tmp_path, sign, lag):
    skew = sign * (PERIOD / 8 + 1e-12)
    folder = write_startup(tmp_path / "run", cases, settling(skew={"lo_qp": skew}))
    with pytest.raises(LogError, match=f"wrong order: lo_qp, lo_in, lo_qn rise {lag}, 0.500, 0.750"):
        measure.startup(folder)


@pytest.mark.parametrize("log, says", [
    ("startup_empty.out", "empty log"),
    ("startup_truncated.out", "before ngspice finished"),
    ("startup_garbled.out", "'lo_high' is not a number: '1.2.1'"),
    ("startup_no_release.out", "'release' printed 0 times"),
])
def test_bad_startup_log_fails(cases, tmp_path, log, says):
    folder = write_startup(tmp_path / "run", cases, settling(), log=log)
    with pytest.raises(LogError, match=says):
        measure.startup(folder)


@pytest.mark.parametrize("change, says", [
    pytest.param(lambda lines: [], "empty data file", id="empty"),
    pytest.param(_cut_last_row, "truncated in line 3842", id="truncated"),
    pytest.param(_cut_last_number, "truncated in line 3842", id="truncated_number"),
    pytest.param(_garble, "line 101 is not numeric", id="garbled"),
    pytest.param(_short_row, "line 701 holds 4 of 5 values", id="short_row"),
    pytest.param(_uneven, "time steps are not uniform", id="uneven"),
    pytest.param(lambda lines: lines[:-64], "data ends at LO cycle 59, not at the end of the run", id="short_run"),
    pytest.param(lambda lines: lines[:1] + lines[400:], "data starts at 2.55507 ns, after release at 2.05 ns",
                 id="late_start"),
])
def test_bad_startup_data_fails(cases, tmp_path, change, says):
    folder = write_startup(tmp_path / "run", cases, settling())
    path = folder / measure.STARTUP_DATA_NAME
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    with pytest.raises(LogError, match=says):
        measure.startup(folder)


def test_release_too_late_for_the_window_fails(cases, tmp_path):
    folder = write_startup(tmp_path / "run", cases, settling())
    log = folder / "run.log"
    log.write_text(log.read_text().replace("release = 2.05E-09", "release = 1.65E-08"))
    with pytest.raises(LogError, match="leaves fewer than window_cycles = 20 cycles"):
        measure.startup(folder)


def test_missing_startup_data_fails(cases, tmp_path):
    folder = write_startup(tmp_path / "run", cases, settling())
    (folder / measure.STARTUP_DATA_NAME).unlink()
    with pytest.raises(LogError, match="no data file"):
        measure.startup(folder)


def test_startup_command_prints_figures(cases, tmp_path, capsys):
    folder = write_startup(tmp_path / "run", cases, settling(skew={"lo_qp": 5e-12}))
    assert measure.main(["startup", str(folder)]) == 0
    printed = measure.figures(capsys.readouterr().out)
    assert list(printed) == ["startup_cycles", "quadrature_error_deg", "error_qp_deg", "error_in_deg",
                             "error_qn_deg", "duty_min", "duty_max", "swing_min_v"]
    assert float(printed["startup_cycles"][0]) == pytest.approx(7.37, abs=0.05)
    assert float(printed["quadrature_error_deg"][0]) == pytest.approx(4.392, abs=0.01)


def test_startup_command_fails_on_phases_out_of_order(cases, tmp_path, capsys):
    folder = write_startup(tmp_path / "run", cases, doubled(RELEASE + 0.2 * PERIOD))
    assert measure.main(["startup", str(folder)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("tiaro.measure: ")
    assert "running at the input rate" in captured.err
