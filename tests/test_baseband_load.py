import cmath
import math

import numpy as np
import pytest

from tiaro.studies import baseband_load
from tiaro.studies.baseband_load import Bench, Case, StudyError, read_waves, tone_phasors, window_of

HEADER = "time v(emf) v(rf) v(bb_ip) v(bb_in)"


def grid(count=4000, window=1e-6, start=0.0):
    return start + np.arange(count) * (window / count)


def signal(time):
    return (0.3 + np.cos(2 * np.pi * 1e6 * time + 0.4) + 0.25 * np.cos(2 * np.pi * 44e6 * time - 1.0)
            + 0.1 * np.sin(2 * np.pi * 20.5e6 * time))


def test_fit_recovers_every_fitted_tone_exactly():
    time = grid(start=3.3e-7)
    phasors = tone_phasors(time, signal(time), [1e6, 44e6, 20.5e6])
    assert np.abs(phasors) == pytest.approx([1.0, 0.25, 0.1], rel=1e-9)
    assert cmath.phase(phasors[0]) == pytest.approx(0.4, abs=1e-9)
    assert cmath.phase(phasors[1]) == pytest.approx(-1.0, abs=1e-9)


def test_fit_keeps_the_order_of_the_frequencies_asked():
    time = grid()
    phasors = tone_phasors(time, signal(time), [44e6, 1e6])
    assert np.abs(phasors) == pytest.approx([0.25, 1.0], rel=0.01)


def test_off_bin_tone_leaks_less_than_one_percent():
    # 20.5 MHz is half a bin off the 1 us window and is left out of the fit
    time = grid()
    phasors = tone_phasors(time, signal(time), [1e6, 44e6])
    assert np.abs(phasors) == pytest.approx([1.0, 0.25], rel=0.01)


def write(path, rows, header=HEADER):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def good_rows(count=8):
    return [[index * 1e-12, 1e-3, 2e-3, 3e-3, 4e-3] for index in range(count)]


def test_read_waves_returns_named_columns(tmp_path):
    time, waves = read_waves(write(tmp_path / "waves.txt", good_rows()))
    assert len(time) == 8
    assert waves["rf"][0] == 2e-3
    assert waves["bb_in"][-1] == 4e-3


@pytest.mark.parametrize("content", [
    "",
    "garbage\n",
    "time v(rf) v(emf) v(bb_ip) v(bb_in)\n0 1 2 3 4\n1 1 2 3 4\n",
    HEADER + "\n0 1 2 3 4\n1 1 2 x 4\n",
    HEADER + "\n0 1 2 3 4\n1 1 2 3\n",
    HEADER + "\n0 1 2 3 4\n",
    HEADER + "\n0 1 2 3 4\n1 1 nan 3 4\n",
])
def test_garbled_waves_raise(tmp_path, content):
    path = tmp_path / "waves.txt"
    path.write_text(content)
    with pytest.raises(StudyError, match="waves.txt"):
        read_waves(path)


def test_missing_waves_raise(tmp_path):
    with pytest.raises(StudyError, match="no ngspice output"):
        read_waves(tmp_path / "waves.txt")


def test_short_run_is_not_a_window(tmp_path):
    path = write(tmp_path / "waves.txt", good_rows())
    with pytest.raises(StudyError, match="samples"):
        window_of(*read_waves(path), Bench(), path)


def test_window_must_hold_whole_periods():
    with pytest.raises(StudyError, match="whole number"):
        Bench(window_cycles=1000)


def test_match_presents_the_source_resistance():
    bench = Bench()
    inductance, capacitance = bench.match()
    omega = 2 * math.pi * bench.match_hz
    shunt = 1 / (1j * omega * capacitance)
    load = shunt * bench.match_ohm / (shunt + bench.match_ohm)
    assert 1j * omega * inductance + load == pytest.approx(bench.source_ohm, abs=1e-9)
    assert abs(bench.transfer(bench.match_hz, bench.match_ohm)) == pytest.approx(math.sqrt(6) / 2)


def test_deck_holds_the_case_load():
    bench = Bench()
    hybrid = baseband_load.deck(Case("hybrid", cp=33e-15, cs=4.8e-12, cd=9.6e-12), bench)
    lines = hybrid.splitlines()
    assert lines[0].startswith("*")
    assert "set num_threads=1" in lines
    assert sum(line.startswith("cp_") for line in lines) == 4
    assert sum(line.startswith("cs_") for line in lines) == 4
    assert sum(line.startswith("cd_") for line in lines) == 2
    assert sum(line.startswith("s_") for line in lines) == 4
    differential = baseband_load.deck(Case("diff", cp=33e-15, cd=6.5e-12), bench).splitlines()
    assert not any(line.startswith("cs_") for line in differential)


def test_one_short_run(tmp_path):
    bench = Bench(steps_per_cycle=32, settle_cycles=488)
    case = Case("diff_cp33", cp=33e-15, cd=6.5e-12)
    result = baseband_load.run_case(case, bench, tmp_path / case.name)
    assert result.emf_v == pytest.approx((bench.emf_volts, bench.emf_volts), rel=0.01)
    assert result.baseband_v[0] > result.baseband_v[1] > 0
    assert math.isfinite(result.suppression_db)
    assert all(0 < ratio < 3 for ratio in result.rf_to_emf)
