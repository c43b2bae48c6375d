import math
from collections.abc import Collection
from dataclasses import dataclass

import klayout.db as kdb

from tiaro.circuit import Device


@dataclass(frozen=True)
class CutRule:
    size: int
    space: int
    array_space: int
    array_count: int
    below: int
    above: int


class Canvas:
    """A cell being drawn, in nm, with the kit's layers and rules."""

    def __init__(self, kit, name: str):
        self.kit = kit
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.pins: list[tuple[str, str, kdb.Box]] = []

    def index(self, layer: str, datatype: int | None = None) -> int:
        number, default = self.kit.layers[layer]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> kdb.Box:
        shape = kdb.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise ValueError(f"empty {layer} box at {x1},{y1}")
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def pin(self, layer: str, net: str, x1: int, y1: int, x2: int, y2: int):
        shape = self.box(layer, x1, y1, x2, y2)
        pin_layer = self.index(layer, self.kit.pin_datatype)
        self.cell.shapes(pin_layer).insert(shape)
        self.cell.shapes(pin_layer).insert(kdb.Text(net, kdb.Trans(shape.center().x, shape.center().y)))
        self.pins.append((net, layer, shape))

    def pin_shape(self, net: str) -> kdb.Box:
        """The shape of the first pin of a net."""
        return next(shape for port, _, shape in self.pins if port == net)

    def label(self, layer: str, net: str, x: int, y: int):
        """A net name on a drawn shape, kept by extraction but no pin."""
        if self.region(layer).interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty():
            raise ValueError(f"{self.cell.name}: no {layer} under the label {net} at {x},{y}")
        label_layer = self.index(layer, self.kit.label_datatype)
        self.cell.shapes(label_layer).insert(kdb.Text(net, kdb.Trans(x, y)))

    def paste(self, other: "Canvas", trans: kdb.Trans):
        """Every shape of another canvas, moved by trans; its pins are not carried over."""
        for index in other.layout.layer_indexes():
            target = self.layout.layer(other.layout.get_info(index))
            self.cell.shapes(target).insert(other.cell.shapes(index), trans)

    def region(self, layer: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self) -> kdb.Box:
        return self.cell.bbox()

    def close(self) -> "Canvas":
        """A boundary around everything drawn, and the origin moved to its lower left corner."""
        box = self.bbox()
        self.box("boundary", box.left, box.bottom, box.right, box.top)
        origin = kdb.Trans(-box.left, -box.bottom)
        self.cell.transform(origin)
        self.pins = [(net, layer, shape.transformed(origin)) for net, layer, shape in self.pins]
        return self

    def cut_rule(self, cut: str) -> CutRule:
        rule = self.kit.rule
        if cut == "cont":
            return CutRule(rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_b1"), int(self.kit.rules["Cnt_b1_nr"]),
                           rule("M1_c1"), rule("M1_c1"))
        if cut == "via1":
            return CutRule(rule("V1_a"), rule("V1_b"), rule("V1_b1"), int(self.kit.rules["V1_b1_nr"]),
                           rule("V1_c1"), rule("Vn_c1"))
        if cut in ("via2", "via3", "via4"):
            return CutRule(rule("Vn_a"), rule("Vn_b"), rule("Vn_b1"), int(self.kit.rules["Vn_b1_nr"]),
                           rule("Vn_c1"), rule("Vn_c1"))
        if cut == "topvia1":
            return CutRule(rule("TV1_a"), rule("TV1_b"), rule("TV1_b"), 10**6, rule("TV1_c"), rule("TV1_d"))
        raise KeyError(f"no cut rule for {cut}")

    def cuts(self, cut: str, x1: int, y1: int, x2: int, y2: int, inset: int = 0) -> int:
        """Fill a box with a centred array of cuts; returns how many were placed."""
        rule = self.cut_rule(cut)
        x1, x2 = min(x1, x2) + inset, max(x1, x2) - inset
        y1, y2 = min(y1, y2) + inset, max(y1, y2) - inset

        def count(span: int, space: int) -> int:
            return max(0, (span + space) // (rule.size + space))

        columns, rows = count(x2 - x1, rule.space), count(y2 - y1, rule.space)
        space_x = space_y = rule.space
        if columns > rule.array_count and rows > rule.array_count:
            space_x = rule.array_space
            columns = count(x2 - x1, space_x)
        if columns == 0 or rows == 0:
            raise ValueError(f"no room for a {cut} in {x2 - x1} x {y2 - y1} nm")
        start_x = x1 + (x2 - x1 - columns * rule.size - (columns - 1) * space_x) // 2
        start_y = y1 + (y2 - y1 - rows * rule.size - (rows - 1) * space_y) // 2
        start_x -= start_x % 5
        start_y -= start_y % 5
        for column in range(columns):
            for row in range(rows):
                x = start_x + column * (rule.size + space_x)
                y = start_y + row * (rule.size + space_y)
                self.box(cut, x, y, x + rule.size, y + rule.size)
        return columns * rows

    def cut(self, cut: str, x: int, y: int) -> kdb.Box:
        """One cut centred on a point."""
        half = self.cut_rule(cut).size // 2
        return self.box(cut, x - half, y - half, x + half, y + half)

    def via(self, lower: str, upper: str, x1: int, y1: int, x2: int, y2: int):
        """Metal pads on every layer from lower to upper over the box, with cut arrays between."""
        metals = self.kit.metals
        first, last = metals.index(lower), metals.index(upper)
        if first >= last:
            raise ValueError(f"via from {lower} to {upper}")
        for position in range(first, last + 1):
            self.box(metals[position], x1, y1, x2, y2)
        for position in range(first + 1, last + 1):
            cut = self.kit.cuts[metals[position]]
            rule = self.cut_rule(cut)
            self.cuts(cut, x1, y1, x2, y2, inset=max(rule.below, rule.above))


@dataclass
class Transistor:
    """Terminal geometry of a drawn multi-finger MOSFET, in the canvas's nm."""

    active: kdb.Box
    source_columns: list[int]
    drain_columns: list[int]
    stripe_top: int
    stripe_bottom: int
    gate_strap: kdb.Box
    gate_via: kdb.Box

    def transformed(self, trans: kdb.Trans) -> "Transistor":
        ends = sorted(trans.trans(kdb.Point(0, y)).y for y in (self.stripe_bottom, self.stripe_top))
        return Transistor(self.active.transformed(trans),
                          [trans.trans(kdb.Point(x, 0)).x for x in self.source_columns],
                          [trans.trans(kdb.Point(x, 0)).x for x in self.drain_columns],
                          ends[1], ends[0], self.gate_strap.transformed(trans), self.gate_via.transformed(trans))


def strap_space(kit, strap_width: int) -> int:
    """The Metal2 space between two straps, the wide-line space where they are wide."""
    return kit.rule("Mn_e") if strap_width > kit.rule("Mn_e_w") else kit.rule("Mn_b")


def supply_straps(canvas: Canvas, rails: list[tuple[str, kdb.Box]], width: int, strap_width: int):
    """A Metal2 strap per supply at each side, from its lowest rail to its highest, with Via1 on its rails."""
    space = strap_space(canvas.kit, strap_width)
    for index, net in enumerate(("vss", "vdd")):
        boxes = [strip for name, strip in rails if name == net]
        bottom, top = min(box.bottom for box in boxes), max(box.top for box in boxes)
        offset = index * (strap_width + space)
        for left in (offset, width - offset - strap_width):
            canvas.box("metal2", left, bottom, left + strap_width, top)
            for box in boxes:
                canvas.cuts("via1", left, box.bottom, left + strap_width, box.top, inset=canvas.kit.rule("V1_c1"))


def finger_width(device: Device) -> int:
    """A finger's drawn width in nm, on the 5 nm grid."""
    return round(device.finger_width * 1000 / 5) * 5


def stripe_half(kit) -> int:
    """Half the width of a source or drain stripe in Metal1."""
    return (kit.rule("V1_a") + 2 * kit.rule("V1_c")) // 2


def transistor(canvas: Canvas, device: Device, x0: int, y0: int, gate_reach: int = 1000,
               gate_below: bool = False, gate_column: int | None = None, vias: Collection[int] | None = None,
               mirror: bool = False) -> Transistor:
    """A MOSFET with its fingers along y, sources and drains alternating from the left, gates joined below
    the active; a PMOS gets its NWell and pSD.

    The gate via sits gate_reach left of the active; with gate_below under the middle of the strap, with
    gate_column under that source or drain column. vias names the columns that get Via1 (default all).
    mirror puts the gates above the active, which still spans y0 upward.
    """
    kit = canvas.kit
    if mirror:
        scratch = Canvas(kit, device.name)
        drawn = transistor(scratch, device, x0, y0, gate_reach, gate_below, gate_column, vias)
        flip = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, y0 + drawn.active.top))
        canvas.paste(scratch, flip)
        return drawn.transformed(flip)
    if device.model not in (kit.nmos, kit.pmos):
        raise ValueError(f"{device.name}: model {device.model} is neither {kit.nmos} nor {kit.pmos}")
    rule = kit.rule
    grid = 5
    length = round(device.l * 1000)
    width = finger_width(device)
    if length < rule("Gat_a") or width < rule("Act_a"):
        raise ValueError(f"{device.name}: below the kit's minimum size")
    contact, contact_space = rule("Cnt_a"), rule("Cnt_b")
    contact_pad = contact + 2 * rule("Cnt_c")
    narrow = width < contact_pad
    clear = max(rule("Cnt_f"), rule("Cnt_c") + rule("Gat_d")) if narrow else rule("Cnt_f")
    end = rule("Cnt_c") + contact + clear
    middle = 2 * clear + contact
    pitch = length + middle
    fingers = device.fingers
    active_width = 2 * end + fingers * length + (fingers - 1) * middle
    active = canvas.box("activ", x0, y0, x0 + active_width, y0 + width)
    if narrow:
        # a finger too narrow for a contact widens to a contact pad at each column, Gat.d clear of the gate
        pad_bottom = y0 + (width - contact_pad) // 2
        pad_bottom -= pad_bottom % grid
        active = kdb.Box(x0, pad_bottom, x0 + active_width, pad_bottom + contact_pad)
    if device.model == kit.pmos:
        implant = max(rule("pSD_c"), rule("pSD_i"))
        canvas.box("psd", active.left - implant, active.bottom - implant, active.right + implant,
                   active.top + implant)
        well = rule("NW_c")
        canvas.box("nwell", active.left - well, active.bottom - well, active.right + well, active.top + well)

    gates = [x0 + end + index * pitch for index in range(fingers)]
    columns = [x0 + rule("Cnt_c") + contact // 2]
    columns += [gate + length + middle // 2 for gate in gates[:-1]]
    columns += [x0 + active_width - rule("Cnt_c") - contact // 2]
    if gate_column is not None and not 0 <= gate_column < len(columns):
        raise ValueError(f"{device.name}: no column {gate_column} for the gate via")

    # source and drain stripes, lengthened away from the gate strap where Metal1's minimum area needs it
    if narrow:
        rows = 1
        contact_bottom = pad_bottom + rule("Cnt_c")
        for column in columns:
            canvas.box("activ", column - contact_pad // 2, pad_bottom, column + contact_pad // 2,
                       pad_bottom + contact_pad)
    else:
        rows = (width - 2 * rule("Cnt_c") + contact_space) // (contact + contact_space)
        contact_bottom = y0 + (width - rows * contact - (rows - 1) * contact_space) // 2
        contact_bottom -= contact_bottom % 5
    span = rows * contact + (rows - 1) * contact_space
    stripe_bottom = contact_bottom - rule("M1_c1")
    stripe_top = contact_bottom + span + rule("M1_c1")
    half = stripe_half(kit)
    shortest = math.ceil(round(kit.rules["M1_d"] * 1e6) / (2 * half) / grid) * grid
    stripe_top = max(stripe_top, stripe_bottom + shortest)
    via_half = (rule("V1_a") + 2 * rule("Mn_c")) // 2
    for index, column in enumerate(columns):
        for row in range(rows):
            bottom = contact_bottom + row * (contact + contact_space)
            canvas.box("cont", column - contact // 2, bottom, column + contact // 2, bottom + contact)
        canvas.box("metal1", column - half, stripe_bottom, column + half, stripe_top)
        if vias is None or index in vias:
            canvas.cuts("via1", column - via_half, stripe_bottom + rule("V1_c1"), column + via_half,
                        stripe_top - rule("V1_c1"))

    # gates, joined by a poly bar below the active, widened under a single finger to take a contact; the
    # bar's Metal1 strap keeps M1.b from stripes that a narrow finger's pads bring low
    strap_rise = rule("Cnt_d") - rule("M1_c1")
    gap = max(rule("Gat_c"), rule("Cnt_e") - rule("Cnt_d"), y0 - stripe_bottom + rule("M1_b") - strap_rise)
    bar_top = y0 - gap
    bar_bottom = bar_top - contact - 2 * rule("Cnt_d")
    bar_left, bar_right = gates[0], gates[-1] + length
    landing = contact + 2 * rule("Cnt_d")
    if bar_right - bar_left < landing:
        centre = (bar_left + bar_right) // 2
        bar_left = centre - landing // 2
        bar_left -= bar_left % grid
        bar_right = bar_left + landing
    for gate in gates:
        canvas.box("gatpoly", gate, bar_bottom, gate + length, y0 + width + rule("Gat_c"))
    canvas.box("gatpoly", bar_left, bar_bottom, bar_right, bar_top)
    contacts = canvas.cuts("cont", bar_left, bar_bottom, bar_right, bar_top, inset=rule("Cnt_d"))
    if contacts < 1:
        raise ValueError(f"{device.name}: no room for a gate contact")
    pad = rule("V1_a") + 2 * rule("V1_c1")
    strap_bottom = bar_bottom + rule("Cnt_d") - rule("M1_c1")
    strap_top = bar_top - rule("Cnt_d") + rule("M1_c1")
    if gate_column is None:
        strap = canvas.box("metal1", min(x0 - gate_reach, bar_left), strap_bottom, max(gates[-1] + length, bar_right),
                           strap_top)
    else:
        pad_left = columns[gate_column] - pad // 2
        strap = canvas.box("metal1", min(bar_left, pad_left), strap_bottom, max(bar_right, pad_left + pad), strap_top)
    if gate_below:
        centre = (gates[0] + gates[-1] + length) // 2 - pad // 2
        centre -= centre % 5
        gate_via = canvas.box("metal1", centre, strap.bottom - pad, centre + pad, strap.bottom)
    elif gate_column is not None:
        gate_via = canvas.box("metal1", pad_left, strap.bottom - pad, pad_left + pad, strap.bottom)
    else:
        middle_y = strap.center().y
        gate_via = canvas.box("metal1", x0 - gate_reach, middle_y - pad // 2, x0 - gate_reach + pad,
                              middle_y + pad // 2)
    canvas.cuts("via1", gate_via.left, gate_via.bottom, gate_via.right, gate_via.top, inset=rule("V1_c1"))
    return Transistor(active, columns[0::2], columns[1::2], stripe_top, stripe_bottom, strap, gate_via)


def substrate_tie(canvas: Canvas, box: kdb.Box):
    """A p+ substrate tie under Metal1, contacted along its length."""
    rule = canvas.kit.rule
    implant = rule("pSD_c1")
    canvas.box("psd", box.left - implant, box.bottom - implant, box.right + implant, box.top + implant)
    _tie(canvas, box)


def well_tie(canvas: Canvas, box: kdb.Box):
    """An n+ NWell tie under Metal1 in its own NWell, contacted along its length."""
    well = canvas.kit.rule("NW_e")
    canvas.box("nwell", box.left - well, box.bottom - well, box.right + well, box.top + well)
    _tie(canvas, box)


def _tie(canvas: Canvas, box: kdb.Box):
    for layer in ("activ", "metal1"):
        canvas.box(layer, box.left, box.bottom, box.right, box.top)
    canvas.cuts("cont", box.left, box.bottom, box.right, box.top, inset=canvas.kit.rule("Cnt_c"))


def substrate_ring(canvas: Canvas, inner: kdb.Box, width: int = 600) -> kdb.Box:
    """A p+ substrate tie around a box, contacted all round; returns its outer edge."""
    rule = canvas.kit.rule
    outer = inner.enlarged(width, width)
    ring = kdb.Region(outer) - kdb.Region(inner)
    for layer in ("activ", "metal1"):
        canvas.cell.shapes(canvas.index(layer)).insert(ring)
    implant = kdb.Region(outer.enlarged(rule("pSD_c"), rule("pSD_c"))) - kdb.Region(inner.enlarged(-rule("pSD_c"), -rule("pSD_c")))
    canvas.cell.shapes(canvas.index("psd")).insert(implant)
    inset = rule("Cnt_c")
    for side in (
        kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        kdb.Box(outer.left, inner.top, outer.right, outer.top),
        kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    ):
        if side.width() >= side.height():
            canvas.cuts("cont", side.left + width, side.bottom, side.right - width, side.top, inset=inset)
        else:
            canvas.cuts("cont", side.left, side.bottom + inset, side.right, side.top - inset, inset=inset)
    return outer


@dataclass
class CapacitorUnit:
    mim: kdb.Box
    bottom_tab: kdb.Box
    top_tab: kdb.Box


def capacitor(canvas: Canvas, device: Device, x0: int, y0: int, facing: int, tab_width: int = 3000) -> CapacitorUnit:
    """A MIM capacitor with both plates brought out as Metal5 tabs on one side (facing -1 down, +1 up)."""
    rule = canvas.kit.rule
    side_x, side_y = round(device.w * 1000), round(device.l * 1000)
    mim = canvas.box("mim", x0, y0, x0 + side_x, y0 + side_y)
    margin = rule("Mim_c")
    plate = canvas.box("metal5", x0 - margin, y0 - margin, x0 + side_x + margin, y0 + side_y + margin)
    canvas.box("topmetal1", x0 - 40, y0 - 40, x0 + side_x + 40, y0 + side_y + 40)

    via, enclosure = rule("TV1_a"), rule("Mim_d") + 20
    space = 2 * via
    count_x = (side_x - 2 * enclosure + space) // (via + space)
    count_y = (side_y - 2 * enclosure + space) // (via + space)
    start_x = x0 + (side_x - count_x * via - (count_x - 1) * space) // 2
    start_y = y0 + (side_y - count_y * via - (count_y - 1) * space) // 2
    start_x -= start_x % 5
    start_y -= start_y % 5
    for column in range(count_x):
        for row in range(count_y):
            x = start_x + column * (via + space)
            y = start_y + row * (via + space)
            canvas.box("vmim", x, y, x + via, y + via)

    # plate tabs, the top plate through TopMetal1 and TopVia1 onto a Metal5 island
    edge = plate.bottom if facing < 0 else plate.top
    clear = 1000
    island = 1600
    left_tab = (x0 + 1000, x0 + 1000 + tab_width)
    right_tab = (x0 + side_x - 1000 - tab_width, x0 + side_x - 1000)
    island_near = edge + facing * clear
    island_far = island_near + facing * island
    bottom_tab = canvas.box("metal5", left_tab[0], edge, left_tab[1], island_far)
    canvas.box("topmetal1", right_tab[0], y0 + (0 if facing < 0 else side_y), right_tab[1], island_far)
    top_tab = canvas.box("metal5", right_tab[0], island_near, right_tab[1], island_far)
    canvas.cuts("topvia1", right_tab[0], island_near, right_tab[1], island_far, inset=rule("TV1_d"))
    return CapacitorUnit(mim, bottom_tab, top_tab)
