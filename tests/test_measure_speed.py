import subprocess
import sys

import pytest

from tiaro import measure
from tiaro.measure import LogError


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


def test_module_runs_as_a_command(root, cases):
    done = subprocess.run([sys.executable, "-m", "tiaro.measure", "speed", str(cases / "speed_good.out")],
                          cwd=root, capture_output=True, text=True)
    assert (done.returncode, done.stdout, done.stderr) == (0, "tran_s = 12.5\ns_per_ns = 0.25\n", "")
