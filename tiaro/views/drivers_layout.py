import klayout.db as kdb

from tiaro import lo
from tiaro.circuit import Block, Instance
from tiaro.views import cell_layout
from tiaro.views.divider_layout import Placed
from tiaro.views.draw import Canvas, strap_space, supply_straps

CHAIN_EDGES = {"a": "left", "y": "right"}
STRAP_WIDTH = 800


def draw(kit, block: Block) -> Canvas:
    """The chains one above the other in the Block's order, every other one mirrored so that neighbours
    share a rail; each chain's input leaves on the left edge and its output on the right edge of its own
    row, so no signal crosses another chain. A Metal2 strap per supply at each side joins the rails."""
    instances = _check(block)
    grid = cell_layout.Pitches.of(kit)
    canvas = Canvas(kit, block.name)
    sub = cell_layout.draw(kit, instances[0].block, sides=CHAIN_EDGES)
    cell = canvas.layout.create_cell(sub.cell.name)
    cell.copy_tree(sub.cell)

    rails = {net: sub.pin_shape(net) for net in ("vss", "vdd")}
    low, high = rails["vss"].center().y, rails["vdd"].center().y
    pitch = 2 * (high - low)
    margin = 2 * STRAP_WIDTH + strap_space(kit, STRAP_WIDTH) + grid.space
    placed = []
    for index, instance in enumerate(instances):
        if index % 2:
            trans = kdb.Trans(kdb.Trans.M0, kdb.Vector(margin, 2 * high + index // 2 * pitch))
        else:
            trans = kdb.Trans(margin, index // 2 * pitch)
        canvas.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))
        placed.append((instance, trans))
    width = margin + sub.bbox().width() + margin

    # full-width rails, bottom up, each a pin
    found = {}
    for instance, trans in placed:
        for net in ("vss", "vdd"):
            box = rails[net].transformed(trans)
            found[(net, box.bottom)] = kdb.Box(0, box.bottom, width, box.top)
    strips = [(net, box) for (net, _), box in sorted(found.items(), key=lambda item: item[1].bottom)]
    for net, box in strips:
        canvas.pin("metal1", net, box.left, box.bottom, box.right, box.top)
    supply_straps(canvas, strips, width, STRAP_WIDTH)

    # signal pins carried out to the edges on Metal3
    for instance, trans in placed:
        for port, side in CHAIN_EDGES.items():
            layer, box = Placed(instance, sub, trans).pin(port, side)
            net = instance.nets[port]
            if side == "left":
                canvas.box(layer, 0, box.bottom, box.right, box.top)
                canvas.pin(layer, net, 0, box.bottom, box.width(), box.top)
            else:
                canvas.box(layer, box.left, box.bottom, width, box.top)
                canvas.pin(layer, net, width - box.width(), box.bottom, width, box.top)

    box = canvas.bbox()
    canvas.box("boundary", 0, box.bottom, width, box.top)
    return canvas


def _check(block: Block) -> list[Instance]:
    if block.devices or not block.instances:
        raise ValueError(f"{block.name}: the drivers draw chain instances and no devices")
    cells = {instance.block.name for instance in block.instances}
    if len(cells) != 1:
        raise ValueError(f"{block.name}: the chains are not one cell: {sorted(cells)}")
    for instance in block.instances:
        if set(instance.nets) != set(lo.CHAIN_PORTS) or instance.nets["vdd"] != "vdd" or instance.nets["vss"] != "vss":
            raise ValueError(f"{block.name}: {instance.name} must take a, y, vdd and vss, with the supplies on theirs")
    return list(block.instances)
