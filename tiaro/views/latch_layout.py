from dataclasses import dataclass

import klayout.db as kdb

from tiaro.circuit import Block, Device
from tiaro.views.draw import Canvas, finger_width, stripe_half, substrate_tie, well_tie

# drain, gate and source of each device; the q half is drawn left of the axis and mirrored
NETS = {
    "ntail": ("tail", "nbias", "vss"),
    "nck": ("t", "ck", "tail"),
    "nckb": ("h", "ckb", "tail"),
    "nd": ("q", "db", "t"),
    "ndb": ("qb", "d", "t"),
    "nh": ("q", "qb", "h"),
    "nhb": ("qb", "q", "h"),
    "pl": ("q", "pbias", "vdd"),
    "plb": ("qb", "pbias", "vdd"),
}
PORTS = {"d", "db", "ck", "ckb", "q", "qb", "nbias", "pbias", "vdd", "vss"}
PAIRS = [("nck", "nckb"), ("nd", "ndb"), ("nh", "nhb"), ("pl", "plb")]
MIRRORED = {"q": "qb", "db": "d", "ck": "ckb", "nbias": "nbias", "pbias": "pbias"}

RAIL_WIDTH = 600
TRACK_WIDTH = 210
PIN_LENGTH = 400
GRID = 5


@dataclass(frozen=True)
class Fingers:
    """A multi-finger MOSFET, in nm from the lower left corner of its active."""

    count: int
    width: int
    length: int
    span: int
    columns: tuple[int, ...]
    gates: tuple[int, ...]
    landing: int
    pad_bottom: int | None
    contact_bottom: int
    rows: int
    stripe: tuple[int, int]

    @property
    def pitch(self) -> int:
        return self.columns[1] - self.columns[0]


@dataclass
class Drawn:
    fingers: Fingers
    left: int
    bottom: int
    bars: list[kdb.Box]
    nets: list[str]

    @property
    def bar(self) -> kdb.Box:
        return self.bars[0]

    @property
    def right(self) -> int:
        return self.left + self.fingers.span

    @property
    def top(self) -> int:
        return self.bottom + self.fingers.width

    @property
    def stripe_bottom(self) -> int:
        return self.bottom + self.fingers.stripe[0]

    @property
    def stripe_top(self) -> int:
        return self.bottom + self.fingers.stripe[1]

    def columns(self, net: str) -> list[int]:
        return [self.left + x for x, name in zip(self.fingers.columns, self.nets) if name == net]


def _snap(value: int) -> int:
    return value - value % GRID


def _fingers(kit, device: Device) -> Fingers:
    rule = kit.rule
    width, length = finger_width(device), round(device.l * 1000)
    contact, space, inside = rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_c")
    landing = contact + 2 * inside
    narrow = width < landing
    clear = max(rule("Cnt_f"), inside + rule("Gat_d")) if narrow else rule("Cnt_f")
    end, middle = inside + contact + clear, 2 * clear + contact
    count = device.fingers
    span = 2 * end + count * length + (count - 1) * middle
    gates = tuple(end + index * (length + middle) for index in range(count))
    columns = (inside + contact // 2, *(gate + length + middle // 2 for gate in gates[:-1]),
               span - inside - contact // 2)
    if narrow:
        pad_bottom = _snap((width - landing) // 2)
        rows, contact_bottom = 1, pad_bottom + inside
    else:
        pad_bottom = None
        rows = (width - 2 * inside + space) // (contact + space)
        contact_bottom = _snap((width - rows * contact - (rows - 1) * space) // 2)
    height = rows * contact + (rows - 1) * space
    stripe = (contact_bottom - rule("M1_c1"), contact_bottom + height + rule("M1_c1"))
    return Fingers(count, width, length, span, columns, gates, landing, pad_bottom, contact_bottom, rows, stripe)


def _device(canvas: Canvas, fingers: Fingers, left: int, bottom: int, bar_above: bool, nets: list[str],
            groups: list[range] | None = None) -> Drawn:
    """Active, gates joined by bare poly bars above or below (one per group of gates), contacts and a
    Metal1 stripe per column."""
    rule = canvas.kit.rule
    top = bottom + fingers.width
    canvas.box("activ", left, bottom, left + fingers.span, top)
    contact, half = rule("Cnt_a"), stripe_half(canvas.kit)
    for x in fingers.columns:
        if fingers.pad_bottom is not None:
            canvas.box("activ", left + x - fingers.landing // 2, bottom + fingers.pad_bottom,
                       left + x + fingers.landing // 2, bottom + fingers.pad_bottom + fingers.landing)
        for row in range(fingers.rows):
            y = bottom + fingers.contact_bottom + row * (contact + rule("Cnt_b"))
            canvas.box("cont", left + x - contact // 2, y, left + x + contact // 2, y + contact)
        canvas.box("metal1", left + x - half, bottom + fingers.stripe[0], left + x + half, bottom + fingers.stripe[1])

    gap, thickness = rule("Gat_c"), rule("Gat_a")
    bars = []
    for group in groups or [range(fingers.count)]:
        first = left + fingers.gates[group[0]]
        last = left + fingers.gates[group[-1]] + fingers.length
        if bar_above:
            bars.append(canvas.box("gatpoly", first, top + gap, last, top + gap + thickness))
        else:
            bars.append(canvas.box("gatpoly", first, bottom - gap - thickness, last, bottom - gap))
    for gate in fingers.gates:
        if bar_above:
            canvas.box("gatpoly", left + gate, bottom - gap, left + gate + fingers.length, top + gap + thickness)
        else:
            canvas.box("gatpoly", left + gate, bottom - gap - thickness, left + gate + fingers.length, top + gap)
    return Drawn(fingers, left, bottom, bars, nets)


def _pad(canvas: Canvas, x: int, y: int, metal: int) -> kdb.Box:
    """A poly landing with one contact and a square of Metal1 over it."""
    rule = canvas.kit.rule
    poly = rule("Cnt_a") // 2 + rule("Cnt_d")
    canvas.box("gatpoly", x - poly, y - poly, x + poly, y + poly)
    canvas.cut("cont", x, y)
    return canvas.box("metal1", x - metal // 2, y - metal // 2, x + metal // 2, y + metal // 2)


def _end_pad(canvas: Canvas, drawn: Drawn, side: int) -> kdb.Box:
    """A gate contact beyond the active's left (side -1) or right end, on the bar extended to it."""
    rule = canvas.kit.rule
    metal = rule("Cnt_a") + 2 * rule("M1_c1")
    reach = stripe_half(canvas.kit) - (rule("Cnt_c") + rule("Cnt_a") // 2) + rule("M1_b") + metal // 2
    x = drawn.left - reach if side < 0 else drawn.right + reach
    y = drawn.bar.center().y
    canvas.box("gatpoly", x, drawn.bar.bottom, drawn.bar.left if side < 0 else drawn.bar.right, drawn.bar.top)
    return _pad(canvas, x, y, metal)


def _check(kit, block: Block) -> dict[str, Device]:
    if block.instances:
        raise ValueError(f"{block.name}: a latch cell draws devices only, not instances")
    if set(block.ports) != PORTS or len(block.ports) != len(PORTS):
        raise ValueError(f"{block.name}: ports {block.ports} are not the latch's {sorted(PORTS)}")
    devices = {device.name: device for device in block.devices}
    if set(devices) != set(NETS):
        raise ValueError(f"{block.name}: devices {sorted(devices)} are not the latch's {sorted(NETS)}")
    for name, (drain, gate, source) in NETS.items():
        device = devices[name]
        pmos = name.startswith("p")
        model, bulk = (kit.pmos, "vdd") if pmos else (kit.nmos, "vss")
        if device.model != model:
            raise ValueError(f"{block.name}: {name} is a {device.model}, not a {model}")
        if device.nets != {"d": drain, "g": gate, "s": source, "b": bulk}:
            raise ValueError(f"{block.name}: {name} is on {device.nets}, not d={drain} g={gate} s={source} b={bulk}")
        width, length = finger_width(device), round(device.l * 1000)
        if width < kit.rule("Act_a") or length < kit.rule("Gat_a"):
            raise ValueError(f"{block.name}: {name} has fingers of {width / 1000:g} x {device.l:g} um, below the "
                             f"kit's {kit.rule('Act_a') / 1000:g} x {kit.rule('Gat_a') / 1000:g} um")
        if length % (2 * GRID):
            raise ValueError(f"{block.name}: {name} has l = {device.l:g} um, not a multiple of 10 nm, so it cannot "
                             f"be centred on the {GRID} nm grid")
    for left, right in PAIRS:
        one, other = devices[left], devices[right]
        if (one.w, one.l, one.fingers) != (other.w, other.l, other.fingers):
            raise ValueError(f"{block.name}: {left} and {right} differ in size, so the halves cannot mirror")
    return devices


def _nets(device: Device, drain_first: bool = False) -> list[str]:
    first, second = ("d", "s") if drain_first else ("s", "d")
    return [device.nets[first if index % 2 == 0 else second] for index in range(device.fingers + 1)]


def _hold(kit, device: Device) -> tuple[Fingers, list[str]]:
    """The hold pair as one active of twice its fingers, the shared h column on the axis."""
    doubled = Device("hold", device.model, 2 * device.w, device.l, 2 * device.fingers, device.nets)
    fingers = _fingers(kit, doubled)
    count = device.fingers
    nets = [("h" if (count - index) % 2 == 0 else "q") for index in range(count)] + ["h"]
    nets += [("h" if (index - count) % 2 == 0 else "qb") for index in range(count + 1, 2 * count + 1)]
    return fingers, nets


def _tail_rows(kit, device: Device, core_half: int) -> list[Fingers]:
    """One row if it is no wider than the core, else two, the lower one holding the odd finger."""
    single = _fingers(kit, device)
    if single.span // 2 + _pad_reach(kit) <= core_half or device.fingers < 2:
        return [single]
    lower = (device.fingers + 1) // 2
    rows = []
    for count in (lower, device.fingers - lower):
        part = Device(device.name, device.model, device.w * count / device.fingers, device.l, count, device.nets)
        rows.append(_fingers(kit, part))
    return rows


def _pad_reach(kit) -> int:
    rule = kit.rule
    metal = rule("Cnt_a") + 2 * rule("M1_c1")
    reach = stripe_half(kit) - (rule("Cnt_c") + rule("Cnt_a") // 2) + rule("M1_b") + metal // 2
    return reach + rule("Cnt_a") // 2 + rule("Cnt_d")


def draw(kit, block: Block) -> Canvas:
    """The latch of the LO divider, its q half (nd, nh, pl and nck) left of a vertical axis and its qb half
    mirrored on the right, the tail centred below.

    Pins, all in Metal1: q, db and ck on the left edge and their mirror images qb, d and ckb on the right;
    nbias at the tail's gates and pbias at the loads' gates on both edges; vdd and vss as full-width rails at
    the bottom and top.
    """
    devices = _check(kit, block)
    rule = kit.rule
    half = stripe_half(kit)
    space = rule("M1_b")
    via_half = rule("V1_a") // 2 + rule("V1_c1")
    via_pad = 2 * via_half + 2 * GRID
    poly_half = rule("Cnt_a") // 2 + rule("Cnt_d")
    track = TRACK_WIDTH // 2
    bar_half = rule("M1_a") // 2
    wire = rule("Mn_a") // 2
    pad_drop = rule("Gat_c") + rule("Gat_a") // 2 + (rule("Cnt_a") + 2 * rule("M1_c1")) // 2
    canvas = Canvas(kit, block.name)
    left_half = Canvas(kit, f"{block.name}_half")

    # shapes before placement
    clock, data, load = (_fingers(kit, devices[name]) for name in ("nck", "nd", "pl"))
    hold, hold_nets = _hold(kit, devices["nh"])
    hold_left = -hold.span // 2
    risers = sorted(-(hold_left + x) for x, net in zip(hold.columns, hold_nets) if net == "q")
    inner = risers[0]

    # hold gate contacts, clear of every q riser in Metal1 and of the q link in Metal2
    riser_clear = half + space + via_pad // 2
    reach = inner + via_half + rule("Mn_b") + wire
    while any(abs(reach - riser) < riser_clear for riser in risers):
        reach += GRID

    # data pair left of the hold, its rising drains and last gate clear of the hold's contact
    data_nets = _nets(devices["nd"])
    rising = [x for x, net in zip(data.columns, data_nets) if net == "q"]
    data_left = _snap(min(hold_left - rule("Act_b") - data.span,
                          -reach - riser_clear - max(rising),
                          -reach - poly_half - rule("Gat_b") - (data.gates[-1] + data.length)))
    load_left = data_left if load.pitch == data.pitch else _snap(data_left + (data.span - load.span) // 2)
    clock_left = _snap(-rule("Act_b") // 2 - clock.span)
    core_half = max(-data_left, -load_left, -clock_left) + _pad_reach(kit)
    tail_rows = _tail_rows(kit, devices["ntail"], core_half)

    # tail rows up from the vss rail, two rows facing one gate bar
    rail_top = RAIL_WIDTH
    bottom = rail_top + rule("pSD_j") + rule("pSD_c1")
    tail_left = _snap(-tail_rows[0].span // 2)
    tail_drawn = []
    for index, fingers in enumerate(tail_rows):
        nets = _nets(Device("part", kit.nmos, 1, 1, fingers.count, devices["ntail"].nets))
        tail_drawn.append(_device(canvas, fingers, tail_left, bottom, index == 0, nets))
        bottom = tail_drawn[-1].top + 2 * rule("Gat_c") + rule("Gat_a")
    nbias_pads = [_end_pad(canvas, tail_drawn[0], side) for side in (-1, 1)]
    if len(tail_drawn) > 1 and tail_drawn[1].right < tail_drawn[0].right:
        extra = tail_drawn[1].bar
        canvas.box("gatpoly", extra.left, extra.bottom, tail_drawn[0].bar.right, extra.top)

    # tail collector over the rows, under the clock pair's sources
    clock_nets = _nets(devices["nck"])
    clock_sources = [clock_left + x for x, net in zip(clock.columns, clock_nets) if net == "tail"]
    clock_sources += [-x for x in clock_sources]
    tail_columns = [x for item in tail_drawn for x in item.columns("tail")]
    reach_left = min(tail_columns + clock_sources) - half
    reach_right = max(tail_columns + clock_sources) + half
    collector_bottom = max(item.stripe_top for item in tail_drawn) + space
    if reach_left < nbias_pads[0].right + space or reach_right > nbias_pads[1].left - space:
        collector_bottom = max(collector_bottom, nbias_pads[0].top + space)
    collector = canvas.box("metal1", reach_left, collector_bottom, reach_right, collector_bottom + TRACK_WIDTH)
    for item in tail_drawn:
        for x in item.columns("tail"):
            canvas.box("metal1", x - half, tail_drawn[0].stripe_bottom, x + half, collector.bottom)
        for x in item.columns("vss"):
            canvas.box("metal1", x - half, rail_top, x + half, item.stripe_top)

    # clock pair, gates below, sources down to the collector
    clock_drawn = _device(left_half, clock, clock_left, collector.top + space + pad_drop, False, clock_nets)
    ck_pad = _end_pad(left_half, clock_drawn, -1)
    for x in clock_drawn.columns("tail"):
        left_half.box("metal1", x - half, collector.top, x + half, clock_drawn.stripe_top)

    # h in Metal2 just over the clock pair, t in Metal1 above it
    h_y = clock_drawn.stripe_top + wire
    h_pad_top = h_y + via_half
    t_y = max(h_pad_top, clock_drawn.stripe_top) + space + track

    # data row: nd and the hold with their tops aligned, which keeps the q wiring shortest
    hold_lowest = min(hold.stripe[0], hold.stripe[1] - 2 * via_half)
    top = t_y + track + space + max(data.width - data.stripe[0], hold.width - hold_lowest)
    t_columns = [data_left + x for x, net in zip(data.columns, data_nets) if net == "t"]
    t_columns += [clock_left + x for x, net in zip(clock.columns, clock_nets) if net == "t"]
    t_left = min(t_columns) - half
    db_right = data_left - _pad_reach(kit) + poly_half + pad_drop - rule("Gat_c") - rule("Gat_a") // 2
    if t_left < db_right + space:
        top = max(top, t_y + track + space + pad_drop + data.width)
    data_drawn = _device(left_half, data, data_left, top - data.width, False, data_nets)
    db_pad = _end_pad(left_half, data_drawn, -1)
    count = devices["nh"].fingers
    hold_drawn = _device(canvas, hold, hold_left, top - hold.width, True, hold_nets,
                         [range(count), range(count, 2 * count)])

    # t track and its drops
    canvas.box("metal1", t_left, t_y - track, -t_left, t_y + track)
    for x in data_drawn.columns("t"):
        left_half.box("metal1", x - half, t_y, x + half, data_drawn.stripe_top)
    for x in clock_drawn.columns("t"):
        canvas.box("metal1", x - half, clock_drawn.stripe_bottom, x + half, t_y)

    # h: the hold's sources drop in Metal2 through the t track to the right half of the clock pair
    h_columns = hold_drawn.columns("h")
    lowest = hold_drawn.bottom + hold_lowest
    for x in h_columns:
        canvas.box("metal1", x - half, lowest, x + half, hold_drawn.stripe_top)
        canvas.cut("via1", x, lowest + via_half)
        canvas.box("metal2", x - wire, h_y - wire, x + wire, lowest + 2 * via_half)
    clock_h = [-x for x in clock_drawn.columns("t")]
    for x in clock_h:
        canvas.box("metal1", x - half, clock_drawn.stripe_bottom, x + half, h_pad_top)
        canvas.cut("via1", x, h_y)
    canvas.box("metal2", min(h_columns) - wire, h_y - wire, max(clock_h) + via_half, h_y + wire)

    # hold gate contacts on the bars
    pad_y = hold_drawn.bar.bottom + via_pad // 2
    bar_y = pad_y + via_pad // 2 + space + bar_half
    for side, bar in ((-1, hold_drawn.bars[0]), (1, hold_drawn.bars[1])):
        x = side * reach
        canvas.box("gatpoly", min(x, bar.left), bar.bottom, max(x, bar.right), bar.top)
        _pad(canvas, x, pad_y, via_pad)
        canvas.cut("via1", x, pad_y)

    # q risers of the hold, nd's drains and the q bar between them
    for x in hold_drawn.columns("q"):
        rise = bar_y + (via_half if x == -inner else bar_half)
        left_half.box("metal1", x - half, hold_drawn.stripe_bottom, x + half, rise)
    for x in data_drawn.columns("q"):
        left_half.box("metal1", x - half, data_drawn.stripe_bottom, x + half, bar_y + bar_half)
    q_left = min(data_drawn.columns("q")) - half
    left_half.box("metal1", q_left, bar_y - bar_half, -inner + half, bar_y + bar_half)

    # cross-coupling: q reaches nhb's gate in Metal2 at the contacts, qb reaches nh's gate above it
    canvas.cut("via1", -inner, pad_y)
    canvas.box("metal2", -inner - via_half, pad_y - wire, reach + via_half, pad_y + wire)
    canvas.cut("via1", inner, bar_y)
    canvas.box("metal2", -reach - wire, bar_y - wire, inner + via_half, bar_y + wire)
    canvas.box("metal2", -reach - wire, pad_y - via_half, -reach + wire, bar_y + wire)

    # loads over the data pair, gates above on one bar across the axis
    load_bottom = bar_y + bar_half + space - load.stripe[0]
    load_nets = _nets(devices["pl"])
    load_drawn = _device(left_half, load, load_left, load_bottom, True, load_nets)
    pbias_pad = _end_pad(left_half, load_drawn, -1)
    canvas.box("gatpoly", load_drawn.bar.right, load_drawn.bar.bottom, -load_drawn.bar.right, load_drawn.bar.top)
    for x in load_drawn.columns("q"):
        left_half.box("metal1", x - half, bar_y - bar_half, x + half, load_drawn.stripe_top)
    implant = max(rule("pSD_c"), rule("pSD_i"))
    load_low = load_bottom + min(0, load.pad_bottom or 0)
    load_high = load_drawn.top + max(0, (load.pad_bottom or 0) + load.landing - load.width)
    vdd_bottom = max(pbias_pad.top + rule("M1_e"), load_high + implant + rule("pSD_d1"))
    for x in load_drawn.columns("vdd"):
        left_half.box("metal1", x - half, load_drawn.stripe_bottom, x + half, vdd_bottom)

    # both halves
    canvas.paste(left_half, kdb.Trans())
    canvas.paste(left_half, kdb.Trans(kdb.Trans.M90, 0, 0))

    # edges, and the wires out to the pins
    box = canvas.bbox()
    edge = max(-box.left, box.right)
    edge += -edge % GRID
    strips = {"q": kdb.Box(q_left, bar_y - bar_half, q_left, bar_y + bar_half), "db": db_pad, "ck": ck_pad,
              "pbias": pbias_pad, "nbias": nbias_pads[0]}
    area = round(kit.rules["M1_d"] * 1e6)
    for net, strip in strips.items():
        # a pad at the edge grows in height to the least Metal1 area
        length = min(PIN_LENGTH, edge + strip.right)
        grow = max(0, -(-area // (edge + strip.right)) - strip.height())
        grow = -(-grow // (2 * GRID)) * GRID
        bottom, top = strip.bottom - grow, strip.top + grow
        for sign, name in ((-1, net), (1, MIRRORED[net])):
            inner_x = strip.left if sign < 0 else -strip.left
            canvas.box("metal1", sign * edge, bottom, inner_x, top)
            start = sign * edge - (length if sign > 0 else 0)
            canvas.pin("metal1", name, start, bottom, start + length, top)

    # rails over their ties, the loads' NWell and pSD
    vss = kdb.Box(-edge, 0, edge, rail_top)
    vdd = kdb.Box(-edge, vdd_bottom, edge, vdd_bottom + RAIL_WIDTH)
    inset = rule("pSD_c1")
    substrate_tie(canvas, kdb.Box(vss.left + inset, vss.bottom, vss.right - inset, vss.top))
    inset = rule("NW_e")
    well_tie(canvas, kdb.Box(vdd.left + inset, vdd.bottom, vdd.right - inset, vdd.top))
    canvas.box("nwell", -edge, load_low - rule("NW_c"), edge, vdd.top + inset)
    canvas.box("psd", load_left - implant, load_low - implant, -load_left + implant, load_high + implant)
    for net, rail in (("vss", vss), ("vdd", vdd)):
        canvas.pin("metal1", net, rail.left, rail.bottom, rail.right, rail.top)

    return canvas.close()
