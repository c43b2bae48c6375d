import numpy as np
import pytest

from tiaro import measure
from tiaro.measure import LogError

LO_HIGH = 1.2
LO_CYCLES = 12
WINDOW_CYCLES = 4
RELEASE_CYCLES = 2
STEPS_PER_CYCLE = 24
SWEEP = (4820e6, 4880e6, 4940e6, 5000e6, 5060e6, 5120e6)

# edges fall half a grid step after a sample, so that every crossing reads exactly
EDGE = 0.5 / STEPS_PER_CYCLE


def square(fraction):
    return LO_HIGH * (fraction % 1 < 0.5)


def divided(cycle):
    return [square(cycle - quarter / 4 - EDGE) for quarter in range(4)]


def stuck(cycle):
    return [np.full_like(cycle, level) for level in (LO_HIGH, 0, 0, LO_HIGH)]


def input_rate(cycle):
    return [square(2 * (cycle - quarter / 8 - EDGE)) for quarter in range(4)]


def late(cycle):
    """Stuck until two and a half cycles before the end of the run, fewer than the window."""
    begin = LO_CYCLES - 2.5
    return [np.where(cycle < begin, held, running) for held, running in zip(stuck(cycle), divided(cycle))]


FAILING = {
    "stuck": (stuck, "LO phases never settle in order: no edges on any LO phase after release"),
    "input_rate": (input_rate, "LO phases never settle in order: running at the input rate"),
    "late": (late, "LO phases run in order for only 1.98 LO cycles"),
}


def write_run(folder, frequency, shape):
    """A start-up run at a 2xLO frequency, with f_lo at half of it."""
    folder.mkdir(parents=True, exist_ok=True)
    f_lo = frequency / 2
    (folder / measure.LOG_NAME).write_text("\n".join([
        f"f_lo = {f_lo:.9E}", f"lo_high = {LO_HIGH}", f"release = {RELEASE_CYCLES / f_lo:.9E}",
        f"lo_cycles = {LO_CYCLES}", f"window_cycles = {WINDOW_CYCLES}", "ngspice-45 done", ""]))
    cycle = np.arange(LO_CYCLES * STEPS_PER_CYCLE + 1) / STEPS_PER_CYCLE
    table = np.column_stack([cycle / f_lo, *shape(cycle)])
    np.savetxt(folder / measure.STARTUP_DATA_NAME, table, fmt="%.15e",
               header=" ".join(measure.STARTUP_COLUMNS), comments="")
    return folder


def write_sweep(folder, frequencies, highest, failing="stuck"):
    """Runs that divide up to highest and fail above it."""
    shape = FAILING[failing][0]
    return [write_run(folder / f"run{index}", frequency, divided if frequency <= highest else shape)
            for index, frequency in enumerate(frequencies)]


@pytest.mark.parametrize("failing", FAILING)
def test_sweep_reads_its_highest_dividing_step(tmp_path, failing):
    result = measure.margin(write_sweep(tmp_path, SWEEP, highest=4940e6, failing=failing))
    assert result.highest_hz == 4940e6
    assert result.first_fail_hz == 5000e6
    assert [verdict.frequency_hz for verdict in result.verdicts] == list(SWEEP)
    assert [verdict.divides for verdict in result.verdicts] == [True, True, True, False, False, False]
    assert all(verdict.reason.startswith(FAILING[failing][1]) for verdict in result.verdicts[3:])
    assert all(verdict.reason == "" for verdict in result.verdicts[:3])


def test_folder_order_does_not_change_the_answer(tmp_path):
    runs = write_sweep(tmp_path, SWEEP, highest=5060e6)
    ascending = measure.margin(runs)
    assert measure.margin(runs[::-1]) == ascending
    assert measure.margin(runs[2:] + runs[:2]) == ascending
    assert (ascending.highest_hz, ascending.first_fail_hz) == (5060e6, 5120e6)


def test_each_sweep_gives_its_own_answer(tmp_path):
    low = measure.margin(write_sweep(tmp_path / "low", SWEEP, highest=4820e6))
    high = measure.margin(write_sweep(tmp_path / "high", SWEEP[::-1], highest=5000e6))
    assert (low.highest_hz, low.first_fail_hz) == (4820e6, 4880e6)
    assert (high.highest_hz, high.first_fail_hz) == (5000e6, 5060e6)


def test_only_the_run_from_the_bottom_counts(tmp_path):
    runs = write_sweep(tmp_path, SWEEP, highest=5060e6)
    write_run(runs[2], SWEEP[2], stuck)
    result = measure.margin(runs)
    assert (result.highest_hz, result.first_fail_hz) == (4880e6, 4940e6)
    assert [verdict.divides for verdict in result.verdicts] == [True, True, False, True, True, False]


def test_nothing_divides_fails(tmp_path):
    with pytest.raises(LogError, match=r"nothing divides, the lowest 2xLO of the sweep \(4820 MHz"):
        measure.margin(write_sweep(tmp_path, SWEEP, highest=0))


def test_sweep_still_dividing_at_its_top_fails(tmp_path):
    with pytest.raises(LogError, match="the sweep ends at 5120 MHz and still divides"):
        measure.margin(write_sweep(tmp_path, SWEEP, highest=SWEEP[-1]))


def test_sweep_dividing_again_at_its_top_fails(tmp_path):
    runs = write_sweep(tmp_path, SWEEP, highest=4940e6)
    write_run(runs[-1], SWEEP[-1], divided)
    with pytest.raises(LogError, match="the sweep ends at 5120 MHz and still divides"):
        measure.margin(runs)


@pytest.mark.parametrize("ratio", [1.0249, 1.025])
def test_step_inside_the_limit_passes(tmp_path, ratio):
    result = measure.margin(write_sweep(tmp_path, (4880e6, 4940e6, 4940e6 * ratio), highest=4940e6))
    assert result.highest_hz == 4940e6
    assert result.first_fail_hz == pytest.approx(4940e6 * ratio, rel=1e-12)


def test_step_above_the_limit_fails(tmp_path):
    runs = write_sweep(tmp_path, (4880e6, 4940e6, 4940e6 * 1.0251), highest=4940e6)
    with pytest.raises(LogError, match=r"steps from 4940 to 5063.99 MHz, 2.51 %, above 2.5 %"):
        measure.margin(runs)


def test_duplicated_frequency_fails(tmp_path):
    runs = write_sweep(tmp_path, (4820e6, 4880e6, 4880e6, 4940e6), highest=4880e6)
    with pytest.raises(LogError, match="both run at 2xLO = 4880 MHz"):
        measure.margin(runs)


@pytest.mark.parametrize("count", [0, 1])
def test_fewer_than_two_runs_fail(tmp_path, count):
    runs = write_sweep(tmp_path, SWEEP[:count], highest=0)
    with pytest.raises(LogError, match=f"at least two runs, got {count}"):
        measure.margin(runs)


def _garble_log(folder):
    log = folder / measure.LOG_NAME
    log.write_text(log.read_text().replace("lo_high = 1.2", "lo_high = 1.2.1"))


def _garble_frequency(folder):
    log = folder / measure.LOG_NAME
    log.write_text(log.read_text().replace("f_lo = 2", "f_lo = 2x"))


def _truncate_log(folder):
    log = folder / measure.LOG_NAME
    log.write_text(log.read_text().replace("ngspice-45 done\n", ""))


def _truncate_data(folder):
    data = folder / measure.STARTUP_DATA_NAME
    data.write_text(data.read_text()[:-30])


def _remove_data(folder):
    (folder / measure.STARTUP_DATA_NAME).unlink()


@pytest.mark.parametrize("index", [pytest.param(1, id="dividing"), pytest.param(4, id="past_the_first_failure")])
@pytest.mark.parametrize("change, says", [
    pytest.param(_garble_log, "'lo_high' is not a number: '1.2.1'", id="garbled_log"),
    pytest.param(_garble_frequency, "'f_lo' is not a number", id="garbled_frequency"),
    pytest.param(_truncate_log, "log ends before ngspice finished", id="truncated_log"),
    pytest.param(_truncate_data, "truncated in line 290", id="truncated_data"),
    pytest.param(_remove_data, "no data file", id="missing_data"),
])
def test_broken_run_fails_the_sweep(tmp_path, index, change, says):
    runs = write_sweep(tmp_path, SWEEP, highest=4940e6)
    change(runs[index])
    with pytest.raises(LogError, match=says) as raised:
        measure.margin(runs)
    assert f"run{index}" in str(raised.value)


def test_margin_command_prints_figures(tmp_path, capsys):
    runs = write_sweep(tmp_path, SWEEP, highest=4940e6)
    assert measure.main(["margin", *map(str, runs)]) == 0
    assert capsys.readouterr().out == "highest_2xlo_mhz = 4940\nfirst_fail_2xlo_mhz = 5000\nmargin_pct = 1.22951\n"
    assert measure.main(["margin", *map(str, runs), "--nominal", "5e9"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "margin_pct = -1.2"


def test_margin_command_fails_on_a_sweep_that_still_divides(tmp_path, capsys):
    runs = write_sweep(tmp_path, SWEEP, highest=SWEEP[-1])
    assert measure.main(["margin", *map(str, runs)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    assert captured.err.startswith("tiaro.measure: the sweep ends at 5120 MHz and still divides")
