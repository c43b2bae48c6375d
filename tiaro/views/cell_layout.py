import math
from collections.abc import Collection
from dataclasses import dataclass, field

import klayout.db as kdb

from tiaro.circuit import MOS_TERMINALS, Block, Device
from tiaro.views.draw import Canvas, Transistor, finger_width, stripe_half, substrate_tie, transistor, well_tie

LOWER, UPPER = "lower", "upper"
RAIL_WIDTH = 600


@dataclass
class Stub:
    """A Metal2 drop from a source, drain or gate via in a row to its net's track."""

    net: str
    x: int
    side: str
    end: int


@dataclass(eq=False)
class Route:
    """One Metal3 track and the drops that reach it."""

    key: str
    net: str
    stubs: list[Stub]
    taps: list[int] = field(default_factory=list)
    rail: str | None = None
    left: int = 0
    right: int = 0
    y: int = 0


@dataclass(frozen=True)
class Pitches:
    wire: int
    space: int
    overhang: int
    drop: int
    tight: int
    shortest: int
    device_gap: int
    gate_reach: int
    outside_gap: int

    @classmethod
    def of(cls, kit) -> "Pitches":
        rule = kit.rule
        wire, space = rule("Mn_a"), rule("Mn_b")
        overhang = rule("Vn_a") // 2 + rule("Vn_c1")
        shortest = math.ceil(round(kit.rules["Mn_d"] * 1e6) / wire / 10) * 10
        # a gate via left of the device: its drop one drop pitch left of the first column
        first_column = rule("Cnt_c") + rule("Cnt_a") // 2
        pad = rule("V1_a") + 2 * rule("V1_c1")
        gate_reach = (wire + space) - first_column + pad // 2
        return cls(wire, space, overhang, wire + space, 2 * overhang + space, shortest, rule("Act_b"),
                   gate_reach, gate_reach + rule("M1_b") - rule("Act_b"))


def draw(kit, block: Block, sides: dict[str, str] | None = None, labels: Collection[str] = ()) -> Canvas:
    """A row of NMOS on the lower rail and a row of PMOS on the upper one, in the Block's order, each net
    on a Metal3 track between the rows; signal ports end on the left or right edge (sides, else the
    nearer one). Each internal net in labels gets a text label, no pin, on its longest track.
    """
    rails = _check(kit, block)
    pitches = Pitches.of(kit)
    sides = sides or {}
    unknown = sorted(set(sides) - set(block.ports))
    if unknown or any(side not in ("left", "right") for side in sides.values()):
        raise ValueError(f"{block.name}: sides must map ports to left or right, not {sides}")
    unlabelled = sorted(set(labels) & (set(block.ports) | set(rails.values())))
    if unlabelled:
        raise ValueError(f"{block.name}: ports and rails have pins, not labels: {unlabelled}")

    # devices, the upper row apart until the channel's height is known
    canvas = Canvas(kit, block.name)
    upper = Canvas(kit, f"{block.name}_upper")
    drawn = _place(kit, block, rails, pitches, canvas, upper)
    stubs, straps = _stubs(block, rails, drawn)

    # routes, risers to the rails and jogs between split tracks
    routes = _routes(stubs, rails)
    edges = _split_cycles(routes, pitches)
    occupied = [stub.x for stub in stubs]
    for route in routes.values():
        if route.rail is not None:
            route.taps.append(_free_x(_middle(route.stubs), occupied, pitches))
    for key, route in routes.items():
        if key.endswith("@upper") and route.rail is None:
            lower = routes[key.replace("@upper", "@lower")]
            x = _free_x(_middle(route.stubs + lower.stubs), occupied, pitches)
            route.taps.append(x)
            lower.taps.append(x)

    # cell edges, then the tracks out to the pins
    lower_rows = [geometry for side, geometry in drawn.values() if side == LOWER]
    upper_rows = [geometry for side, geometry in drawn.values() if side == UPPER]
    left, right = [], []
    for row in (canvas, upper):
        if not row.bbox().empty():
            left.append(row.bbox().left)
            right.append(row.bbox().right)
    for route in routes.values():
        xs = [stub.x for stub in route.stubs] + route.taps
        route.left, route.right = min(xs) - pitches.overhang, max(xs) + pitches.overhang
        if route.right - route.left < pitches.shortest:
            route.right = route.left + pitches.shortest
        left.append(route.left)
        right.append(route.right)
    x_left, x_right = min(left), max(right)
    pins = _pin_routes(block, rails, routes, sides, x_left, x_right)
    for route, side in pins.items():
        if side == "left":
            route.left = x_left
        else:
            route.right = x_right

    # track rows upward from the lower row
    rows = _rows(routes, edges, pitches)
    lower_top = max([max(item.gate_via.top, item.gate_strap.top) for item in lower_rows], default=0)
    base = lower_top + pitches.overhang
    heights = [base] * len(rows)
    for index in range(len(rows) - 2, -1, -1):
        tight = any(below in edges[above] for above in rows[index] for below in rows[index + 1])
        heights[index] = heights[index + 1] + (pitches.tight if tight else pitches.drop)
    for index, keys in enumerate(rows):
        for key in keys:
            routes[key].y = heights[index]
    top_track = heights[0] if rows else base

    # upper row moved up to clear the top track
    if upper_rows:
        upper_bottom = min(min(item.gate_via.bottom, item.gate_strap.bottom) for item in upper_rows)
        shift = kdb.Trans(0, top_track + pitches.overhang - upper_bottom)
        canvas.paste(upper, shift)
        for name, (side, geometry) in list(drawn.items()):
            if side == UPPER:
                drawn[name] = (side, geometry.transformed(shift))
        for stub in stubs:
            if stub.side == UPPER:
                stub.end += shift.disp.y
        straps = [(side, x, geometry.transformed(shift) if side == UPPER else geometry)
                  for side, x, geometry in straps]
        upper_rows = [geometry for side, geometry in drawn.values() if side == UPPER]

    # rails, straps and wiring
    rail_boxes = _rails(kit, canvas, lower_rows, upper_rows, x_left, x_right)
    half = stripe_half(kit)
    for side, x, geometry in straps:
        rail = rail_boxes[side]
        if side == LOWER:
            canvas.box("metal1", x - half, rail.top, x + half, geometry.stripe_top)
        else:
            canvas.box("metal1", x - half, geometry.stripe_bottom, x + half, rail.bottom)

    _wire(canvas, routes, rail_boxes, pitches)
    for net in labels:
        tracks = [route for route in routes.values() if route.net == net]
        if not tracks:
            raise ValueError(f"{block.name}: no track to label {net} on")
        track = max(tracks, key=lambda route: (route.right - route.left, route.key))
        middle = (track.left + track.right) // 2
        canvas.label("metal3", net, middle - middle % 5, track.y)

    # pins and boundary
    for port in block.ports:
        for side, net in rails.items():
            if net == port:
                box = rail_boxes[side]
                canvas.pin("metal1", port, box.left, box.bottom, box.right, box.top)
    pin_length = pitches.shortest
    for route, side in pins.items():
        start = x_left if side == "left" else x_right - pin_length
        canvas.pin("metal3", route.net, start, route.y - pitches.wire // 2, start + pin_length,
                   route.y + pitches.wire // 2)

    return canvas.close()


def _check(kit, block: Block) -> dict[str, str]:
    """The Block's rails by row, after refusing what the cell cannot draw."""
    if block.instances:
        raise ValueError(f"{block.name}: a cell draws devices only, not instances")
    if not block.devices:
        raise ValueError(f"{block.name}: no devices to draw")
    bulks = {LOWER: set(), UPPER: set()}
    for device in block.devices:
        if device.is_capacitor or device.model not in (kit.nmos, kit.pmos):
            raise ValueError(f"{block.name}: {device.name} is a {device.model}; a cell draws only "
                             f"{kit.nmos} and {kit.pmos}")
        for terminal in MOS_TERMINALS:
            net = device.nets.get(terminal)
            if not isinstance(net, str) or not net.strip():
                raise ValueError(f"{block.name}: {device.name} has no net on {terminal}")
        bulks[LOWER if device.model == kit.nmos else UPPER].add(device.nets["b"])
    for side, nets in bulks.items():
        if len(nets) > 1:
            raise ValueError(f"{block.name}: the {side} row's bulks are on {sorted(nets)}, not one rail")
    rails = {side: nets.pop() for side, nets in bulks.items() if nets}
    if len(set(rails.values())) < len(rails):
        raise ValueError(f"{block.name}: NMOS and PMOS bulks share the net {rails[LOWER]}")
    used = {net for device in block.devices for net in device.nets.values()}
    missing = [port for port in block.ports if port not in used]
    if missing:
        raise ValueError(f"{block.name}: ports {missing} are on no device")
    return rails


def _column_nets(device: Device) -> list[str]:
    return [device.nets["s" if index % 2 == 0 else "d"] for index in range(device.fingers + 1)]


def _gate_column(device: Device, rail: str) -> int | None:
    """The column under which the gate via goes: one on the gate's own net, else one on the rail, nearest
    the middle; None where every column has a drop of another net.
    """
    nets = _column_nets(device)
    for wanted in (device.nets["g"], rail):
        found = [index for index, net in enumerate(nets) if net == wanted]
        if found:
            return min(found, key=lambda index: (abs(2 * index - device.fingers), index))
    return None


def _place(kit, block: Block, rails: dict[str, str], pitches: Pitches, lower: Canvas,
           upper: Canvas) -> dict[str, tuple[str, Transistor]]:
    """Devices left to right in the Block's order, an NMOS listed next to a PMOS stacked over it."""
    sides = {device.name: LOWER if device.model == kit.nmos else UPPER for device in block.devices}
    stacks, index = [], 0
    while index < len(block.devices):
        first = block.devices[index]
        second = block.devices[index + 1] if index + 1 < len(block.devices) else None
        if second is not None and sides[second.name] != sides[first.name]:
            stacks.append([first, second])
            index += 2
        else:
            stacks.append([first])
            index += 1

    cursor = {LOWER: 0, UPPER: 0}
    drawn = {}
    for stack in stacks:
        columns = {device.name: _gate_column(device, rails[sides[device.name]]) for device in stack}
        x0 = max(cursor[sides[device.name]] + (pitches.outside_gap if columns[device.name] is None else 0)
                 for device in stack)
        for device in stack:
            side = sides[device.name]
            vias = [index for index, net in enumerate(_column_nets(device)) if net != rails[side]]
            options = {"gate_reach": pitches.gate_reach, "gate_column": columns[device.name], "vias": vias}
            if side == LOWER:
                geometry = transistor(lower, device, x0, 0, mirror=True, **options)
            else:
                geometry = transistor(upper, device, x0, -finger_width(device), **options)
            drawn[device.name] = (side, geometry)
            cursor[side] = geometry.active.right + pitches.device_gap
    return drawn


def _stubs(block: Block, rails: dict[str, str], drawn) -> tuple[list[Stub], list]:
    """Drops of every source, drain and gate to the channel, and the columns strapped to their rail."""
    found: dict[tuple[str, int, str], Stub] = {}
    straps = []

    def add(net: str, x: int, side: str, end: int):
        key = (net, x, side)
        if key in found:
            end = min(end, found[key].end) if side == LOWER else max(end, found[key].end)
        found[key] = Stub(net, x, side, end)

    for device in block.devices:
        side, geometry = drawn[device.name]
        columns = sorted(geometry.source_columns + geometry.drain_columns)
        for x, net in zip(columns, _column_nets(device)):
            if net == rails[side]:
                straps.append((side, x, geometry))
            else:
                add(net, x, side, geometry.stripe_bottom if side == LOWER else geometry.stripe_top)
        pad = geometry.gate_via
        add(device.nets["g"], pad.center().x, side, pad.bottom if side == LOWER else pad.top)
    return list(found.values()), straps


def _routes(stubs: list[Stub], rails: dict[str, str]) -> dict[str, Route]:
    """A route per net; a rail's drops on either row get a route of their own that rises to the rail."""
    routes: dict[str, Route] = {}
    rail_sides = {net: side for side, net in rails.items()}
    for stub in stubs:
        key = f"{stub.net}@{stub.side}" if stub.net in rail_sides else stub.net
        if key not in routes:
            routes[key] = Route(key, stub.net, [], rail=rail_sides.get(stub.net))
        routes[key].stubs.append(stub)
    return routes


def _constraints(routes: dict[str, Route], pitches: Pitches) -> dict[str, set[str]]:
    """For each route, the routes whose tracks must lie below it, where one of its upper drops stands over
    a lower drop of theirs.
    """
    edges = {key: set() for key in routes}
    uppers = [(key, stub.x) for key, route in routes.items() for stub in route.stubs if stub.side == UPPER]
    lowers = [(key, stub.x) for key, route in routes.items() for stub in route.stubs if stub.side == LOWER]
    for above, x in uppers:
        for below, other in lowers:
            if above != below and abs(x - other) < pitches.drop:
                edges[above].add(below)
    return edges


def _cycle(edges: dict[str, set[str]]) -> list[str]:
    state, trail = {}, []

    def visit(key: str) -> list[str]:
        state[key] = "open"
        trail.append(key)
        for following in sorted(edges[key]):
            if state.get(following) == "open":
                return trail[trail.index(following):]
            if following not in state:
                found = visit(following)
                if found:
                    return found
        state[key] = "done"
        trail.pop()
        return []

    for key in sorted(edges):
        if key not in state:
            found = visit(key)
            if found:
                return found
    return []


def _split_cycles(routes: dict[str, Route], pitches: Pitches) -> dict[str, set[str]]:
    """Break each cycle of track constraints by giving one of its nets a track per row, joined by a jog."""
    while True:
        edges = _constraints(routes, pitches)
        cycle = _cycle(edges)
        if not cycle:
            return edges
        degree = {key: len(edges[key]) + sum(key in targets for targets in edges.values()) for key in cycle}
        key = max(cycle, key=lambda item: (degree[item], item))
        route = routes.pop(key)
        for side in (UPPER, LOWER):
            part = f"{key}@{side}"
            routes[part] = Route(part, route.net, [stub for stub in route.stubs if stub.side == side])


def _middle(stubs: list[Stub]) -> int:
    middle = sum(stub.x for stub in stubs) // len(stubs)
    return middle - middle % 5


def _free_x(target: int, occupied: list[int], pitches: Pitches) -> int:
    """The x nearest target that is a drop pitch from every drop, jog and riser so far; it is then taken."""
    candidates = [target] + [x + sign * pitches.drop for x in occupied for sign in (-1, 1)]
    free = [x for x in candidates if all(abs(x - other) >= pitches.drop for other in occupied)]
    chosen = min(free, key=lambda x: (abs(x - target), x))
    occupied.append(chosen)
    return chosen


def _pin_routes(block: Block, rails: dict[str, str], routes: dict[str, Route], sides: dict[str, str],
                x_left: int, x_right: int) -> dict[Route, str]:
    """The route that carries each signal port to its edge."""
    pins = {}
    for port in block.ports:
        if port in rails.values():
            continue
        candidates = [route for route in routes.values() if route.net == port]
        side = sides.get(port)
        if side is None:
            reach_left = min(route.left for route in candidates) - x_left
            reach_right = x_right - max(route.right for route in candidates)
            side = "left" if reach_left <= reach_right else "right"
        if side == "left":
            route = min(candidates, key=lambda item: item.left)
        else:
            route = max(candidates, key=lambda item: item.right)
        pins[route] = side
    return pins


def _rows(routes: dict[str, Route], edges: dict[str, set[str]], pitches: Pitches) -> list[list[str]]:
    """Tracks packed into rows from the upper row down, left edge first, each below all it must be below."""
    above = {key: set() for key in routes}
    for key, targets in edges.items():
        for target in targets:
            above[target].add(key)
    placed: set[str] = set()
    rows = []
    while len(placed) < len(routes):
        ready = sorted((key for key in routes if key not in placed and above[key] <= placed),
                       key=lambda key: (routes[key].left, key))
        row, end = [], None
        for key in ready:
            if end is None or routes[key].left >= end + pitches.space:
                row.append(key)
                end = routes[key].right
        placed.update(row)
        rows.append(row)
    return rows


def _rails(kit, canvas: Canvas, lower_rows: list[Transistor], upper_rows: list[Transistor], x_left: int,
           x_right: int) -> dict[str, kdb.Box]:
    """Supply rails in Metal1 over their ties, the PMOS row's NWell and pSD."""
    rule = kit.rule
    boxes = {}
    if lower_rows:
        clearance = rule("pSD_j") + rule("pSD_c1")
        bottom = min(item.active.bottom for item in lower_rows)
        boxes[LOWER] = kdb.Box(x_left, bottom - clearance - RAIL_WIDTH, x_right, bottom - clearance)
        inset = rule("pSD_c1")
        substrate_tie(canvas, kdb.Box(x_left + inset, boxes[LOWER].bottom, x_right - inset, boxes[LOWER].top))
    if upper_rows:
        implant = max(rule("pSD_c"), rule("pSD_i"))
        top = max(item.active.top for item in upper_rows)
        bottom = min(item.active.bottom for item in upper_rows)
        boxes[UPPER] = kdb.Box(x_left, top + implant + rule("pSD_d1"), x_right,
                               top + implant + rule("pSD_d1") + RAIL_WIDTH)
        inset = rule("NW_e")
        well_tie(canvas, kdb.Box(x_left + inset, boxes[UPPER].bottom, x_right - inset, boxes[UPPER].top))
        canvas.box("nwell", x_left, bottom - rule("NW_c"), x_right, boxes[UPPER].top + inset)
        canvas.box("psd", min(item.active.left for item in upper_rows) - implant, bottom - implant,
                   max(item.active.right for item in upper_rows) + implant, top + implant)
    for box in boxes.values():
        canvas.box("metal1", box.left, box.bottom, box.right, box.top)
    return boxes


def _vertical(canvas: Canvas, pitches: Pitches, x: int, fixed: int, loose: int):
    """A Metal2 wire along x from fixed to loose, lengthened past loose to Metal2's minimum area."""
    if abs(loose - fixed) < pitches.shortest:
        loose = fixed + pitches.shortest if loose > fixed else fixed - pitches.shortest
    canvas.box("metal2", x - pitches.wire // 2, min(fixed, loose), x + pitches.wire // 2, max(fixed, loose))


def _wire(canvas: Canvas, routes: dict[str, Route], rails: dict[str, kdb.Box], pitches: Pitches):
    """Drops, jogs, risers and tracks, with a single Via2 where drops of one net stand close together."""
    overhang = pitches.overhang
    jogs: dict[int, list[Route]] = {}
    for route in routes.values():
        y = route.y
        canvas.box("metal3", route.left, y - pitches.wire // 2, route.right, y + pitches.wire // 2)
        vias = []
        for stub in sorted(route.stubs, key=lambda item: item.x):
            if stub.side == LOWER:
                _vertical(canvas, pitches, stub.x, y + overhang, stub.end)
            else:
                _vertical(canvas, pitches, stub.x, y - overhang, stub.end)
            near = [x for x in vias if abs(x - stub.x) < pitches.drop]
            if near:
                canvas.box("metal2", min(near + [stub.x]) - pitches.wire // 2, y - overhang,
                           max(near + [stub.x]) + pitches.wire // 2, y + overhang)
            else:
                canvas.cut("via2", stub.x, y)
                vias.append(stub.x)
        for x in route.taps:
            canvas.cut("via2", x, y)
            if route.rail is not None:
                rail = rails[route.rail]
                middle = rail.center().y
                if middle < y:
                    _vertical(canvas, pitches, x, y + overhang, middle - overhang)
                else:
                    _vertical(canvas, pitches, x, y - overhang, middle + overhang)
                canvas.cut("via1", x, middle)
            else:
                jogs.setdefault(x, []).append(route)
    for x, pair in jogs.items():
        low, high = min(route.y for route in pair), max(route.y for route in pair)
        _vertical(canvas, pitches, x, low - overhang, high + overhang)
