import dataclasses
import re

import klayout.db as kdb
import pytest

from tiaro import build, kits, lo, sizing
from tiaro.__main__ import main
from tiaro.circuit import Block, Device
from tiaro.lo import (BIAS_PORTS, DIVIDER_PORTS, DRIVER_PORTS, DRIVER_ROWS, INPUT_PORTS, LATCH_OUTPUTS, LATCH_PORTS,
                      RESTORE_PORTS, divider, drivers, input_stage)
from tiaro.mixer import CORE_PORTS, switch_core
from tiaro.views import cell_layout, divider_layout, drivers_layout, input_layout, latch_layout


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


# LO drivers and the cell layout

@pytest.fixture(scope="module")
def kit():
    return kits.load("sg13g2")


@pytest.fixture(scope="module")
def driver_views(root, kit, tmp_path_factory):
    output = tmp_path_factory.mktemp("drivers") / "out"
    build.build(root / "designs/sg13g2.toml", output)
    design = sizing.load(root / "designs/sg13g2.toml")
    return output, drivers(kit, design.drivers)


def read_cell(path, name):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def layer_region(layout, cell, kit, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[name])))


def extracted(layout, cell, kit, highest="metal3"):
    """Diffusion, poly, contacts, Metal1 up to the highest metal and their vias joined into nets, with the
    layers."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def layer(name):
        return extractor.make_polygon_layer(layout.layer(*kit.layers[name]), name)

    poly = layer("gatpoly")
    diffusion = layer("activ") - poly
    extractor.register(diffusion, "diffusion")
    names = ["cont", "metal1"]
    for metal in kit.metals[1:kit.metals.index(highest) + 1]:
        names += [kit.cuts[metal], metal]
    stack = [layer(name) for name in names]
    for item in [diffusion, poly] + stack:
        extractor.connect(item)
    extractor.connect(diffusion, stack[0])
    extractor.connect(poly, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.extract_netlist()
    return extractor, dict(zip(names, stack))


def connected_nets(layout, cell, kit) -> int:
    extractor, _ = extracted(layout, cell, kit)
    return len(list(extractor.netlist().circuit_by_name(cell.name).each_net()))


def pin_boxes(layout, cell, kit) -> dict[str, kdb.Box]:
    """Each pin label with the pin shape under it."""
    found = {}
    for name in kit.metals:
        shapes = list(cell.shapes(layout.layer(kit.layers[name][0], kit.pin_datatype)).each())
        boxes = [shape.box for shape in shapes if shape.is_box()]
        for label in (shape.text for shape in shapes if shape.is_text()):
            found[label.string] = next(box for box in boxes if box.contains(kdb.Point(label.x, label.y)))
    return found


def pin_shapes(layout, cell, kit) -> list[tuple[str, str, kdb.Box]]:
    """Every pin of a cell: its label, metal and shape."""
    found = []
    for name in kit.metals:
        shapes = list(cell.shapes(layout.layer(kit.layers[name][0], kit.pin_datatype)).each())
        boxes = [shape.box for shape in shapes if shape.is_box()]
        for label in (shape.text for shape in shapes if shape.is_text()):
            point = kdb.Point(label.x, label.y)
            found += [(label.string, name, box) for box in boxes if box.contains(point)]
    return found


def test_drivers_netlist_is_four_chains(driver_views, kit, root):
    output, block = driver_views
    design = sizing.load(root / "designs/sg13g2.toml").drivers
    netlist = parse_netlist((output / f"{block.name}.spice").read_text())
    assert set(netlist) == {"tiaro_lo_drivers", "tiaro_lo_chain"}
    ports, lines = netlist["tiaro_lo_drivers"]
    assert ports == block.ports == DRIVER_PORTS
    assert [fields for fields in lines] == [
        [f"Xchain_{phase}", f"d_{phase}", f"lo_{phase}", "vdd", "vss", "tiaro_lo_chain"] for phase in DRIVER_ROWS]
    ports, lines = netlist["tiaro_lo_chain"]
    assert ports == lo.CHAIN_PORTS
    assert len(lines) == 2 * len(design.nmos_um) == 4
    devices = {fields[0][1:]: fields for fields in lines}
    node = "a"
    for stage in (1, 2):
        output_net = "y" if stage == 2 else f"x{stage}"
        for kind, model, rail, widths, fingers in (
            ("n", kit.nmos, "vss", design.nmos_um, design.nmos_fingers),
            ("p", kit.pmos, "vdd", design.pmos_um, design.pmos_fingers),
        ):
            fields = devices[f"{kind}{stage}"]
            sizes = dict(field.split("=") for field in fields if "=" in field)
            assert fields[1:6] == [output_net, node, rail, rail, model]
            assert micro(sizes["w"]) == pytest.approx(widths[stage - 1], rel=1e-4)
            assert micro(sizes["l"]) == pytest.approx(design.length_um, rel=1e-4)
            assert int(sizes["ng"]) == fingers[stage - 1]
        node = output_net


def test_odd_chain_takes_the_opposite_phase(kit, root):
    design = sizing.load(root / "designs/sg13g2.toml").drivers
    three = sizing.DriverSizing(0.13, (0.5, 1.0, 2.0), (1.0, 2.0, 4.0), (1, 1, 2), (1, 2, 4))
    block = drivers(kit, three)
    nets = {instance.name: instance.nets for instance in block.instances}
    assert nets["chain_ip"]["a"] == "d_in" and nets["chain_ip"]["y"] == "lo_ip"
    assert nets["chain_qn"]["a"] == "d_qp" and nets["chain_qn"]["y"] == "lo_qn"
    assert block.instances[0].block.devices[-1].nets["d"] == "y"
    assert {instance.nets["a"] for instance in drivers(kit, design).instances} == {"d_ip", "d_in", "d_qp", "d_qn"}
    assert next(i for i in drivers(kit, design).instances if i.name == "chain_ip").nets["a"] == "d_ip"


def test_driver_rows_keep_anti_phases_apart(driver_views, kit):
    output, block = driver_views
    layout, cell = read_cell(output / f"{block.name}.gds", block.name)
    pins = pin_boxes(layout, cell, kit)
    for prefix in ("d_", "lo_"):
        rows = sorted((pins[prefix + phase].center().y, phase) for phase in DRIVER_ROWS)
        assert [phase for _, phase in rows] == DRIVER_ROWS
        for (_, lower), (_, upper) in zip(rows, rows[1:]):
            assert lo.OPPOSITE[lower] != upper
    # each chain's input and output stand in the same row
    for phase in DRIVER_ROWS:
        assert abs(pins[f"d_{phase}"].center().y - pins[f"lo_{phase}"].center().y) < 1000


@pytest.mark.parametrize("change, says", [
    (lambda block: Block(block.name, block.ports, block.instances[0].block.devices[:1], block.instances),
     "chain instances and no devices"),
    (lambda block: Block(block.name, block.ports, [], [
        dataclasses.replace(block.instances[0], block=dataclasses.replace(block.instances[0].block, name="other")),
        *block.instances[1:]]), "not one cell"),
    (lambda block: Block(block.name, block.ports, [], [
        dataclasses.replace(block.instances[0], nets={**block.instances[0].nets, "vdd": "vss"}),
        *block.instances[1:]]), "supplies on theirs"),
])
def test_drivers_layout_refuses_other_blocks(kit, root, change, says):
    design = sizing.load(root / "designs/sg13g2.toml").drivers
    with pytest.raises(ValueError, match=says):
        drivers_layout.draw(kit, change(drivers(kit, design)))


def test_driver_pins_cover_every_port_at_the_edge(driver_views, kit):
    output, block = driver_views
    layout, cell = read_cell(output / f"{block.name}.gds", block.name)
    boundary = layer_region(layout, cell, kit, "boundary").bbox()
    pins = pin_boxes(layout, cell, kit)
    assert set(pins) == set(block.ports)
    for port, box in pins.items():
        assert boundary.contains(box.p1) and boundary.contains(box.p2)
        if port in ("vdd", "vss"):
            assert (box.left, box.right) == (boundary.left, boundary.right)
        elif port.startswith("d_"):
            assert box.left == boundary.left
        else:
            assert box.right == boundary.right
    text = (output / f"{block.name}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)", text, re.M) == block.ports


def test_driver_cell_has_its_boundary_and_every_finger(driver_views, kit):
    output, block = driver_views
    layout, cell = read_cell(output / f"{block.name}.gds", block.name)
    boundary = top_shapes(cell, layout, kit, "boundary")
    assert len(boundary) == 1
    assert boundary[0] == cell.bbox()
    channels = (layer_region(layout, cell, kit, "gatpoly") & layer_region(layout, cell, kit, "activ")).merged()
    assert channels.count() == sum(device.fingers for instance in block.instances
                                   for device in instance.block.devices)
    for name in ("metal4", "metal5", "topmetal1"):
        assert layer_region(layout, cell, kit, name).is_empty()
    assert connected_nets(layout, cell, kit) == len(block.nets())


def test_pmos_with_odd_fingers_draws_in_its_well(kit):
    block = Block("odd", ["a", "y", "vdd", "vss"], [
        Device("n1", kit.nmos, 1.5, 0.13, 3, {"d": "y", "g": "a", "s": "vss", "b": "vss"}),
        Device("p1", kit.pmos, 3.0, 0.13, 3, {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}),
    ])
    canvas = cell_layout.draw(kit, block)
    gates = canvas.region("gatpoly") & canvas.region("activ")
    assert gates.merged().count() == 6
    nwell, implant = canvas.region("nwell").merged(), canvas.region("psd").merged()
    assert (gates & nwell).merged().count() == 3
    assert ((gates & nwell) - implant).is_empty()
    assert (gates - nwell).merged().count() == 3
    assert ((gates - nwell) & implant).is_empty()
    assert {net for net, _, _ in canvas.pins} == set(block.ports)


def test_many_nets_with_joins_and_tied_gates_draw(kit):
    devices = []
    for index in range(20):
        shared, own = f"s{index % 8}", f"x{index}"
        gate = own if index % 7 == 0 else f"x{(index * 3 + 1) % 20}"
        devices.append(Device(f"n{index}", kit.nmos, 0.6 * (1 + index % 3), 0.13, 1 + index % 3,
                              {"d": own, "g": "vdd" if index == 5 else gate, "s": shared if index % 2 else "vss",
                               "b": "vss"}))
        devices.append(Device(f"p{index}", kit.pmos, 1.2 * (1 + index % 2), 0.13, 1 + index % 4,
                              {"d": own, "g": gate, "s": "vdd" if index % 3 else shared, "b": "vdd"}))
    block = Block("many", ["x0", "x19", "s3", "vdd", "vss"], devices)
    assert len(block.nets()) >= 30
    canvas = cell_layout.draw(kit, block)
    gates = (canvas.region("gatpoly") & canvas.region("activ")).merged()
    assert gates.count() == sum(device.fingers for device in devices)
    assert {net for net, _, _ in canvas.pins} == set(block.ports)
    assert canvas.region("metal4").is_empty()
    assert connected_nets(canvas.layout, canvas.cell, kit) == len(block.nets())


def test_crossed_drains_get_a_jog(kit):
    # the upper b drain stands over the lower a drain and then the other way round, so no order of
    # tracks serves both
    block = Block("crossed", ["a", "b", "c", "e", "vdd", "vss"], [
        Device("n1", kit.nmos, 0.5, 0.13, 1, {"d": "a", "g": "c", "s": "vss", "b": "vss"}),
        Device("p1", kit.pmos, 1.0, 0.13, 1, {"d": "b", "g": "c", "s": "vdd", "b": "vdd"}),
        Device("n2", kit.nmos, 0.5, 0.13, 1, {"d": "b", "g": "e", "s": "vss", "b": "vss"}),
        Device("p2", kit.pmos, 1.0, 0.13, 1, {"d": "a", "g": "e", "s": "vdd", "b": "vdd"}),
    ])
    canvas = cell_layout.draw(kit, block)
    assert canvas.region("metal3").merged().count() == 5
    assert connected_nets(canvas.layout, canvas.cell, kit) == len(block.nets())


def test_cell_refuses_an_unknown_model(kit):
    block = Block("bad", ["a", "vss"], [
        Device("n1", "sg13_hv_nmos", 1.0, 0.45, 1, {"d": "a", "g": "a", "s": "vss", "b": "vss"}),
    ])
    with pytest.raises(ValueError, match="n1 is a sg13_hv_nmos; a cell draws only sg13_lv_nmos and sg13_lv_pmos"):
        cell_layout.draw(kit, block)
    capacitor = Block("cap", ["a", "vss"], [Device("c1", kit.capacitor, 5.0, 5.0, 1, {"plus": "a", "minus": "vss"})])
    with pytest.raises(ValueError, match="a cell draws only"):
        cell_layout.draw(kit, capacitor)


def test_cell_refuses_a_missing_net(kit):
    with pytest.raises(ValueError, match="neither a MOSFET's nor a capacitor's"):
        Device("n1", kit.nmos, 1.0, 0.13, 1, {"d": "a", "g": "a", "s": "vss"})
    block = Block("bad", ["a", "vss"], [
        Device("n1", kit.nmos, 1.0, 0.13, 1, {"d": "a", "g": "a", "s": "vss", "b": ""}),
    ])
    with pytest.raises(ValueError, match="n1 has no net on b"):
        cell_layout.draw(kit, block)


def test_cell_refuses_a_port_on_no_device(kit):
    block = Block("bad", ["a", "z", "vss"], [
        Device("n1", kit.nmos, 1.0, 0.13, 1, {"d": "a", "g": "a", "s": "vss", "b": "vss"}),
    ])
    with pytest.raises(ValueError, match=r"ports \['z'\] are on no device"):
        cell_layout.draw(kit, block)


def test_narrow_finger_gets_contact_pads(kit):
    block = Block("narrow", ["a", "y", "vdd", "vss"], [
        Device("n1", kit.nmos, 0.15, 0.13, 1, {"d": "y", "g": "a", "s": "vss", "b": "vss"}),
        Device("p1", kit.pmos, 0.15, 0.3, 1, {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}),
    ])
    canvas = cell_layout.draw(kit, block)
    channels = (canvas.region("gatpoly") & canvas.region("activ")).merged()
    assert sorted((box.width(), box.height()) for box in (shape.bbox() for shape in channels.each())) == [
        (130, 150), (300, 150)]
    assert (canvas.region("cont") - canvas.region("activ") - canvas.region("gatpoly")).is_empty()
    devices = canvas.region("activ").merged().interacting(canvas.region("gatpoly"))
    assert devices.count() == 2
    assert (canvas.region("cont") & devices).merged().count() == 4
    assert connected_nets(canvas.layout, canvas.cell, kit) == len(block.nets())


def test_label_must_name_an_inner_net(kit):
    block = Block("inverter", ["a", "y", "vdd", "vss"], [
        Device("n1", kit.nmos, 0.5, 0.13, 1, {"d": "y", "g": "a", "s": "vss", "b": "vss"}),
        Device("p1", kit.pmos, 1.0, 0.13, 1, {"d": "y", "g": "a", "s": "vdd", "b": "vdd"}),
    ])
    with pytest.raises(ValueError, match=r"not labels: \['y'\]"):
        cell_layout.draw(kit, block, labels=["y"])
    with pytest.raises(ValueError, match="no track to label z"):
        cell_layout.draw(kit, block, labels=["z"])


# LO divider and its input cell

DIVIDER_CELLS = {"tiaro_lo_latch": LATCH_PORTS, "tiaro_lo_restore": RESTORE_PORTS, "tiaro_lo_bias": BIAS_PORTS}
DIVIDER_INSTANCES = {
    "master": ("tiaro_lo_latch", ["sb", "s", "ckp", "ckn", "m", "mb", "nref", "pbias", "vdd", "vss"]),
    "slave": ("tiaro_lo_latch", ["m", "mb", "ckn", "ckp", "s", "sb", "nref", "pbias", "vdd", "vss"]),
    "restore_i": ("tiaro_lo_restore", ["m", "mb", "d_ip", "d_in", "nref", "vdd", "vss"]),
    "restore_q": ("tiaro_lo_restore", ["s", "sb", "d_qp", "d_qn", "nref", "vdd", "vss"]),
    "bias": ("tiaro_lo_bias", ["ckp", "ckn", "nref", "pref", "pbias", "vdd", "vss"]),
}
DIVIDER_LABELS = {"m": "metal3", "mb": "metal3", "s": "metal3", "sb": "metal3", "pref": "metal3", "nref": "metal2",
                  "pbias": "metal2"}
CLOCK_NETS = ["ckp", "ckn"]


@pytest.fixture(scope="module")
def divider_views(driver_views, kit, root):
    output, _ = driver_views
    design = sizing.load(root / "designs/sg13g2.toml").divider
    return output, divider(kit, design), input_stage(kit, design), design


@pytest.fixture(scope="module")
def divider_nets(divider_views, kit):
    """The divider's GDS with Metal1 to Metal5 joined into nets, each named by its pin or label."""
    output, block, _, _ = divider_views
    layout, cell = read_cell(output / f"{block.name}.gds", block.name)
    extractor, layers = extracted(layout, cell, kit, highest="metal5")
    names = {}
    for port, layer, box in pin_shapes(layout, cell, kit):
        names[extractor.probe_net(layers[layer], box.center()).cluster_id] = port
    for layer in ("metal2", "metal3"):
        for text in label_texts(layout, cell, kit, layer):
            names[extractor.probe_net(layers[layer], kdb.Point(text.x, text.y)).cluster_id] = text.string
    return layout, cell, extractor, layers, names


def label_texts(layout, cell, kit, layer):
    shapes = cell.shapes(layout.layer(kit.layers[layer][0], kit.label_datatype))
    return [shape.text for shape in shapes.each() if shape.is_text()]


def parse_netlist(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Each subcircuit's ports and its element lines, split into fields."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            found[current] = (fields[2:], [])
        elif fields[0] == ".ends":
            current = None
        else:
            found[current][1].append(fields)
    return found


def top_shapes(cell, layout, kit, layer) -> list[kdb.Box]:
    return [shape.box for shape in cell.shapes(layout.layer(*kit.layers[layer])).each() if shape.is_box()]


def test_divider_netlist_is_five_instances(divider_views, kit):
    output, block, _, design = divider_views
    netlist = parse_netlist((output / f"{block.name}.spice").read_text())
    assert set(netlist) == {"tiaro_lo_divider"} | set(DIVIDER_CELLS)
    ports, lines = netlist["tiaro_lo_divider"]
    assert ports == block.ports == DIVIDER_PORTS
    assert {fields[0]: (fields[-1], fields[1:-1]) for fields in lines} == {
        f"X{name}": item for name, item in DIVIDER_INSTANCES.items()}
    assert block.nets() == set(DIVIDER_PORTS) | {"m", "mb", "s", "sb", "nref", "pref", "pbias"}
    for name, cell_ports in DIVIDER_CELLS.items():
        assert netlist[name][0] == cell_ports
    latch = {fields[0][1:]: fields[1:5] for fields in netlist["tiaro_lo_latch"][1]}
    assert latch["nck"] == ["t", "ck", "tail", "vss"] and latch["nckb"] == ["h", "ckb", "tail", "vss"]
    assert latch["nd"][1] == "db" and latch["ndb"][1] == "d"
    fingers = {fields[0][1:]: dict(field.split("=") for field in fields if "=" in field)
               for fields in netlist["tiaro_lo_latch"][1]}
    assert fingers["nd"]["w"] == f"{design.data_um:g}u"
    assert int(fingers["nck"]["ng"]) == design.latch_fingers


def test_input_netlist_is_two_coupling_capacitors(divider_views, kit):
    output, _, block, design = divider_views
    name, ports, devices = parse_subcircuit((output / f"{block.name}.spice").read_text())
    assert name == "tiaro_lo_input"
    assert ports == block.ports == INPUT_PORTS
    assert {name: nets for name, (nets, _, _) in devices.items()} == {
        "c_p": ["ckp", "lo2x_p"], "c_n": ["ckn", "lo2x_n"]}
    for _, model, sizes in devices.values():
        assert model == kit.capacitor
        assert micro(sizes["w"]) == micro(sizes["l"]) == pytest.approx(design.coupling_side_um)


@pytest.mark.parametrize("cell, left", [
    ("tiaro_lo_divider", ("ckp", "ckn")),
    ("tiaro_lo_input", ("lo2x_p", "lo2x_n")),
])
def test_lo_cell_pins_every_port_on_its_side(divider_views, kit, cell, left):
    output = divider_views[0]
    block = divider_views[1] if cell == "tiaro_lo_divider" else divider_views[2]
    layout, drawn = read_cell(output / f"{cell}.gds", cell)
    boundary = kdb.Region(drawn.shapes(layout.layer(*kit.layers["boundary"])))
    assert boundary.count() == 1
    assert boundary.bbox() == drawn.bbox()
    outline = boundary.bbox()
    pins = pin_shapes(layout, drawn, kit)
    assert {port for port, _, _ in pins} == set(block.ports)
    for port, _, box in pins:
        assert outline.contains(box.p1) and outline.contains(box.p2)
        if port in ("vdd", "vss"):
            assert (box.left, box.right) == (outline.left, outline.right)
        elif port in left:
            assert box.left == outline.left
        else:
            assert box.right == outline.right
    text = (output / f"{cell}.lef").read_text()
    assert re.findall(r"^  PIN (\S+)", text, re.M) == block.ports


def test_divider_draws_each_sub_cell_once_with_every_finger(divider_views, kit):
    output, block, _, _ = divider_views
    layout, cell = read_cell(output / f"{block.name}.gds", block.name)
    assert {item.name for item in layout.each_cell()} == {block.name} | set(DIVIDER_CELLS)
    placed = sorted(instance.cell.name for instance in cell.each_inst())
    assert placed == sorted(name for name, _ in DIVIDER_INSTANCES.values())
    for instance in block.instances:
        sub = layout.cell(instance.block.name)
        channels = (layer_region(layout, sub, kit, "gatpoly") & layer_region(layout, sub, kit, "activ")).merged()
        assert channels.count() == sum(device.fingers for device in instance.block.devices)
        for name in ("metal4", "metal5", "topmetal1"):
            assert layer_region(layout, sub, kit, name).is_empty()
    channels = (layer_region(layout, cell, kit, "gatpoly") & layer_region(layout, cell, kit, "activ")).merged()
    assert channels.count() == sum(device.fingers for instance in block.instances for device in instance.block.devices)
    # Metal4 and up stay free for the capacitors over the divider
    for name in ("metal4", "metal5", "topmetal1"):
        assert layer_region(layout, cell, kit, name).is_empty()


def test_divider_labels_sit_on_their_nets(divider_nets, kit):
    layout, cell, _, _, names = divider_nets
    found = {text.string: name for name in kit.metals for text in label_texts(layout, cell, kit, name)}
    assert found == DIVIDER_LABELS
    assert sorted(names.values()) == sorted(list(DIVIDER_LABELS) + DIVIDER_PORTS)


def test_divider_instances_land_on_their_nets(divider_nets, kit):
    layout, cell, extractor, layers, names = divider_nets
    found = []
    for instance in cell.each_inst():
        nets = {}
        for port, layer, box in pin_shapes(layout, instance.cell, kit):
            net = extractor.probe_net(layers[layer], box.transformed(instance.trans).center())
            nets[port] = names.get(net.cluster_id, "unnamed")
        found.append((instance.cell.name, [nets[port] for port in DIVIDER_CELLS[instance.cell.name]]))
    assert sorted(found) == sorted(DIVIDER_INSTANCES.values())


def divider_wires(layout, cell, kit, extractor, layers, names) -> dict[str, list[tuple[str, kdb.Box]]]:
    """The top cell's own metal boxes by net."""
    wires = {}
    for layer in kit.metals[:5]:
        for box in top_shapes(cell, layout, kit, layer):
            net = extractor.probe_net(layers[layer], box.center())
            wires.setdefault(names.get(net.cluster_id, "unnamed"), []).append((layer, box))
    return wires


def alongside(first: kdb.Box, second: kdb.Box, reach: int) -> bool:
    """Whether two boxes run the same way, overlap along it and lie within reach across it."""
    if (first.width() >= first.height()) != (second.width() >= second.height()):
        return False
    if first.width() >= first.height():
        along = min(first.right, second.right) - max(first.left, second.left)
        across = max(first.bottom, second.bottom) - min(first.top, second.top)
    else:
        along = min(first.top, second.top) - max(first.bottom, second.bottom)
        across = max(first.left, second.left) - min(first.right, second.right)
    return along > 0 and across < reach


def test_divider_latch_outputs_never_run_alongside_a_clock(divider_nets, kit):
    wires = divider_wires(*divider_nets[:2], kit, *divider_nets[2:])
    assert all(wires[net] for net in LATCH_OUTPUTS + CLOCK_NETS)
    assert {layer for net in LATCH_OUTPUTS for layer, box in wires[net] if max(box.width(), box.height()) > 5000} \
        == {"metal2", "metal3"}
    near = [(output, clock, layer, other)
            for output in LATCH_OUTPUTS for layer, box in wires[output]
            for clock in CLOCK_NETS for other, shape in wires[clock] if alongside(box, shape, 1000)]
    assert near == []


def test_divider_clocks_and_latch_outputs_are_even(divider_nets, kit):
    wires = divider_wires(*divider_nets[:2], kit, *divider_nets[2:])

    def length(net):
        return sum(max(box.width(), box.height()) for layer, box in wires[net] if layer != "metal1")

    assert length("ckp") == pytest.approx(length("ckn"), rel=0.03)
    outputs = [length(net) for net in LATCH_OUTPUTS]
    assert max(outputs) <= 1.1 * min(outputs)


def test_divider_refuses_devices_of_its_own(kit, root):
    design = sizing.load(root / "designs/sg13g2.toml").divider
    block = divider(kit, design)
    extra = Block(block.name, block.ports, [Device("n1", kit.nmos, 1.0, 0.13, 1,
                                                   {"d": "m", "g": "ckp", "s": "vss", "b": "vss"})], block.instances)
    with pytest.raises(ValueError, match="no devices"):
        divider_layout.draw(kit, extra)


def test_input_cell_brings_each_plate_to_its_pin(divider_views, kit):
    output, _, block, design = divider_views
    layout, cell = read_cell(output / f"{block.name}.gds", block.name)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    names = ("metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1")
    stack = {name: extractor.make_polygon_layer(layout.layer(*kit.layers[name]), name) for name in names}
    for name in names:
        extractor.connect(stack[name])
    for lower, upper in zip(names, names[1:]):
        extractor.connect(stack[lower], stack[upper])
    extractor.extract_netlist()
    pins = pin_boxes(layout, cell, kit)
    mims = list(layer_region(layout, cell, kit, "mim").merged().each())
    assert len(mims) == 2
    side = round(design.coupling_side_um * 1000)
    assert all((mim.bbox().width(), mim.bbox().height()) == (side, side) for mim in mims)
    plates = set()
    for device in block.devices:
        mim = next(item.bbox() for item in mims
                   if extractor.probe_net(stack["metal3"], pins[device.nets["plus"]].center()).cluster_id
                   == extractor.probe_net(stack["topmetal1"], item.bbox().center()).cluster_id)
        bottom = extractor.probe_net(stack["metal5"], mim.center())
        assert bottom.cluster_id == extractor.probe_net(stack["metal3"], pins[device.nets["minus"]].center()).cluster_id
        plates.add(mim)
    assert len(plates) == 2
    assert len(list(extractor.netlist().circuit_by_name(cell.name).each_net())) == 4


def test_input_cell_refuses_other_devices(kit):
    block = Block("bad", ["a", "b", "vss"], [
        Device("c1", kit.capacitor, 5.0, 5.0, 1, {"plus": "a", "minus": "b"}),
        Device("n1", kit.nmos, 1.0, 0.13, 1, {"d": "a", "g": "a", "s": "vss", "b": "vss"}),
    ])
    with pytest.raises(ValueError, match="draws two capacitors and nothing else"):
        input_layout.draw(kit, block)


# latch cell

@pytest.fixture(scope="module")
def latch_cell(kit, root):
    design = sizing.load(root / "designs/sg13g2.toml").divider
    block = lo.latch(kit, design)
    return block, latch_layout.draw(kit, block)


def test_latch_devices_mirror_about_the_axis(latch_cell):
    _, canvas = latch_cell
    width = canvas.bbox().width()
    for name in ("activ", "gatpoly", "cont", "nwell", "psd"):
        region = kdb.Region(canvas.cell.begin_shapes_rec(canvas.index(name))).merged()
        assert not region.is_empty()
        mirrored = region.transformed(kdb.Trans(kdb.Trans.M90, width, 0)).merged()
        assert (region ^ mirrored).is_empty(), name


def test_latch_pins_on_their_edges(latch_cell):
    block, canvas = latch_cell
    outline = canvas.bbox()
    found = {}
    for net, layer, box in canvas.pins:
        found.setdefault(net, []).append(box)
        assert layer == "metal1"
    assert set(found) == set(block.ports)
    for net in ("q", "db", "ck"):
        assert [box.left for box in found[net]] == [outline.left]
    for net in ("qb", "d", "ckb"):
        assert [box.right for box in found[net]] == [outline.right]
    for net in ("nbias", "pbias"):
        assert sorted((box.left, box.right) for box in found[net])[0][0] == outline.left
        assert sorted((box.left, box.right) for box in found[net])[-1][1] == outline.right
    for net in ("vdd", "vss"):
        assert [(box.left, box.right) for box in found[net]] == [(outline.left, outline.right)]


def test_latch_outputs_have_their_own_nets(latch_cell, kit):
    block, canvas = latch_cell
    extractor, layers = extracted(canvas.layout, canvas.cell, kit, highest="metal2")
    nets = {}
    for net, layer, box in canvas.pins:
        nets.setdefault(net, set()).add(extractor.probe_net(layers[layer], box.center()).cluster_id)
    assert all(len(ids) == 1 for ids in nets.values())
    ids = [next(iter(ids)) for ids in nets.values()]
    assert len(set(ids)) == len(block.ports)


@pytest.mark.parametrize("edit, says", [
    (lambda block: Block(block.name, block.ports[:-1], block.devices), "ports"),
    (lambda block: Block(block.name, block.ports, [device if device.name != "ndb" else
                                                   Device("ndb", device.model, 2 * device.w, device.l, device.fingers,
                                                          device.nets) for device in block.devices]), "differ in size"),
    (lambda block: Block(block.name, block.ports, [device if device.name != "pl" else
                                                   Device("pl", device.model, device.w, 0.135, device.fingers,
                                                          device.nets) for device in block.devices]), "differ in size|10 nm"),
    (lambda block: Block(block.name, block.ports, block.devices[1:]), "devices"),
])
def test_latch_refuses_what_it_cannot_mirror(latch_cell, kit, edit, says):
    block, _ = latch_cell
    with pytest.raises(ValueError, match=says):
        latch_layout.draw(kit, edit(block))


def test_divider_with_a_larger_restore_still_lands_every_instance(kit, root):
    design = sizing.load(root / "designs/sg13g2.toml").divider
    larger = dataclasses.replace(design, converter_units=24, converter_um=1.5, converter_pmos_um=3.0,
                                 buffer_nmos_um=1.6, buffer_pmos_um=1.5)
    canvas = divider_layout.draw(kit, divider(kit, larger))
    layout, cell = canvas.layout, canvas.cell
    extractor, layers = extracted(layout, cell, kit, highest="metal5")
    names = {}
    for port, layer, box in canvas.pins:
        names.setdefault(extractor.probe_net(layers[layer], box.center()).cluster_id, set()).add(port)
    assert all(len(ports) == 1 for ports in names.values()), names
    found = []
    for instance in cell.each_inst():
        nets = {}
        for port, layer, box in pin_shapes(layout, instance.cell, kit):
            net = extractor.probe_net(layers[layer], box.transformed(instance.trans).center())
            nets[port] = net.cluster_id
        found.append((instance.cell.name, nets))
    supplies = {next(iter(ports)): key for key, ports in names.items() if ports & {"vdd", "vss"}}
    for name, nets in found:
        assert nets["vdd"] == supplies["vdd"] and nets["vss"] == supplies["vss"], name
