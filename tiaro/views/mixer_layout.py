import klayout.db as kdb

from tiaro.circuit import Block
from tiaro.views.draw import Canvas, capacitor, substrate_ring, transistor

ROW = ["sa_ip", "sa_qp", "fa_p", "fa_n", "sa_in", "sa_qn", "sb_qp", "sb_in", "fb_p", "fb_n", "sb_ip", "sb_qn"]
LOWER_TRACKS = ["lo_ip", "lo_in", "lo_qp", "lo_qn", "rf", "bb_ip", "bb_in", "bb_qp", "bb_qn"]
UPPER_TRACKS = ["na_p", "na_n", "nb_p", "nb_n"]
LEFT_PORTS = ["rf", "lo_ip", "lo_in", "lo_qp", "lo_qn"]

# buses from the switches outward, supply nearest the capacitors
I_BUSES = ["bb_ip", "bb_in", "vss"]
Q_BUSES = ["bb_qp", "bb_qn", "vss"]

GATE_REACH = 1000
DEVICE_GAP = 1800
RING_MARGIN = 800
TRACK_WIDTH = 1000
TRACK_PITCH = 1600
BUS_WIDTH = 2000
BUS_PITCH = 3000
CAP_GAP = 1200
DROP_WIDTH = 1000
DROP_PITCH = 3000
EDGE = 2000


def _tracks(names, start, step):
    return {name: start + index * step for index, name in enumerate(names)}


def _drop(canvas: Canvas, x: int, y_from: int, y_to: int, lower: str, upper: str = "metal4"):
    """A Metal5 riser from a pad on one layer to a pad on another, both centred on x."""
    half = DROP_WIDTH // 2
    if lower != "metal5":
        canvas.via(lower, "metal5", x - half, y_from - half, x + half, y_from + half)
    canvas.box("metal5", x - half, y_from - half, x + half, y_to + half if y_to > y_from else y_to - half)
    canvas.via(upper, "metal5", x - half, y_to - half, x + half, y_to + half)


def _free_positions(count: int, start: int, blocked: list[tuple[int, int]], step: int = DROP_PITCH) -> list[int]:
    """Riser centres from start onward, in the direction of step, clear of the blocked spans."""
    positions, x = [], start
    while len(positions) < count:
        left, right = x - DROP_WIDTH // 2 - 1000, x + DROP_WIDTH // 2 + 1000
        clash = [span for span in blocked if span[0] < right and span[1] > left]
        if clash:
            if step > 0:
                x = max(span[1] for span in clash) + DROP_WIDTH // 2 + 1000
            else:
                x = min(span[0] for span in clash) - DROP_WIDTH // 2 - 1000
            x -= x % 5
            continue
        positions.append(x)
        x += step
    return positions


def draw(kit, block: Block) -> Canvas:
    canvas = Canvas(kit, block.name)

    # switch row, active bottom at y = 0
    transistors, cursor = {}, GATE_REACH
    for name in ROW:
        device = block.device(name)
        transistors[name] = transistor(canvas, device, cursor, 0, GATE_REACH)
        cursor = transistors[name].active.right + DEVICE_GAP + GATE_REACH
    geometry = kdb.Region()
    for layer in ("activ", "gatpoly", "metal1"):
        geometry += canvas.region(layer)
    ring = substrate_ring(canvas, geometry.bbox().enlarged(RING_MARGIN, RING_MARGIN))

    lower = _tracks(LOWER_TRACKS, ring.bottom - RING_MARGIN - TRACK_WIDTH // 2, -TRACK_PITCH)
    upper = _tracks(UPPER_TRACKS, ring.top + RING_MARGIN + TRACK_WIDTH // 2, TRACK_PITCH)
    row_left, row_right = ring.left, ring.right

    # stripes down to sources, up to drains, gates down to their lines
    stripe = kit.rule("Mn_a")
    for name, drawn in transistors.items():
        device = block.device(name)
        for columns, track, top in (
            (drawn.source_columns, lower[device.nets["s"]], drawn.stripe_top),
            (drawn.drain_columns, upper[device.nets["d"]], drawn.stripe_bottom),
        ):
            for column in columns:
                canvas.box("metal2", column - stripe // 2, top + (50 if track < top else -50), column + stripe // 2,
                           track + (-150 if track < top else 150))
                canvas.cut("via2", column, track)
            canvas.box("metal2", columns[0] - stripe // 2, track - 150, columns[-1] + stripe // 2, track + 150)
        gate = drawn.gate_via
        track = lower[device.nets["g"]]
        canvas.box("metal2", gate.left, gate.top, gate.right, track - 150)
        canvas.cut("via2", gate.center().x, track)

    # capacitor rows, I below the switches and Q above
    units = {"i": [], "q": []}
    for pair, positive, negative in (("i", "ip", "in"), ("q", "qp", "qn")):
        shunt = [device for device in block.devices if device.name.startswith(f"cs_{positive}")]
        across = [device for device in block.devices if device.name.startswith(f"cd_{pair}")]
        shunt_negative = [device for device in block.devices if device.name.startswith(f"cs_{negative}")]
        units[pair] = shunt + across + shunt_negative
    side = round(units["i"][0].w * 1000)
    margin = kit.rule("Mim_c")
    pitch = side + 2 * margin + CAP_GAP
    count = len(units["i"])
    span = count * pitch - CAP_GAP
    centre = (row_left + row_right) // 2
    first_x = centre - span // 2 + margin
    first_x -= first_x % 5

    tab_depth = margin + 1000 + 1600
    i_buses = _tracks(I_BUSES, lower[LOWER_TRACKS[-1]] - TRACK_WIDTH // 2 - 2000 - BUS_WIDTH // 2, -BUS_PITCH)
    q_buses = _tracks(Q_BUSES, upper[UPPER_TRACKS[-1]] + TRACK_WIDTH // 2 + 2000 + BUS_WIDTH // 2, BUS_PITCH)
    i_mim_top = i_buses[I_BUSES[-1]] - BUS_WIDTH // 2 - 1000 - tab_depth
    q_mim_bottom = q_buses[Q_BUSES[-1]] + BUS_WIDTH // 2 + 1000 + tab_depth

    blocked = []
    for pair, buses, facing in (("i", i_buses, 1), ("q", q_buses, -1)):
        for index, device in enumerate(units[pair]):
            x0 = first_x + index * pitch
            y0 = i_mim_top - side if pair == "i" else q_mim_bottom
            unit = capacitor(canvas, device, x0, y0, facing)
            for tab, net in ((unit.top_tab, device.nets["plus"]), (unit.bottom_tab, device.nets["minus"])):
                bus = buses[net]
                end = bus + BUS_WIDTH // 2 if facing > 0 else bus - BUS_WIDTH // 2
                canvas.box("metal5", tab.left, tab.bottom if facing > 0 else tab.top, tab.right, end)
                canvas.via("metal4", "metal5", tab.left, bus - BUS_WIDTH // 2, tab.right, bus + BUS_WIDTH // 2)
                blocked.append((tab.left, tab.right))

    risers = _free_positions(4, row_right + 2 * DROP_PITCH, blocked)
    supply_x = _free_positions(1, ring.left - 2 * DROP_PITCH, blocked, -DROP_PITCH)[0]
    left_edge = min(first_x - margin, supply_x - DROP_WIDTH) - EDGE - TRACK_PITCH
    right_edge = max(first_x + span, risers[-1] + DROP_WIDTH) + EDGE

    # buses and tracks run out to the pins
    for buses in (i_buses, q_buses):
        for net, y in buses.items():
            canvas.box("metal4", left_edge, y - BUS_WIDTH // 2, right_edge, y + BUS_WIDTH // 2)
    baseband = dict(zip(("bb_ip", "bb_in", "bb_qp", "bb_qn"), risers))
    for net, y in lower.items():
        start = left_edge if net in LEFT_PORTS else row_left
        end = baseband.get(net, row_right - 600) + DROP_WIDTH // 2
        canvas.box("metal3", start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)
    for net, y in upper.items():
        canvas.box("metal3", row_left, y - TRACK_WIDTH // 2, row_right - 600, y + TRACK_WIDTH // 2)

    # risers from the baseband lines to their buses, and from the substrate ring to both supply buses
    for net, x in baseband.items():
        buses = i_buses if net in i_buses else q_buses
        _drop(canvas, x, lower[net], buses[net], "metal3")
    middle = (ring.bottom + ring.top) // 2
    canvas.via("metal1", "metal5", ring.left, middle - 1000, ring.left + 600, middle + 1000)
    canvas.box("metal5", supply_x - DROP_WIDTH // 2, middle - 1000, ring.left + 600, middle + 1000)
    for buses in (i_buses, q_buses):
        _drop(canvas, supply_x, middle, buses["vss"], "metal5")

    # pins
    pin = 1000
    for net in LEFT_PORTS:
        y = lower[net]
        canvas.pin("metal3", net, left_edge, y - TRACK_WIDTH // 2, left_edge + pin, y + TRACK_WIDTH // 2)
    for net, y in list(i_buses.items()) + list(q_buses.items()):
        if net == "vss" and y == q_buses["vss"]:
            continue
        canvas.pin("metal4", net, right_edge - pin, y - BUS_WIDTH // 2, right_edge, y + BUS_WIDTH // 2)

    box = canvas.bbox()
    outline = kdb.Box(left_edge, box.bottom - EDGE // 2, right_edge, box.top + EDGE // 2)
    canvas.box("boundary", outline.left, outline.bottom, outline.right, outline.top)
    shift = kdb.Trans(-outline.left, -outline.bottom)
    canvas.cell.transform(shift)
    canvas.pins = [(net, layer, shape.transformed(shift)) for net, layer, shape in canvas.pins]
    return canvas
