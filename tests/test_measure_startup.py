import shutil

import numpy as np
import pytest

from tiaro import kits, measure, ngspice
from tiaro.measure import LogError

from edits import cut_last_number, cut_last_row, garble, short_row, uneven

F_LO = 2440e6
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
    assert result.window_overlap_ps == pytest.approx(0, abs=1e-3)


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


def every(duty):
    return {phase: duty for phase in measure.LO_PHASES}


def test_half_duty_windows_meet(cases, tmp_path):
    result = measure.startup(write_startup(tmp_path / "run", cases, settling()))
    assert result.window_overlap_ps == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("duty, overlap", [(0.52, 8.197), (0.48, -8.197)])
def test_duty_off_half_reads_its_window_overlap(cases, tmp_path, duty, overlap):
    # 0.02 of the LO period is 8.197 ps
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(width=every(duty))))
    assert result.window_overlap_ps == pytest.approx(overlap, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_overlap_just_off_zero_keeps_its_sign(cases, tmp_path, sign):
    duty = 0.5 + sign * 0.1e-12 / PERIOD
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(width=every(duty))))
    assert result.window_overlap_ps == pytest.approx(sign * 0.1, abs=1e-3)


@pytest.mark.parametrize("wide, wider", [("lo_ip", "lo_qp"), ("lo_qp", "lo_ip")])
def test_largest_window_overlap_is_picked_in_either_order(cases, tmp_path, wide, wider):
    # lo_ip widens the lo_ip/lo_qp to lo_in/lo_qp pair and lo_qp the lo_ip/lo_qn to lo_ip/lo_qp pair
    width = {wide: 0.51, wider: 0.53}
    expected = (0.53 - 0.5) / 2 * PERIOD * 1e12
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(width=width)))
    assert result.window_overlap_ps == pytest.approx(expected, abs=1e-3)


def test_late_qp_reads_its_overlap_not_its_gap(cases, tmp_path):
    result = measure.startup(write_startup(tmp_path / "run", cases, settling(skew={"lo_qp": 5e-12})))
    assert result.window_overlap_ps == pytest.approx(5, abs=1e-3)


def test_missing_window_fails(cases, tmp_path):
    # narrowed about its centre alone, lo_qn still meets lo_ip and rises past the order tolerance, so it also
    # runs 45 ps early
    pulses = settling(skew={"lo_qn": -45e-12}, width={"lo_qn": 0.2})
    folder = write_startup(tmp_path / "run", cases, pulses)
    with pytest.raises(LogError, match="no lo_ip/lo_qn window between the lo_in/lo_qn window at [0-9.]+ ns"):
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
    pytest.param(cut_last_row, "truncated in line 3842", id="truncated"),
    pytest.param(cut_last_number, "truncated in line 3842", id="truncated_number"),
    pytest.param(garble, "line 101 is not numeric", id="garbled"),
    pytest.param(short_row, "line 701 holds 4 of 5 values", id="short_row"),
    pytest.param(uneven, "time steps are not uniform", id="uneven"),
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
                             "error_qn_deg", "duty_min", "duty_max", "swing_min_v", "window_overlap_ps"]
    assert float(printed["startup_cycles"][0]) == pytest.approx(7.37, abs=0.05)
    assert float(printed["quadrature_error_deg"][0]) == pytest.approx(4.392, abs=0.01)


def test_startup_command_prints_window_overlap(cases, tmp_path, capsys):
    folder = write_startup(tmp_path / "run", cases, settling(width=every(0.52)))
    assert measure.main(["startup", str(folder)]) == 0
    printed = measure.figures(capsys.readouterr().out)
    assert float(printed["window_overlap_ps"][0]) == pytest.approx(8.197, abs=0.01)


def test_startup_command_fails_on_phases_out_of_order(cases, tmp_path, capsys):
    folder = write_startup(tmp_path / "run", cases, doubled(RELEASE + 0.2 * PERIOD))
    assert measure.main(["startup", str(folder)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("tiaro.measure: ")
    assert "running at the input rate" in captured.err
