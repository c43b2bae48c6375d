from dataclasses import dataclass

import klayout.db as kdb

from tiaro import lo
from tiaro.circuit import Block, Instance
from tiaro.views import cell_layout, latch_layout
from tiaro.views.draw import Canvas, strap_space, supply_straps

RESTORE_EDGES = {"p": "left", "n": "left", "nbias": "left", "dp": "right", "dn": "right"}
BIAS_EDGES = {port: "left" for port in lo.BIAS_PORTS if port not in ("vdd", "vss")}

# Metal2 columns from the latches outward; the right ones stand after the clock drops
LEFT_COLUMNS = ["s", "m", "mb", "pbias", "nref", "ckn", "vss", "ckp"]
RIGHT_COLUMNS = ["sb", "m", "mb", "s", "nref"]
# Metal3 tracks across the latches over their shared vdd rail, bottom up
BUS = ["mb", "s", "sb", "m"]
# outputs stand two pitches from each other and from their neighbours, to cut their coupling
SPREAD = 2
# the latch pins taken on each edge; nbias and pbias cross the latch in poly and are taken on the left
LATCH_LEFT = ["q", "db", "ck", "nbias", "pbias"]
LATCH_RIGHT = ["qb", "d", "ckb"]

STRAP_WIDTH = 800
# how far the upper restored output of each pair moves away from the lower on the way to the right edge
SPREAD_OUT = 1600
GAP = 400


@dataclass
class Placed:
    instance: Instance
    canvas: Canvas
    trans: kdb.Trans

    def box(self) -> kdb.Box:
        return self.canvas.bbox().transformed(self.trans)

    def pin(self, port: str, side: str) -> tuple[str, kdb.Box]:
        """The layer and box of a port's pin on the given edge of the placed cell."""
        outline = self.box()
        found = []
        for name, layer, shape in self.canvas.pins:
            shape = shape.transformed(self.trans)
            if name == port and (shape.left == outline.left if side == "left" else shape.right == outline.right):
                found.append((layer, shape))
        if len(found) != 1:
            raise ValueError(f"{self.instance.name}: no single pin {port} on the {side} edge")
        return found[0]


def draw(kit, block: Block) -> Canvas:
    """The slave over the bias cell and the master mirrored over the slave on a shared vdd rail, each with
    its restore cell to the right.

    Pins taken from a latch's edge drop to Metal2 columns in the channel on that side; the four outputs
    cross the latches on Metal3 tracks over the shared vdd rail, every output on one track of about the
    same length, and each clock crosses on Metal3 over the latch that takes it on its right edge.
    """
    instances = _check(block)
    grid = cell_layout.Pitches.of(kit)
    canvas = Canvas(kit, block.name)
    latch = latch_layout.draw(kit, instances["master"].block)
    restore = cell_layout.draw(kit, instances["restore_i"].block, sides=RESTORE_EDGES)
    bias = cell_layout.draw(kit, instances["bias"].block, sides=BIAS_EDGES)
    cells = {}
    for sub in (latch, restore, bias):
        cells[sub.cell.name] = canvas.layout.create_cell(sub.cell.name)
        cells[sub.cell.name].copy_tree(sub.cell)

    # columns, left channel after the straps
    straps = 2 * STRAP_WIDTH + strap_space(kit, STRAP_WIDTH)
    left = _offsets(LEFT_COLUMNS, grid.tight)
    x_latch = straps + max(left.values()) + grid.tight
    left_x = {net: x_latch - offset for net, offset in left.items()}
    x_right = x_latch + latch.bbox().width()
    drop_x = x_right + grid.tight
    right_x = {net: drop_x + offset for net, offset in _offsets(RIGHT_COLUMNS, grid.tight).items()}
    x_restore = max(right_x.values()) + SPREAD * grid.tight

    # rows: the slave and restore_q on their vdd rail, the master and restore_i mirrored onto it
    vdd_latch = latch.pin_shape("vdd")
    vdd_restore = restore.pin_shape("vdd")
    axis = vdd_latch.center().y
    mirror = kdb.Trans(kdb.Trans.M0, kdb.Vector(0, 2 * axis))
    shift = kdb.Trans(0, axis - vdd_restore.center().y)
    placed = {
        "slave": Placed(instances["slave"], latch, kdb.Trans(x_latch, 0)),
        "master": Placed(instances["master"], latch, kdb.Trans(x_latch, 0) * mirror),
        "restore_q": Placed(instances["restore_q"], restore, kdb.Trans(x_restore, 0) * shift),
        "restore_i": Placed(instances["restore_i"], restore, kdb.Trans(x_restore, 0) * mirror * shift),
    }
    lowest = min(item.box().bottom for item in placed.values())
    turned = bias.bbox().transformed(kdb.Trans.M0)
    placed["bias"] = Placed(instances["bias"], bias,
                            kdb.Trans(x_latch, lowest - GAP - turned.top) * kdb.Trans(kdb.Trans.M0))
    for item in placed.values():
        canvas.cell.insert(kdb.CellInstArray(cells[item.canvas.cell.name].cell_index(), item.trans))

    # supply rails and straps
    jogs = max(placed[name].box().right for name in ("restore_i", "restore_q")) + 3 * grid.tight
    width = max([item.box().right for item in placed.values()] + [jogs]) + grid.space + straps
    rails = _rails(canvas, placed, width)
    supply_straps(canvas, rails, width, STRAP_WIDTH)

    spans: dict[tuple[str, int], list[int]] = {}

    def reach(net, x, y):
        spans.setdefault((net, x), []).append(y)

    # latch pins into the columns
    drops = {}
    for name in ("slave", "master"):
        item = placed[name]
        nets = item.instance.nets
        for port in LATCH_LEFT:
            _, box = item.pin(port, "left")
            net = nets[port]
            x = left_x[net]
            _stub(canvas, grid, "metal1", box, x)
            _via(canvas, grid, "metal1", "metal2", x, box.center().y)
            reach(net, x, box.center().y)
        for port in LATCH_RIGHT:
            _, box = item.pin(port, "right")
            net = nets[port]
            x = drop_x if net in ("ckp", "ckn") else right_x[net]
            _stub(canvas, grid, "metal1", box, x)
            if net in ("ckp", "ckn"):
                _via(canvas, grid, "metal1", "metal3", x, box.center().y)
                drops[net] = box.center().y
            else:
                _via(canvas, grid, "metal1", "metal2", x, box.center().y)
                reach(net, x, box.center().y)

    # clocks across the latch that takes them on its right edge
    for net, y in drops.items():
        _track(canvas, grid, left_x[net], drop_x, y)
        _via(canvas, grid, "metal2", "metal3", left_x[net], y)
        reach(net, left_x[net], y)

    # restore inputs and the bias
    for name in ("restore_q", "restore_i"):
        item = placed[name]
        for port in ("p", "n", "nbias"):
            layer, box = item.pin(port, "left")
            net = item.instance.nets[port]
            x = right_x[net]
            _stub(canvas, grid, layer, box, x)
            _via(canvas, grid, "metal2", layer, x, box.center().y)
            reach(net, x, box.center().y)
    for port in ("ckp", "ckn", "nref", "pbias"):
        layer, box = placed["bias"].pin(port, "left")
        x = left_x[port]
        _stub(canvas, grid, layer, box, x)
        _via(canvas, grid, "metal2", layer, x, box.center().y)
        reach(port, x, box.center().y)

    # nref across the slave's tail to the restore cells
    _, box = placed["slave"].pin("nbias", "left")
    y = box.center().y
    _track(canvas, grid, left_x["nref"], right_x["nref"], y)
    for x in (left_x["nref"], right_x["nref"]):
        _via(canvas, grid, "metal2", "metal3", x, y)
        reach("nref", x, y)

    # the outputs across the latches
    bus_y = {net: axis + (2 * index - len(BUS) + 1) * SPREAD * grid.tight // 2 for index, net in enumerate(BUS)}
    for net, y in bus_y.items():
        # sb has no pin on the left; its track reaches the farthest output column all the same, so that
        # the four outputs carry about as much wire
        ends = [left_x[net], right_x[net]] if net in left_x else [right_x[net]]
        _track(canvas, grid, left_x.get(net, min(left_x[other] for other in BUS if other in left_x)), right_x[net], y)
        for x in ends:
            _via(canvas, grid, "metal2", "metal3", x, y)
            reach(net, x, y)

    # clock pins at the left edge, either side of the shared vdd rail
    for index, net in enumerate(("ckp", "ckn")):
        y = axis + (1 - 2 * index) * (vdd_latch.height() // 2 + grid.tight)
        canvas.pin("metal3", net, 0, y - grid.wire // 2, left_x[net] + grid.overhang, y + grid.wire // 2)
        _via(canvas, grid, "metal2", "metal3", left_x[net], y)
        reach(net, left_x[net], y)

    # the shield between the clocks, on the vss rails of the rows
    for _, rail in rails[1::2]:
        _via(canvas, grid, "metal1", "metal2", left_x["vss"], rail.center().y)
        reach("vss", left_x["vss"], rail.center().y)

    # columns
    for (net, x), ys in spans.items():
        low, high = min(ys) - grid.overhang, max(ys) + grid.overhang
        if high - low < grid.shortest:
            low = _grid((low + high - grid.shortest) // 2)
            high = low + grid.shortest
        canvas.box("metal2", x - grid.wire // 2, low, x + grid.wire // 2, high)

    # outputs out to the right edge, each pair spread apart by a Metal2 jog past the restore cell
    for name in ("restore_i", "restore_q"):
        item = placed[name]
        pair = {port: item.pin(port, "right") for port in ("dp", "dn")}
        upper = max(pair, key=lambda port: pair[port][1].center().y)
        for port, (layer, box) in pair.items():
            y, half, start = box.center().y, box.height() // 2, box.left
            if port == upper:
                # the upper one moves up, away from the bias cell that may reach under the lower row
                x = box.right + grid.tight
                _track(canvas, grid, box.left + grid.overhang, x, y)
                _via(canvas, grid, "metal2", "metal3", x, y)
                _via(canvas, grid, "metal2", "metal3", x, y + SPREAD_OUT)
                canvas.box("metal2", x - grid.wire // 2, y, x + grid.wire // 2, y + SPREAD_OUT)
                y, start = y + SPREAD_OUT, x - grid.overhang
            canvas.box(layer, start, y - half, width, y + half)
            canvas.pin(layer, item.instance.nets[port], width - box.width(), y - half, width, y + half)

    # labels
    for net in ("m", "mb", "s", "sb"):
        canvas.label("metal3", net, _grid((x_latch + x_right) // 2), bus_y[net])
    for net in ("nref", "pbias"):
        ys = spans[(net, left_x[net])]
        canvas.label("metal2", net, left_x[net], _grid((min(ys) + max(ys)) // 2))
    layer, box = placed["bias"].pin("pref", "left")
    canvas.box(layer, box.left, box.bottom, box.right, box.top)
    canvas.label(layer, "pref", _grid(box.center().x), _grid(box.center().y))

    box = canvas.bbox()
    canvas.box("boundary", 0, box.bottom, width, box.top)
    return canvas


def _offsets(names: list[str], pitch: int) -> dict[str, int]:
    """Each column's distance from the latch edge, outputs SPREAD pitches from their neighbours."""
    found, offset, previous = {}, 0, None
    for net in names:
        wide = net in BUS or previous in BUS
        offset += (SPREAD if wide else 1) * pitch
        found[net], previous = offset, net
    return found


def _grid(value: int) -> int:
    return value - value % 5


def _check(block: Block) -> dict[str, Instance]:
    wanted = {"master", "slave", "restore_i", "restore_q", "bias"}
    if block.devices or {instance.name for instance in block.instances} != wanted:
        raise ValueError(f"{block.name}: the divider draws the instances {sorted(wanted)} and no devices")
    instances = {instance.name: instance for instance in block.instances}
    for name, nets in (("master", lo.LATCHES["m"]), ("slave", lo.LATCHES["s"]),
                       ("restore_i", lo.RESTORES["i"]), ("restore_q", lo.RESTORES["q"])):
        for port, net in nets.items():
            if instances[name].nets[port] != net:
                raise ValueError(f"{block.name}: {name}.{port} is on {instances[name].nets[port]}, not {net}")
    if instances["master"].block.name != instances["slave"].block.name:
        raise ValueError(f"{block.name}: master and slave are not one latch cell")
    return instances


def _stub(canvas: Canvas, grid: cell_layout.Pitches, layer: str, box: kdb.Box, x: int):
    """A wire of the pin's height from the pin to x."""
    end = x + grid.overhang if x > box.right else x - grid.overhang
    canvas.box(layer, box.left if x > box.right else box.right, box.bottom, end, box.top)


def _via(canvas: Canvas, grid: cell_layout.Pitches, lower: str, upper: str, x: int, y: int):
    """One cut between each pair of metals; each pad is long along its metal's direction (Metal2 and Metal4
    vertical, the others horizontal), and a pad between the ends is long enough for the least area."""
    rule, metals = canvas.kit.rule, canvas.kit.metals
    first, last = metals.index(lower), metals.index(upper)
    cut = rule("Vn_a")
    for position in range(first, last + 1):
        metal = metals[position]
        side, end = (rule("V1_c"), rule("V1_c1")) if metal == "metal1" else (rule("Vn_c"), rule("Vn_c1"))
        across, along = cut + 2 * side, cut + 2 * end
        if first < position < last:
            along = max(along, -(-round(canvas.kit.rules["Mn_d"] * 1e6) // across))
        along += -along % 10
        if metal in ("metal2", "metal4"):
            canvas.box(metal, x - across // 2, y - along // 2, x + across // 2, y + along // 2)
        else:
            canvas.box(metal, x - along // 2, y - across // 2, x + along // 2, y + across // 2)
        if position > first:
            canvas.cut(canvas.kit.cuts[metal], x, y)


def _track(canvas: Canvas, grid: cell_layout.Pitches, first: int, second: int, y: int):
    low, high = sorted((first, second))
    canvas.box("metal3", low - grid.overhang, y - grid.wire // 2, high + grid.overhang, y + grid.wire // 2)


def _rails(canvas: Canvas, placed: dict[str, Placed], width: int) -> list[tuple[str, kdb.Box]]:
    """Full-width Metal1 rails with their pins, bottom up: vdd under the bias cell, vss of the bias cell and
    the slave's row, the shared vdd and the master's vss. The vss rails run at the row's outermost cell
    rail, and the other cell's rail is joined to it over that cell's width, outside the cell; the bias
    cell's vss is joined to the row's across the gap."""
    def rail(name, net):
        item = placed[name]
        return next(shape.transformed(item.trans) for port, _, shape in item.canvas.pins if port == net)

    lower = sorted((rail("slave", "vss"), rail("restore_q", "vss")), key=lambda box: box.bottom)
    upper = sorted((rail("master", "vss"), rail("restore_i", "vss")), key=lambda box: -box.top)
    groups = [
        ("vdd", rail("bias", "vdd"), []),
        ("vss", lower[0], lower[1:]),
        ("vdd", rail("slave", "vdd"), [rail("restore_q", "vdd")]),
        ("vss", upper[0], upper[1:]),
    ]
    found = []
    for net, own, others in groups:
        canvas.pin("metal1", net, 0, own.bottom, width, own.top)
        found.append((net, kdb.Box(0, own.bottom, width, own.top)))
        for other in others:
            if other.bottom != own.bottom or other.top != own.top:
                canvas.box("metal1", other.left, min(other.bottom, own.bottom), other.right, max(other.top, own.top))
    bias = rail("bias", "vss")
    canvas.box("metal1", 0, bias.bottom, width, found[1][1].bottom)
    return found
