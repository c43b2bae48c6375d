import dataclasses
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from tiaro import build, kits
from tiaro.views import rules


@pytest.fixture(scope="module")
def kit():
    return kits.load("sg13g2")


def drawn(kit, boxes, metal="metal2"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    shapes = cell.shapes(layout.layer(*kit.layers[metal]))
    for box in boxes:
        shapes.insert(kdb.Box(*box))
    return rules.wide_space(kit, layout, cell)


def pair(wide, narrow, gap, length=2000, wide_first=True):
    """A wide and a narrow vertical line side by side, gap apart, in either order."""
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    return [(0, 0, first, length), (first + gap, 0, first + gap + second, length)]


@pytest.mark.parametrize("wide_first", [True, False])
def test_line_closer_than_the_wide_space_is_found(kit, wide_first):
    found = drawn(kit, pair(400, 200, 235, wide_first=wide_first))
    assert len(found) == 1
    assert found[0].startswith("metal2: 0.235 um, not 0.24, from a line wider than 0.39 um over 2 um")


@pytest.mark.parametrize("wide_first", [True, False])
def test_line_at_the_wide_space_passes(kit, wide_first):
    assert drawn(kit, pair(400, 200, 240, wide_first=wide_first)) == []


def test_lines_of_the_threshold_width_are_not_wide(kit):
    assert drawn(kit, pair(390, 390, 215)) == []
    assert len(drawn(kit, pair(395, 390, 215))) == 1


@pytest.mark.parametrize("start, misses", [(4000, 0), (3995, 1)])
def test_run_must_exceed_the_rule(kit, start, misses):
    boxes = [(0, 0, 400, 5000), (635, start, 835, start + 5000)]
    assert len(drawn(kit, boxes)) == misses


@pytest.mark.parametrize("length, misses", [(1000, 0), (1005, 1)])
def test_only_the_wide_part_of_a_line_counts(kit, length, misses):
    boxes = [(0, 0, 200, 6000), (-200, 2000, 200, 2000 + length), (415, 0, 615, 6000)]
    assert len(drawn(kit, boxes)) == misses


def test_notch_in_a_wide_line_is_found(kit):
    boxes = [(0, 0, 400, 3000), (630, 0, 1030, 3000), (0, 0, 1030, 400)]
    found = drawn(kit, boxes)
    assert len(found) == 1 and "0.23 um" in found[0]


@pytest.mark.parametrize("gap, misses", [(215, 1), (220, 0)])
def test_metal1_takes_its_own_rule(kit, gap, misses):
    assert len(drawn(kit, pair(305, 160, gap), metal="metal1")) == misses


def test_other_metals_are_checked(kit):
    for metal in ("metal3", "metal4", "metal5"):
        assert len(drawn(kit, pair(400, 200, 235), metal=metal)) == 1


def test_kit_without_the_rules_fails(kit):
    with pytest.raises(KeyError, match="no wide-line space rules"):
        drawn(dataclasses.replace(kit, wide_space={}), pair(400, 200, 240))
    rules_without_run = {name: value for name, value in kit.rules.items() if name != "Mn_e_cr"}
    with pytest.raises(KeyError, match="Mn_e_cr"):
        drawn(dataclasses.replace(kit, rules=rules_without_run), pair(400, 200, 240))


def test_odd_threshold_fails(kit):
    odd = {**kit.rules, "Mn_e_w": 0.391}
    with pytest.raises(ValueError, match="odd"):
        drawn(dataclasses.replace(kit, rules=odd), pair(400, 200, 240))


def test_built_cells_keep_the_wide_space(kit, root, tmp_path):
    output = tmp_path / "out"
    build.build(root / "designs/sg13g2.toml", output)
    for gds in sorted(output.glob("*.gds")):
        layout = kdb.Layout()
        layout.read(str(gds))
        assert rules.wide_space(kit, layout, layout.top_cell()) == [], gds.name


def test_straps_at_the_plain_space_are_refused(patched, tmp_path):
    copy = patched("narrow_strap_space.patch")
    environment = {**os.environ, "PYTHONPATH": str(copy)}

    program = ("from tiaro import build, kits, sizing; from tiaro.views import rules; "
               "kit = kits.load('sg13g2'); design = sizing.load('designs/sg13g2.toml')\n"
               "for block, draw in build.blocks(kit, design):\n"
               "    canvas = draw(kit, block)\n"
               "    print(block.name, len(rules.wide_space(kit, canvas.layout, canvas.cell)))")
    run = subprocess.run([sys.executable, "-c", program], cwd=copy, capture_output=True, text=True,
                         env=environment)
    assert run.returncode == 0, run.stderr
    counts = dict(line.split() for line in run.stdout.splitlines())
    assert counts == {"tiaro_mixer_core": "0", "tiaro_lo_drivers": "2", "tiaro_lo_divider": "2",
                      "tiaro_lo_input": "0"}

    output = tmp_path / "out"
    run = subprocess.run([sys.executable, "-m", "tiaro", "build", "designs/sg13g2.toml", str(output)], cwd=copy,
                         capture_output=True, text=True, env=environment)
    assert run.returncode == 2
    assert "tiaro_lo_drivers: metal2: 0.21 um, not 0.24, from a line wider than 0.39 um" in run.stderr
    assert not output.exists()
