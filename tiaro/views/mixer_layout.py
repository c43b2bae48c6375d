import klayout.db as kdb

from tiaro.circuit import Block
from tiaro.views.draw import Canvas, capacitor, substrate_ring, transistor

# one group per internal node, the first switch in the middle; the second switch right of each
# first switch carries a different LO phase in every group, so rf sees the four phases alike
GROUPS = [
    ("na_p", ["sa_qp", "fa_p", "sa_ip"]),
    ("na_n", ["sa_qn", "fa_n", "sa_in"]),
    ("nb_p", ["sb_qp", "fb_p", "sb_in"]),
    ("nb_n", ["sb_qn", "fb_n", "sb_ip"]),
]
ROW = [name for _, names in GROUPS for name in names]

# LO tracks below the row, no two anti-phase phases adjacent, a vss shield on either side of each
LO_TRACKS = ["lo_ip", "lo_qp", "lo_in", "lo_qn"]
UPPER_TRACKS = ["rf", "bb_ip", "bb_in", "bb_qp", "bb_qn"]
LEFT_PORTS = ["rf"] + LO_TRACKS

# buses from the switches outward, supply nearest the capacitors
I_BUSES = ["bb_ip", "bb_in", "vss"]
Q_BUSES = ["bb_qp", "bb_qn", "vss"]

DEVICE_GAP = 600
RING_MARGIN = 800
TRACK_WIDTH = 1000
TRACK_PITCH = 1600
LO_WIDTH = 300
SHIELD_WIDTH = 300
LO_SPACE = 1200
BUS_WIDTH = 2000
BUS_PITCH = 3000
CAP_GAP = 1200
DROP_WIDTH = 1000
DROP_PITCH = 3000
ROW_SETBACK = 3000
EDGE = 2000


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


def _stripe(canvas: Canvas, column: int, start: int, track: int):
    """A Metal2 stripe from a device column up to a Metal3 track, with its via."""
    half = canvas.kit.rule("Mn_a") // 2
    canvas.box("metal2", column - half, start, column + half, track + 150)
    canvas.cut("via2", column, track)


def draw(kit, block: Block) -> Canvas:
    canvas = Canvas(kit, block.name)

    # switch row, active bottom at y = 0
    transistors, cursor = {}, 0
    for name in ROW:
        device = block.device(name)
        if device.fingers % 2:
            raise ValueError(f"{device.name}: an even finger count keeps the source at both ends")
        transistors[name] = transistor(canvas, device, cursor, 0, 0, gate_below=True)
        cursor = transistors[name].active.right + DEVICE_GAP
    geometry = kdb.Region()
    for layer in ("activ", "gatpoly", "metal1"):
        geometry += canvas.region(layer)
    ring = substrate_ring(canvas, geometry.bbox().enlarged(RING_MARGIN, RING_MARGIN))
    left_edge = ring.left - ROW_SETBACK

    # tracks: internal nodes, rf and baseband above the row; LO and shields below
    internal_y = ring.top + RING_MARGIN + TRACK_WIDTH // 2
    upper = {net: internal_y + (index + 1) * TRACK_PITCH for index, net in enumerate(UPPER_TRACKS)}
    lo_pitch = LO_WIDTH // 2 + LO_SPACE + SHIELD_WIDTH + LO_SPACE + LO_WIDTH // 2
    first_lo = ring.bottom - RING_MARGIN - SHIELD_WIDTH - LO_SPACE - LO_WIDTH // 2
    lower = {net: first_lo - index * lo_pitch for index, net in enumerate(LO_TRACKS)}
    shields = [lower[net] + LO_WIDTH // 2 + LO_SPACE + SHIELD_WIDTH // 2 for net in LO_TRACKS]
    shields.append(lower[LO_TRACKS[-1]] - LO_WIDTH // 2 - LO_SPACE - SHIELD_WIDTH // 2)

    # drains up to their group's segment, sources past it to rf or a baseband line
    spans: dict[str, list[int]] = {}
    for node, names in GROUPS:
        columns = []
        for name in names:
            drawn, device = transistors[name], block.device(name)
            for column in drawn.drain_columns:
                _stripe(canvas, column, drawn.stripe_bottom - 50, internal_y)
            for column in drawn.source_columns:
                _stripe(canvas, column, drawn.stripe_bottom - 50, upper[device.nets["s"]])
            columns += drawn.drain_columns
            spans.setdefault(device.nets["s"], []).extend(drawn.source_columns)
        canvas.box("metal3", min(columns) - 600, internal_y - TRACK_WIDTH // 2, max(columns) + 600,
                   internal_y + TRACK_WIDTH // 2)

    # gates down through the whole LO band, so that every phase carries the same Metal2
    gate_drops = []
    band_bottom = lower[LO_TRACKS[-1]] - 150
    for name, drawn in transistors.items():
        gate = drawn.gate_via
        track = lower[block.device(name).nets["g"]]
        canvas.box("metal2", gate.left, gate.top, gate.right, band_bottom)
        canvas.cut("via2", gate.center().x, track)
        gate_drops.append(gate.center().x)
    lo_end = max(gate_drops) + 1000
    for net, y in lower.items():
        canvas.box("metal3", left_edge, y - LO_WIDTH // 2, lo_end, y + LO_WIDTH // 2)

    # shields tied at the ring's lower right corner
    bar = (ring.right - 600, ring.right)
    for y in shields:
        canvas.box("metal3", left_edge + 1000, y - SHIELD_WIDTH // 2, bar[1], y + SHIELD_WIDTH // 2)
    canvas.box("metal3", bar[0], shields[-1] - SHIELD_WIDTH // 2, bar[1], ring.bottom + 600)
    canvas.via("metal1", "metal3", bar[0], ring.bottom, bar[1], ring.bottom + 600)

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
    first_x = left_edge + EDGE + margin
    first_x -= first_x % 5

    tab_depth = margin + 1000 + 1600
    i_top = shields[-1] - SHIELD_WIDTH // 2 - 2000 - BUS_WIDTH // 2
    q_bottom = upper[UPPER_TRACKS[-1]] + TRACK_WIDTH // 2 + 2000 + BUS_WIDTH // 2
    i_buses = {net: i_top - index * BUS_PITCH for index, net in enumerate(I_BUSES)}
    q_buses = {net: q_bottom + index * BUS_PITCH for index, net in enumerate(Q_BUSES)}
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

    # risers right of the row: supply first, then the baseband lines
    risers = _free_positions(5, ring.right + 2 * DROP_PITCH, blocked)
    supply_x, baseband = risers[0], dict(zip(("bb_ip", "bb_in", "bb_qp", "bb_qn"), risers[1:]))
    right_edge = max(first_x + len(units["i"]) * pitch - CAP_GAP, risers[-1] + DROP_WIDTH) + EDGE

    # buses and tracks out to the pins
    for buses in (i_buses, q_buses):
        for net, y in buses.items():
            canvas.box("metal4", left_edge, y - BUS_WIDTH // 2, right_edge, y + BUS_WIDTH // 2)
    for net, y in upper.items():
        start = left_edge if net in LEFT_PORTS else min(spans[net]) - 600
        end = baseband[net] + DROP_WIDTH // 2 if net in baseband else max(spans[net]) + 600
        canvas.box("metal3", start, y - TRACK_WIDTH // 2, end, y + TRACK_WIDTH // 2)

    # risers from the baseband lines to their buses, and from the substrate ring to both supply buses
    for net, x in baseband.items():
        buses = i_buses if net in i_buses else q_buses
        _drop(canvas, x, upper[net], buses[net], "metal3")
    middle = (ring.bottom + ring.top) // 2
    canvas.via("metal1", "metal5", ring.right - 600, middle - 1000, ring.right, middle + 1000)
    canvas.box("metal5", ring.right - 600, middle - 1000, supply_x + DROP_WIDTH // 2, middle + 1000)
    for buses in (i_buses, q_buses):
        _drop(canvas, supply_x, middle, buses["vss"], "metal5")

    # pins
    pin = 1000
    canvas.pin("metal3", "rf", left_edge, upper["rf"] - TRACK_WIDTH // 2, left_edge + pin,
               upper["rf"] + TRACK_WIDTH // 2)
    for net, y in lower.items():
        canvas.pin("metal3", net, left_edge, y - LO_WIDTH // 2, left_edge + pin, y + LO_WIDTH // 2)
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
