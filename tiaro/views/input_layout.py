from tiaro.circuit import Block
from tiaro.views.draw import Canvas, capacitor

# the first capacitor above the second, each with its tabs on its outer side, so that no line
# passes under a plate
PLATE_GAP = 1000
TAB_WIDTH = 2500
PIN_LENGTH = 1000


def draw(kit, block: Block) -> Canvas:
    """Two MIM capacitors, each plate brought down to a Metal3 pin: bottom plates on the left edge,
    top plates on the right.
    """
    if block.instances or len(block.devices) != 2 or not all(device.is_capacitor for device in block.devices):
        raise ValueError(f"{block.name}: the input cell draws two capacitors and nothing else")
    nets = [net for device in block.devices for net in device.nets.values()]
    if sorted(nets) != sorted(block.ports):
        raise ValueError(f"{block.name}: each port must be on one plate, not {nets}")
    canvas = Canvas(kit, block.name)
    margin = kit.rule("Mim_c")

    # capacitors, plates apart by the gap
    upper, lower = block.devices
    lower_side = round(lower.l * 1000)
    units = [
        (upper, capacitor(canvas, upper, 0, lower_side + 2 * margin + PLATE_GAP, 1, TAB_WIDTH)),
        (lower, capacitor(canvas, lower, 0, 0, -1, TAB_WIDTH)),
    ]
    plates = canvas.region("metal5").merged().bbox()
    left, right = plates.left, plates.right

    # tabs down to Metal3 and out to the edges
    for device, unit in units:
        island = unit.top_tab
        for tab, net, side in ((unit.bottom_tab, device.nets["minus"], "left"),
                               (unit.top_tab, device.nets["plus"], "right")):
            canvas.via("metal3", "metal5", tab.left, island.bottom, tab.right, island.top)
            if side == "left":
                canvas.box("metal3", left, island.bottom, tab.right, island.top)
                canvas.pin("metal3", net, left, island.bottom, left + PIN_LENGTH, island.top)
            else:
                canvas.box("metal3", tab.left, island.bottom, right, island.top)
                canvas.pin("metal3", net, right - PIN_LENGTH, island.bottom, right, island.top)

    return canvas.close()
