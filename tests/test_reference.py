import os
import subprocess
import sys

import pytest

from tiaro import devices, equations, sizing
from tiaro.proofs import Comparison
from tiaro.studies import reference


@pytest.fixture(scope="module")
def divider(root):
    return sizing.load(root / "designs/sg13g2.toml").divider


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    return reference.compare(tmp_path_factory.mktemp("reference"))


def test_reference_current_against_ngspice(result):
    assert result.holds, f"predicted {result.predicted:.2f} uA, simulated {result.simulated:.2f} uA"
    assert 5 < result.simulated < 12


def test_factor_of_two_misses(result):
    for factor in (2.0, 0.5):
        assert not Comparison("sg13g2", "reference_ua", "tt", result.simulated * factor, result.simulated,
                              reference.TOLERANCE).holds


@pytest.mark.parametrize("ratio, holds", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_just_past_the_tolerance_misses(ratio, holds):
    assert Comparison("sg13g2", "reference_ua", "tt", ratio, 1.0, reference.TOLERANCE).holds is holds


def test_hand_calculation_follows_the_square_law(divider):
    data = devices.load("sg13g2", "tt")
    base = equations.reference_current(data, divider)
    longer = sizing.DividerSizing(**{**divider.__dict__,
                                     "reference_resistor_length_um": 2 * divider.reference_resistor_length_um})
    assert equations.reference_current(data, longer) == pytest.approx(base / 4, rel=1e-6)
    wider = sizing.DividerSizing(**{**divider.__dict__, "reference_ratio": 4})
    assert equations.reference_current(data, wider) < base


def test_one_ratio_gives_no_current(divider):
    with pytest.raises(equations.EquationError, match="no current"):
        equations.reference_current(devices.load("sg13g2", "tt"),
                                    sizing.DividerSizing(**{**divider.__dict__, "reference_ratio": 1}))


@pytest.mark.parametrize("log, says", [
    ("", "printed 0 times"),
    ("iref_ua = 7.8e-06\niref_ua = 7.8e-06\n", "printed 2 times"),
    ("iref_ua = 7.8e-0x\n", "not a number"),
    ("iref_ua = nan\n", "not a current"),
    ("iref_ua = -2e-06\n", "not a current"),
])
def test_bad_reading_fails(log, says):
    with pytest.raises(reference.StudyError, match=says):
        reference.read(log, "case")


def test_zero_current_is_a_reading():
    assert reference.read("iref_ua = 1e-12\n", "case") == pytest.approx(1e-6)


def test_reference_without_its_start_up_device_stays_off(patched, tmp_path, result):
    copy = patched("no_reference_startup.patch")
    assert '"pstart"' not in (copy / "tiaro/lo.py").read_text()
    program = ("import sys; from pathlib import Path; from tiaro import sizing; from tiaro.studies import reference; "
               "print(reference.simulate('sg13g2', 'tt', sizing.load(reference.DESIGN).divider, Path(sys.argv[1])))")
    run = subprocess.run([sys.executable, "-c", program, str(tmp_path / "run")], cwd=copy, capture_output=True,
                         text=True, env={**os.environ, "PYTHONPATH": str(copy)})
    assert run.returncode == 0, run.stderr
    assert float(run.stdout.split()[-1]) < 0.05 * result.simulated
