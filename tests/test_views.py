import re

import klayout.db as kdb
import pytest

from tiaro import build, kits, sizing
from tiaro.__main__ import main
from tiaro.mixer import CORE_PORTS, switch_core


def parse_subcircuit(text: str):
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    header = lines[0].split()
    assert header[0] == ".subckt"
    devices = {}
    for line in lines[1:-1]:
        fields = line.split()
        sizes = dict(field.split("=") for field in fields if "=" in field)
        nets = [field for field in fields[1:] if "=" not in field][:-1]
        model = [field for field in fields[1:] if "=" not in field][-1]
        devices[fields[0][1:]] = (nets, model, sizes)
    return header[1], header[2:], devices


def micro(text: str) -> float:
    assert text.endswith("u")
    return float(text[:-1])


@pytest.fixture(scope="module", params=["designs/sg13g2.toml", "tests/cases/sizing_unequal.toml"])
def built(request, root, tmp_path_factory):
    output = tmp_path_factory.mktemp("views") / "out"
    build.build(root / request.param, output)
    design = sizing.load(root / request.param)
    return output, switch_core(kits.load(design.kit), design.mixer)


def test_spice_matches_design_object(built):
    output, block = built
    name, ports, devices = parse_subcircuit((output / f"{block.name}.spice").read_text())
    assert name == block.name
    assert ports == block.ports == CORE_PORTS
    assert set(devices) == {device.name for device in block.devices}
    for device in block.devices:
        nets, model, sizes = devices[device.name]
        assert nets == [device.nets[terminal] for terminal in device.terminals()]
        assert model == device.model
        assert micro(sizes["w"]) == pytest.approx(device.w, rel=1e-4)
        assert micro(sizes["l"]) == pytest.approx(device.l, rel=1e-4)
        if not device.is_capacitor:
            assert int(sizes["ng"]) == device.fingers
        assert "m" not in sizes


def test_lef_pins_equal_ports(built):
    output, block = built
    text = (output / f"{block.name}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)", text, re.M) == block.ports
    assert re.search(rf"^MACRO {block.name}$", text, re.M)


def test_gds_labels_equal_ports(built):
    output, block = built
    layout = kdb.Layout()
    layout.read(str(output / f"{block.name}.gds"))
    cell = layout.cell(block.name)
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 2:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    labels.add(shape.text.string)
    assert labels == set(block.ports)


def test_gds_has_every_finger_and_capacitor(built):
    output, block = built
    kit = kits.load("sg13g2")
    layout = kdb.Layout()
    layout.read(str(output / f"{block.name}.gds"))
    cell = layout.cell(block.name)

    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[name])))

    channels = (region("gatpoly") & region("activ")).merged()
    fingers = sum(device.fingers for device in block.devices if not device.is_capacitor)
    assert channels.count() == fingers
    capacitors = [device for device in block.devices if device.is_capacitor]
    assert region("mim").merged().count() == len(capacitors)
    area = sum(device.w * device.l for device in capacitors) * 1e6
    assert region("mim").area() == pytest.approx(area, rel=1e-6)


def test_unknown_kit_is_refused(cases, tmp_path):
    output = tmp_path / "out"
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        build.build(cases / "sizing_nokit.toml", output)
    assert list(tmp_path.iterdir()) == []


def test_kit_argument_must_agree(root, tmp_path):
    with pytest.raises(sizing.SizingError, match="not nokit"):
        build.build(root / "designs/sg13g2.toml", tmp_path / "out", kit_name="nokit")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case, message", [
    ("sizing_garbled.toml", "not valid TOML"),
    ("sizing_missing_key.toml", "has no pair_units"),
    ("sizing_fractional_fingers.toml", "whole number"),
    ("absent.toml", "not found"),
])
def test_bad_sizing_fails_and_writes_nothing(cases, tmp_path, case, message):
    output = tmp_path / "out"
    with pytest.raises(sizing.SizingError, match=message):
        build.build(cases / case, output)
    assert list(tmp_path.iterdir()) == []


def test_failed_build_leaves_earlier_views(cases, root, tmp_path):
    output = tmp_path / "out"
    build.build(root / "designs/sg13g2.toml", output)
    before = {path.name: path.read_bytes() for path in output.iterdir()}
    with pytest.raises(ValueError, match="even finger count"):
        build.build(cases / "sizing_odd_fingers.toml", output)
    assert {path.name: path.read_bytes() for path in output.iterdir()} == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out"]


def test_command_line_refuses_nokit(cases, tmp_path, capsys):
    assert main(["build", str(cases / "sizing_nokit.toml"), str(tmp_path / "out")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
