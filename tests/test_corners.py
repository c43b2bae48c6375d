import math

import pytest

from tiaro import corners
from tiaro.corners import HIGH, LOW, CornerError, Limit, Result

GAIN = "tones.gain_db"
PHASE = "quadrature.phase_error_deg"


def runs(figure, values, names=("tt", "ss_hot", "ff_cold")):
    return [Result(name, None, {figure: value}) for name, value in zip(names, values)]


def samples(figure, corner, values):
    return [Result(corner, index, {figure: value}) for index, value in enumerate(values)]


def one(limit, results):
    return corners.reduce([limit], results)[limit.name]


@pytest.mark.parametrize("values, corner", [([1.0, 3.0], "tt"), ([3.0, 1.0], "ss_hot")])
def test_min_row_is_worst_at_the_least_value(values, corner):
    worst = one(Limit("gain", GAIN, min=0.0), runs(GAIN, values))
    assert (worst.value, worst.margin, worst.corner, worst.sample) == (1.0, 1.0, corner, None)
    assert worst.holds


@pytest.mark.parametrize("values, corner", [([1.0, 3.0], "ss_hot"), ([3.0, 1.0], "tt")])
def test_max_row_is_worst_at_the_greatest_value(values, corner):
    worst = one(Limit("s11", GAIN, max=4.0), runs(GAIN, values))
    assert (worst.value, worst.margin, worst.corner) == (3.0, 1.0, corner)


@pytest.mark.parametrize("values", [[1.0, 3.0], [3.0, 1.0]])
@pytest.mark.parametrize("low, high, value, margin", [(0.0, 3.5, 3.0, 0.5), (0.5, 5.0, 1.0, 0.5)])
def test_two_sided_row_is_worst_at_the_nearer_bound(values, low, high, value, margin):
    worst = one(Limit("phase", PHASE, min=low, max=high), runs(PHASE, values))
    assert (worst.value, worst.margin) == (value, margin)
    assert worst.corner == ("tt", "ss_hot")[values.index(value)]


@pytest.mark.parametrize("limit, values, margin", [
    (Limit("gain", GAIN, min=1.0), [0.75, 2.0], -0.25),
    (Limit("gain", GAIN, min=1.0), [1.25, 2.0], 0.25),
    (Limit("gain", GAIN, min=1.0), [1.0, 2.0], 0.0),
    (Limit("s11", GAIN, max=1.0), [0.5, 1.25], -0.25),
    (Limit("s11", GAIN, max=1.0), [0.5, 0.75], 0.25),
    (Limit("s11", GAIN, max=1.0), [0.5, 1.0], 0.0),
])
def test_margin_just_past_and_just_inside_a_limit(limit, values, margin):
    worst = one(limit, runs(GAIN, values))
    assert worst.margin == margin
    assert worst.holds == (margin >= 0)


def spread():
    return (samples(PHASE, "tt", [1.0, 2.0, 3.0])
            + samples(PHASE, "ss_hot", [4.0, 6.0, 8.0])
            + samples(PHASE, "ff_cold", [0.0, 0.0, 1.0, 2.0, 2.0]))


@pytest.mark.parametrize("low, high, value, margin, corner, side", [
    (-3.0, 3.0, 12.0, -9.0, "ss_hot", HIGH),
    (-3.0, None, -2.0, 1.0, "ff_cold", LOW),
    (None, 13.0, 12.0, 1.0, "ss_hot", HIGH),
    (-1.5, 20.0, -2.0, -0.5, "ff_cold", LOW),
])
def test_3sigma_matches_hand_calculation(low, high, value, margin, corner, side):
    limit = Limit("phase", PHASE, min=low, max=high, statistic="3sigma")
    worst = one(limit, spread())
    assert worst.value == pytest.approx(value, abs=1e-12)
    assert worst.margin == pytest.approx(margin, abs=1e-12)
    assert (worst.corner, worst.sample, worst.side) == (corner, None, side)


@pytest.mark.parametrize("low, high, side, margin", [
    (-1.25, 5.25, LOW, 0.25),
    (-0.75, 5.25, LOW, -0.25),
    (-1.25, 4.75, HIGH, -0.25),
])
def test_3sigma_just_past_and_just_inside(low, high, side, margin):
    limit = Limit("phase", PHASE, min=low, max=high, statistic="3sigma")
    worst = one(limit, samples(PHASE, "tt", [1.0, 2.0, 3.0]))
    assert worst.side == side
    assert worst.margin == pytest.approx(margin, abs=1e-12)
    assert worst.holds == (margin >= 0)


def test_3sigma_leaves_out_plain_runs():
    limit = Limit("phase", PHASE, min=-3.0, max=6.0, statistic="3sigma")
    results = [Result("tt", None, {PHASE: 100.0})] + samples(PHASE, "tt", [1.0, 2.0, 3.0])
    worst = one(limit, results)
    assert (worst.value, worst.margin, worst.side) == (pytest.approx(5.0), pytest.approx(1.0), HIGH)


def test_plain_row_uses_plain_runs_and_samples():
    results = runs(GAIN, [2.0, 2.5]) + samples(GAIN, "ss_hot", [1.5, 0.5, 3.0])
    worst = one(Limit("gain", GAIN, min=0.0), results)
    assert (worst.value, worst.corner, worst.sample) == (0.5, "ss_hot", 1)
    worst = one(Limit("gain", GAIN, max=4.0), results)
    assert (worst.value, worst.corner, worst.sample) == (3.0, "ss_hot", 2)


def test_named_corners_limit_the_row():
    limit = Limit("noise_figure", "noise.nf_db", max=10.0, corners=("tt",))
    worst = one(limit, runs("noise.nf_db", [8.0, 12.0]))
    assert (worst.value, worst.corner, worst.margin) == (8.0, "tt", 2.0)


def test_layout_figure_is_reduced_like_any_other():
    limit = Limit("area", "$top.area_um2", max=20000.0)
    worst = one(limit, [Result("tt", None, {"$top.area_um2": 18500.0, GAIN: 1.0})])
    assert (worst.value, worst.margin) == (18500.0, 1500.0)


def test_every_row_is_reduced():
    limits = [Limit("gain", GAIN, min=-3.0), Limit("phase", PHASE, min=-3.0, max=3.0)]
    results = [Result("tt", None, {GAIN: 1.0, PHASE: 0.5}), Result("ss_hot", None, {GAIN: -1.0, PHASE: -2.0})]
    worst = corners.reduce(limits, results)
    assert list(worst) == ["gain", "phase"]
    assert (worst["gain"].value, worst["phase"].value) == (-1.0, -2.0)
    assert worst["phase"].limit is limits[1]


@pytest.mark.parametrize("limit, results, says", [
    (Limit("gain", GAIN, min=0.0), runs(PHASE, [1.0, 2.0]), "'gain'.*tones.gain_db is missing from every result"),
    (Limit("noise_figure", "noise.nf_db", max=10.0, corners=("tt", "ss_hot")),
     runs("noise.nf_db", [8.0]), "'noise_figure'.*at corner 'ss_hot'"),
    (Limit("gain", GAIN, min=0.0), runs(GAIN, [1.0, math.nan]), "'gain'.*corner 'ss_hot' is not a finite number"),
    (Limit("gain", GAIN, min=0.0), runs(GAIN, [math.inf]), "'gain'.*not a finite number: inf"),
    (Limit("gain", GAIN, min=0.0), runs(GAIN, [1.0, "2.0"]), "'gain'.*not a finite number: '2.0'"),
    (Limit("gain", GAIN, min=0.0), runs(GAIN, [True]), "'gain'.*not a finite number: True"),
    (Limit("gain", GAIN, min=0.0), runs(GAIN, [1.0, 2.0], names=("tt", "tt")), "'gain'.*given twice at corner 'tt'"),
    (Limit("phase", PHASE, min=-3.0, statistic="3sigma"), samples(PHASE, "tt", [1.0]),
     "'phase'.*corner 'tt' has 1 samples"),
    (Limit("phase", PHASE, min=-3.0, statistic="3sigma"), samples(PHASE, "tt", [1.0, 2.0]) + runs(PHASE, [0.0, 1.0]),
     "'phase'.*corner 'ss_hot' has 0 samples"),
    (Limit("gain", GAIN, min=0.0), [], "no results"),
    (Limit("gain", GAIN, min=0.0), [Result("tt", None, {GAIN: 1.0}), Result("ss_hot", None, {PHASE: 1.0})],
     "'gain'.*no result for tones.gain_db at corner 'ss_hot'"),
])
def test_missing_or_garbled_results_fail(limit, results, says):
    with pytest.raises(CornerError, match=says):
        corners.reduce([limit], results)


def test_no_limits_fail():
    with pytest.raises(CornerError, match="no limits"):
        corners.reduce([], runs(GAIN, [1.0]))


@pytest.mark.parametrize("arguments, says", [
    ({"min": 3.0, "max": -3.0}, "'phase': min 3.0 is above max -3.0"),
    ({}, "'phase' has neither min nor max"),
    ({"min": math.nan}, "'phase': min is not a finite number"),
    ({"min": -3.0, "statistic": "2sigma"}, "'phase': unknown statistic '2sigma'"),
])
def test_bad_limit_fails(arguments, says):
    with pytest.raises(CornerError, match=says):
        Limit("phase", PHASE, **arguments)


def test_limits_of_the_sg13g2_mixer(root):
    limits = corners.load_limits(root / "signoff" / "mixer_sg13g2.limits.toml")
    bounds = {limit.name: (limit.figure, limit.min, limit.max) for limit in limits}
    assert bounds == {
        "conversion_gain": ("tones.gain_db", -3.0, None),
        "lo_power": ("quadrature.lo_power_mw", None, 1.0),
        "iq_phase_error": ("quadrature.phase_error_deg", -3.0, 3.0),
        "blocker_suppression": ("tones.suppression_db", 20.0, None),
        "oob_iip3": ("twotone.iip3_dbm", -3.5, None),
        "iip2": ("iip2.iip2_dbm", 23.0, None),
        "noise_figure": ("noise.nf_db", None, 10.0),
        "s11": ("tones.s11_db", None, -10.0),
        "area": ("$top.area_um2", None, 20000.0),
    }
    rows = {limit.name: limit for limit in limits}
    assert rows["iq_phase_error"].statistic == "3sigma"
    assert rows["iq_phase_error"].corners == ("tt", "ss_hot", "ff_cold")
    assert rows["noise_figure"].corners == ("tt",)
    assert [limit.name for limit in limits if limit.statistic] == ["iq_phase_error"]
    assert [limit.name for limit in limits if limit.stretch] == ["iip2", "noise_figure", "s11", "area"]


def test_sg13g2_limits_reduce_over_three_corners(root):
    limits = corners.load_limits(root / "signoff" / "mixer_sg13g2.limits.toml")
    plain = {
        "tones.gain_db": 1.0, "quadrature.lo_power_mw": 0.6, "tones.suppression_db": 30.0,
        "twotone.iip3_dbm": 0.0, "iip2.iip2_dbm": 40.0, "noise.nf_db": 8.0, "tones.s11_db": -15.0,
    }
    results = []
    for name in ("tt", "ss_hot", "ff_cold"):
        results.append(Result(name, None, plain))
        results += [Result(name, index, {PHASE: 0.5 * (index % 3 - 1), "iip2.iip2_dbm": 35.0 + index})
                    for index in range(40)]
    results.append(Result("tt", None, {"$top.area_um2": 15000.0}))
    worst = corners.reduce(limits, results)
    assert list(worst) == [limit.name for limit in limits]
    assert all(row.holds for row in worst.values())
    assert (worst["iip2"].value, worst["iip2"].sample) == (35.0, 0)
    assert worst["iq_phase_error"].side == LOW


@pytest.mark.parametrize("name, says", [
    ("limits_garbled_bound.toml", "row 'conversion_gain': min is not a number: '-3 dB'"),
    ("limits_swapped.toml", "row 'iq_phase_error': min 3.0 is above max -3.0"),
    ("limits_no_bound.toml", "row 's11' has neither min nor max"),
    ("limits_unknown_statistic.toml", "row 'iq_phase_error': unknown statistic '6sigma'"),
    ("limits_unknown_corner.toml", r"row 'noise_figure' names corners the file does not define: \['typical'\]"),
    ("limits_broken.toml", "not valid TOML"),
])
def test_bad_limits_file_fails(cases, name, says):
    with pytest.raises(CornerError, match=says) as failure:
        corners.load_limits(cases / name)
    assert name in str(failure.value)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="not found"):
        corners.load_limits(tmp_path / "absent.limits.toml")
