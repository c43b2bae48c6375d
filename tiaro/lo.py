from tiaro.circuit import Block, Device, Instance
from tiaro.sizing import DividerSizing, DriverSizing

DRIVER_PORTS = ["d_ip", "d_in", "d_qp", "d_qn", "lo_ip", "lo_in", "lo_qp", "lo_qn", "vdd", "vss"]
PHASES = ["ip", "in", "qp", "qn"]
OPPOSITE = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}


CHAIN_PORTS = ["a", "y", "vdd", "vss"]
# rows of the drivers cell bottom up, as the core's LO lines lie top down, so that no two anti-phase chains
# are neighbours
DRIVER_ROWS = ["qn", "in", "qp", "ip"]


def chain(kit, sizing: DriverSizing, name: str = "tiaro_lo_chain") -> Block:
    """One LO phase's inverter chain from a to y, each stage an n and a p device listed side by side, so that
    the cell layout stands every inverter in one column."""
    devices = []
    node = "a"
    stages = len(sizing.nmos_um)
    for stage in range(1, stages + 1):
        output = "y" if stage == stages else f"x{stage}"
        index = stage - 1
        devices.append(Device(f"n{stage}", kit.nmos, sizing.nmos_um[index], sizing.length_um,
                              sizing.nmos_fingers[index], {"d": output, "g": node, "s": "vss", "b": "vss"}))
        devices.append(Device(f"p{stage}", kit.pmos, sizing.pmos_um[index], sizing.length_um,
                              sizing.pmos_fingers[index], {"d": output, "g": node, "s": "vdd", "b": "vdd"}))
        node = output
    return Block(name, list(CHAIN_PORTS), devices)


def drivers(kit, sizing: DriverSizing, name: str = "tiaro_lo_drivers") -> Block:
    """One chain per LO phase, in the order of DRIVER_ROWS; an odd chain inverts, so it takes the opposite
    phase in."""
    cell = chain(kit, sizing)
    odd = len(sizing.nmos_um) % 2 == 1
    instances = [Instance(f"chain_{phase}", cell, {"a": f"d_{OPPOSITE[phase] if odd else phase}",
                                                   "y": f"lo_{phase}", "vdd": "vdd", "vss": "vss"})
                 for phase in DRIVER_ROWS]
    return Block(name, list(DRIVER_PORTS), [], instances)


DIVIDER_PORTS = ["ckp", "ckn", "d_ip", "d_in", "d_qp", "d_qn", "vdd", "vss"]
INPUT_PORTS = ["lo2x_p", "lo2x_n", "ckp", "ckn"]
LATCH_PORTS = ["d", "db", "ck", "ckb", "q", "qb", "nbias", "pbias", "vdd", "vss"]

# master tracks while ckp is high and slave while ckn is high; the slave follows a quarter LO period later
LATCHES = {
    "m": {"d": "sb", "db": "s", "ck": "ckp", "ckb": "ckn", "q": "m", "qb": "mb"},
    "s": {"d": "m", "db": "mb", "ck": "ckn", "ckb": "ckp", "q": "s", "qb": "sb"},
}
LATCH_NAMES = {"m": "master", "s": "slave"}
LATCH_OUTPUTS = [nets[output] for nets in LATCHES.values() for output in ("q", "qb")]
# the reference's gates, held at their zero-current levels by the start-up bench
REFERENCE_GATES = {"nref": "vss", "pref": "vdd"}


def _mos(kit, name, model, width, length, fingers, drain, gate, source):
    bulk = "vss" if model == kit.nmos else "vdd"
    return Device(name, model, width, length, fingers, {"d": drain, "g": gate, "s": source, "b": bulk})


def _units(kit, sizing: DividerSizing, name: str, count: int, drain: str, gate: str = "nref") -> Device:
    """count mirror units of the reference's NMOS diode in one device, one finger each."""
    return _mos(kit, name, kit.nmos, count * sizing.unit_um, sizing.unit_length_um, count, drain, gate, "vss")


def _replica_units(sizing: DividerSizing) -> int:
    units, left = divmod(sizing.tail_units, sizing.latch_fingers)
    if left or units < 1:
        raise ValueError(f"tail_units = {sizing.tail_units} is no multiple of latch_fingers = {sizing.latch_fingers}")
    return units


def latch(kit, sizing: DividerSizing, name: str = "tiaro_lo_latch") -> Block:
    """Current-mode latch: mirrored tail, clock pair, data pair, cross-coupled hold pair and PMOS loads
    whose gates the replica loop sets."""
    n, p, length, fingers = kit.nmos, kit.pmos, sizing.length_um, sizing.latch_fingers
    devices = [
        _mos(kit, "ntail", n, sizing.tail_units * sizing.unit_um, sizing.unit_length_um, sizing.tail_units,
             "tail", "nbias", "vss"),
        _mos(kit, "nck", n, sizing.clock_um, length, fingers, "t", "ck", "tail"),
        _mos(kit, "nckb", n, sizing.clock_um, length, fingers, "h", "ckb", "tail"),
        _mos(kit, "nd", n, sizing.data_um, length, fingers, "q", "db", "t"),
        _mos(kit, "ndb", n, sizing.data_um, length, fingers, "qb", "d", "t"),
        _mos(kit, "nh", n, sizing.hold_um, length, sizing.hold_fingers, "q", "qb", "h"),
        _mos(kit, "nhb", n, sizing.hold_um, length, sizing.hold_fingers, "qb", "q", "h"),
        _mos(kit, "pl", p, sizing.load_um, sizing.load_length_um, fingers, "q", "pbias", "vdd"),
        _mos(kit, "plb", p, sizing.load_um, sizing.load_length_um, fingers, "qb", "pbias", "vdd"),
    ]
    return Block(name, list(LATCH_PORTS), devices)


def reference(kit, sizing: DividerSizing) -> list[Device]:
    """PMOS beta multiplier whose resistor is a PMOS in triode like the latch loads, and its start-up
    device: a PMOS that feeds the NMOS diode while the sense PMOS sees no current.

    The resistor's gate is on vss. With it on the load gate line the reference and the load loop have a
    second operating point at a third of the current, in which the latches do not divide."""
    n, p, length = kit.nmos, kit.pmos, sizing.reference_length_um
    ratio = sizing.reference_ratio
    return [
        _mos(kit, "nref_d", n, sizing.unit_um, sizing.unit_length_um, 1, "nref", "nref", "vss"),
        _mos(kit, "nref_m", n, sizing.unit_um, sizing.unit_length_um, 1, "pref", "nref", "vss"),
        _mos(kit, "pref_d", p, sizing.reference_pmos_um, length, 1, "pref", "pref", "vdd"),
        _mos(kit, "pref_k", p, ratio * sizing.reference_pmos_um, length, ratio, "nref", "pref", "rref"),
        _mos(kit, "pres", p, sizing.reference_resistor_um, sizing.reference_resistor_length_um, 1, "rref", "vss", "vdd"),
        _mos(kit, "psense", p, sizing.reference_pmos_um, length, 1, "sref", "pref", "vdd"),
        _mos(kit, "npull", n, sizing.startup_pulldown_um, sizing.startup_pulldown_length_um, 1, "sref", "vdd", "vss"),
        _mos(kit, "pstart", p, sizing.startup_um, sizing.length_um, 1, "nref", "sref", "vdd"),
    ]


def bias(kit, sizing: DividerSizing) -> list[Device]:
    """A replica of the conducting half of a latch at one finger, the clock lift on its data source node
    and the loop that sets the load gates for a latch low level one PMOS diode below vdd.

    The replica load is two fingers, so that it drops half the latch swing, and the loop compares it with
    the midpoint of a PMOS divider across the swing diode: the amplifier's inputs then sit a quarter of the
    swing higher, which keeps its NMOS pair and tail in saturation at slow process, -40 C and 1.08 V."""
    n, p, length, fingers = kit.nmos, kit.pmos, sizing.length_um, sizing.latch_fingers
    pmos = (sizing.reference_pmos_um, sizing.reference_length_um)
    lift = sizing.lift_units
    return [
        # replica
        _units(kit, sizing, "nrep_t", _replica_units(sizing), "rtail"),
        _mos(kit, "nrep_c", n, sizing.clock_um / fingers, length, 1, "rsrc", "vdd", "rtail"),
        _mos(kit, "nrep_d", n, sizing.data_um / fingers, length, 1, "rout", "vdd", "rsrc"),
        _mos(kit, "prep_l", p, 2 * sizing.load_um / fingers, sizing.load_length_um, 2, "rout", "pbias", "vdd"),
        # clock lift and the bias lines to the clock nodes
        _mos(kit, "nlift", n, sizing.lift_um, length, 1, "vck", "vck", "rsrc"),
        _mos(kit, "plift", p, lift * pmos[0], pmos[1], lift, "vck", "pref", "vdd"),
        _units(kit, sizing, "nlift_s", lift, "rsrc"),
        _mos(kit, "pck_p", p, sizing.bias_resistor_um, sizing.bias_resistor_length_um, 1, "ckp", "vss", "vck"),
        _mos(kit, "nck_p", n, sizing.bias_resistor_um, sizing.bias_resistor_length_um, 1, "ckp", "vdd", "vck"),
        _mos(kit, "pck_n", p, sizing.bias_resistor_um, sizing.bias_resistor_length_um, 1, "ckn", "vss", "vck"),
        _mos(kit, "nck_n", n, sizing.bias_resistor_um, sizing.bias_resistor_length_um, 1, "ckn", "vdd", "vck"),
        # while the reference is off the start-up sense pulls the clock bias line up, so that the coupling
        # capacitors are charged when it starts and the lift diode only has to pull the line down
        _mos(kit, "pck_start", p, sizing.startup_um, sizing.length_um, 1, "vck", "sref", "vdd"),
        # load loop
        _mos(kit, "pswing", p, sizing.swing_um, length, 1, "vsw", "vsw", "vdd"),
        _units(kit, sizing, "nswing", 1, "vsw"),
        _mos(kit, "pdiv_a", p, sizing.divider_um, sizing.divider_length_um, 1, "vref", "vss", "vdd"),
        _mos(kit, "pdiv_b", p, sizing.divider_um, sizing.divider_length_um, 1, "vsw", "vss", "vref"),
        _units(kit, sizing, "nota_t", sizing.amplifier_units, "otail"),
        _mos(kit, "nota_a", n, sizing.amplifier_um, length, 1, "omir", "vref", "otail"),
        _mos(kit, "nota_b", n, sizing.amplifier_um, length, 1, "oout", "rout", "otail"),
        _mos(kit, "pota_a", p, sizing.amplifier_pmos_um, length, 1, "omir", "omir", "vdd"),
        _mos(kit, "pota_b", p, sizing.amplifier_pmos_um, length, 1, "oout", "omir", "vdd"),
        _mos(kit, "ncap", n, sizing.loop_cap_um, sizing.loop_cap_length_um, 1, "vss", "oout", "vss"),
        # a low-gain second stage into an NMOS in triode, so that the load gates can go below the
        # amplifier's tail while the amplifier's output stays the loop's one slow node
        _mos(kit, "pout", p, sizing.output_um, sizing.output_length_um, 1, "pbias", "oout", "vdd"),
        _mos(kit, "nout", n, sizing.output_load_um, sizing.output_load_length_um, 1, "pbias", "vdd", "vss"),
    ]


RESTORE_PORTS = ["p", "n", "dp", "dn", "nbias", "vdd", "vss"]
BIAS_PORTS = ["ckp", "ckn", "nref", "pref", "pbias", "vdd", "vss"]
# each restore cell takes one latch's outputs: d_ip follows m and d_qp follows s
RESTORES = {"i": {"p": "m", "n": "mb", "dp": "d_ip", "dn": "d_in"},
            "q": {"p": "s", "n": "sb", "dp": "d_qp", "dn": "d_qn"}}


def restore(kit, sizing: DividerSizing, name: str = "tiaro_lo_restore") -> Block:
    """For each output a differential pair with a mirror load on a mirrored tail, then two inverters, so
    that dp follows p and dn follows n. A weak cross-coupled inverter pair between the two buffered nodes
    holds them complementary, which evens out the slower rise of the mirror side.

    The four input devices come first, each with its load stacked over it, so that the inputs p and n,
    which load the latch outputs, stay within the cell's first columns; the tails follow them."""
    n, p, length = kit.nmos, kit.pmos, sizing.length_um
    sides = {"p": ("p", "n"), "n": ("n", "p")}
    devices = []
    for side, (plus, minus) in sides.items():
        tail, diode, out = f"c{side}", f"a{side}", f"x{side}"
        devices += [
            _mos(kit, f"ncv_a{side}", n, sizing.converter_um, length, 1, diode, plus, tail),
            _mos(kit, f"pcv_a{side}", p, sizing.converter_pmos_um, length, 1, diode, diode, "vdd"),
            _mos(kit, f"ncv_b{side}", n, sizing.converter_um, length, 1, out, minus, tail),
            _mos(kit, f"pcv_b{side}", p, sizing.converter_pmos_um, length, 1, out, diode, "vdd"),
        ]
    for side in sides:
        devices.append(_units(kit, sizing, f"ncv_t{side}", sizing.converter_units, f"c{side}", "nbias"))
    for side in sides:
        out, buffered = f"x{side}", f"y{side}"
        devices += [
            _mos(kit, f"nbf{side}", n, sizing.buffer_nmos_um, length, 1, buffered, out, "vss"),
            _mos(kit, f"pbf{side}", p, sizing.buffer_pmos_um, length, 1, buffered, out, "vdd"),
            _mos(kit, f"nr{side}", n, sizing.restore_nmos_um, length, 1, f"d{side}", buffered, "vss"),
            _mos(kit, f"pr{side}", p, sizing.restore_pmos_um, length, 1, f"d{side}", buffered, "vdd"),
        ]
    for side, other in (("p", "n"), ("n", "p")):
        devices += [
            _mos(kit, f"nk{side}", n, sizing.keeper_nmos_um, length, 1, f"y{side}", f"y{other}", "vss"),
            _mos(kit, f"pk{side}", p, sizing.keeper_pmos_um, length, 1, f"y{side}", f"y{other}", "vdd"),
        ]
    return Block(name, list(RESTORE_PORTS), devices)


def bias_cell(kit, sizing: DividerSizing, name: str = "tiaro_lo_bias") -> Block:
    """The reference with its start-up device, the replica, the clock lift and the load loop; the clock
    bias resistors first, so that the clock nodes stay at the cell's edge."""
    devices = reference(kit, sizing) + bias(kit, sizing)
    clocks = [device for device in devices if "ckp" in device.nets.values() or "ckn" in device.nets.values()]
    return Block(name, list(BIAS_PORTS), clocks + [device for device in devices if device not in clocks])


def divider(kit, sizing: DividerSizing, name: str = "tiaro_lo_divider") -> Block:
    """Divide-by-two of the coupled 2xLO clock into four restored phases: two latches, a restore cell for
    each, and the bias cell."""
    latch_cell, restore_cell = latch(kit, sizing), restore(kit, sizing)
    instances = [Instance(LATCH_NAMES[tag], latch_cell,
                          {**nets, "nbias": "nref", "pbias": "pbias", "vdd": "vdd", "vss": "vss"})
                 for tag, nets in LATCHES.items()]
    instances += [Instance(f"restore_{pair}", restore_cell, {**nets, "nbias": "nref", "vdd": "vdd", "vss": "vss"})
                  for pair, nets in RESTORES.items()]
    instances.append(Instance("bias", bias_cell(kit, sizing),
                              {port: port for port in BIAS_PORTS}))
    return Block(name, list(DIVIDER_PORTS), [], instances)


def input_stage(kit, sizing: DividerSizing, name: str = "tiaro_lo_input") -> Block:
    """Coupling capacitors from the 2xLO pins to the clock nodes, bottom plates on the driven side."""
    side = sizing.coupling_side_um
    return Block(name, list(INPUT_PORTS), [
        Device("c_p", kit.capacitor, side, side, 1, {"plus": "ckp", "minus": "lo2x_p"}),
        Device("c_n", kit.capacitor, side, side, 1, {"plus": "ckn", "minus": "lo2x_n"}),
    ])
