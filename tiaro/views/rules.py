import klayout.db as kdb


def wide_space(kit, layout: kdb.Layout, cell: kdb.Cell) -> list[str]:
    """Every place where a metal edge faces a line wider than the kit's wide-line threshold closer than the
    wide-line space, over more than the rule's parallel run, in the cell and all below it."""
    if not kit.wide_space:
        raise KeyError(f"{kit.name} has no wide-line space rules")
    found = []
    for metal, prefix in kit.wide_space.items():
        space, width, run = (kit.rule(f"{prefix}_{suffix}") for suffix in ("e", "e_w", "e_cr"))
        if width % 2:
            raise ValueError(f"{prefix}_e_w is {width} nm, an odd width that a half-width opening cannot pick out")
        number, datatype = kit.layers[metal]
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        wide = drawn.sized(-width // 2).sized(width // 2).edges()
        for pair in drawn.space_check(space, False, kdb.Metrics.Projection, None, run + 1, None).each():
            beside = max(_beside(pair.first, pair.second, wide), _beside(pair.second, pair.first, wide))
            if beside > run:
                centre = pair.bbox().center()
                found.append(f"{metal}: {pair.distance() / 1000:g} um, not {space / 1000:g}, from a line wider than"
                             f" {width / 1000:g} um over {beside / 1000:g} um at ({centre.x / 1000:g},"
                             f" {centre.y / 1000:g})")
    return found


def _beside(edge: kdb.Edge, other: kdb.Edge, wide: kdb.Edges) -> int:
    """How far other runs beside the parts of edge that bound a wide line."""
    return max((_projection(part, other) for part in (kdb.Edges(edge) & wide).each()), default=0)


def _projection(edge: kdb.Edge, other: kdb.Edge) -> int:
    """The length of other's projection onto edge that falls within edge."""
    direction = kdb.DVector(edge.d()) / edge.length()
    ends = sorted(direction.sprod(kdb.DVector(point - edge.p1)) for point in (other.p1, other.p2))
    return round(max(0.0, min(ends[1], edge.length()) - max(ends[0], 0.0)))
