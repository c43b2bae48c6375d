from tiaro.circuit import Block, Device
from tiaro.sizing import DividerSizing, DriverSizing

DRIVER_PORTS = ["d_ip", "d_in", "d_qp", "d_qn", "lo_ip", "lo_in", "lo_qp", "lo_qn", "vdd", "vss"]
PHASES = ["ip", "in", "qp", "qn"]
OPPOSITE = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}


def drivers(kit, sizing: DriverSizing, name: str = "tiaro_lo_drivers") -> Block:
    """One inverter chain per LO phase, each stage an n and a p device listed side by side, chain after
    chain, so that the cell layout stacks every inverter in one column."""
    stages = len(sizing.nmos_um)
    devices = []
    for phase in PHASES:
        # an odd chain inverts, so it takes the opposite phase in
        node = f"d_{phase}" if stages % 2 == 0 else f"d_{OPPOSITE[phase]}"
        for stage in range(1, stages + 1):
            output = f"lo_{phase}" if stage == stages else f"{phase}{stage}"
            index = stage - 1
            devices.append(Device(f"n_{phase}{stage}", kit.nmos, sizing.nmos_um[index], sizing.length_um,
                                  sizing.nmos_fingers[index], {"d": output, "g": node, "s": "vss", "b": "vss"}))
            devices.append(Device(f"p_{phase}{stage}", kit.pmos, sizing.pmos_um[index], sizing.length_um,
                                  sizing.pmos_fingers[index], {"d": output, "g": node, "s": "vdd", "b": "vdd"}))
            node = output
    return Block(name, list(DRIVER_PORTS), devices)


DIVIDER_PORTS = ["ckp", "ckn", "d_ip", "d_in", "d_qp", "d_qn", "vdd", "vss"]
INPUT_PORTS = ["lo2x_p", "lo2x_n", "ckp", "ckn"]

# master tracks while ckp is high and slave while ckn is high; the slave follows a quarter LO period later
LATCHES = {
    "m": {"d": "sb", "db": "s", "q": "m", "qb": "mb", "track": "ckp", "hold": "ckn"},
    "s": {"d": "m", "db": "mb", "q": "s", "qb": "sb", "track": "ckn", "hold": "ckp"},
}
LATCH_OUTPUTS = [nets[output] for nets in LATCHES.values() for output in ("q", "qb")]
# each latch's outputs restored to full swing: d_ip follows m, d_qp follows s
RESTORES = {"m": {"m": "d_in", "mb": "d_ip"}, "s": {"s": "d_qn", "sb": "d_qp"}}


# left to right in the cell: clock devices and bias by the clock pins, the master's hold pair, the
# four data pairs with the master's restoring inverters among them, the slave's hold pair and
# restoring inverters, the keepers by the output pins. Of the orders compared, this one gave the
# least extracted wiring on m, mb, s and sb with ckp and ckn loaded alike.
DIVIDER_ORDER = [
    "nckb_s", "nck_m", "nbias_p", "ndio", "pref", "nckb_m", "nbias_n", "nck_s",
    "nh_mb", "nh_m", "nd_m", "pl_m", "nr_in", "pr_in", "nd_s", "pl_s",
    "nd_sb", "pl_sb", "nr_ip", "pr_ip", "nd_mb", "pl_mb", "nh_s", "nh_sb",
    "nr_qn", "pr_qn", "nr_qp", "pr_qp", "nk_in", "pk_in", "nk_ip", "pk_ip", "nk_qn", "pk_qn", "nk_qp", "pk_qp",
]


def _mos(kit, name, model, width, length, fingers, drain, gate, source):
    bulk = "vss" if model == kit.nmos else "vdd"
    return Device(name, model, width, length, fingers, {"d": drain, "g": gate, "s": source, "b": bulk})


def _latch(kit, sizing: DividerSizing, tag: str) -> list[Device]:
    """Current-mode latch with no tail: clock pair to vss, triode PMOS loads with their gates at vss."""
    nets = LATCHES[tag]
    n, p, length = kit.nmos, kit.pmos, sizing.length_um
    track, hold = f"t_{tag}", f"h_{tag}"
    return [
        _mos(kit, f"nck_{tag}", n, sizing.clock_um, length, sizing.clock_fingers, track, nets["track"], "vss"),
        _mos(kit, f"nd_{tag}b", n, sizing.data_um, length, sizing.data_fingers, nets["qb"], nets["d"], track),
        _mos(kit, f"pl_{tag}b", p, sizing.load_um, sizing.load_length_um, 1, nets["qb"], "vss", "vdd"),
        _mos(kit, f"nd_{tag}", n, sizing.data_um, length, sizing.data_fingers, nets["q"], nets["db"], track),
        _mos(kit, f"pl_{tag}", p, sizing.load_um, sizing.load_length_um, 1, nets["q"], "vss", "vdd"),
        _mos(kit, f"nh_{tag}b", n, sizing.hold_um, length, sizing.hold_fingers, nets["qb"], nets["q"], hold),
        _mos(kit, f"nh_{tag}", n, sizing.hold_um, length, sizing.hold_fingers, nets["q"], nets["qb"], hold),
        _mos(kit, f"nckb_{tag}", n, sizing.clock_um, length, sizing.clock_fingers, hold, nets["hold"], "vss"),
    ]


def _restore(kit, sizing: DividerSizing, tag: str) -> list[Device]:
    """An inverter on each latch output, the two held complementary by a weak cross-coupled pair."""
    (first, first_out), (second, second_out) = RESTORES[tag].items()
    n, p, length = kit.nmos, kit.pmos, sizing.length_um
    devices = []
    for source, output, other in ((first, first_out, second_out), (second, second_out, first_out)):
        phase = output[2:]
        devices += [
            _mos(kit, f"nr_{phase}", n, sizing.restore_nmos_um, length, 1, output, source, "vss"),
            _mos(kit, f"pr_{phase}", p, sizing.restore_pmos_um, length, 1, output, source, "vdd"),
            _mos(kit, f"nk_{phase}", n, sizing.keeper_nmos_um, length, 1, output, other, "vss"),
            _mos(kit, f"pk_{phase}", p, sizing.keeper_pmos_um, length, 1, output, other, "vdd"),
        ]
    return devices


def _bias(kit, sizing: DividerSizing) -> list[Device]:
    """Clock bias: a PMOS reference into a diode that replicates the clock devices, fed to each
    clock node through a long NMOS in triode."""
    n, p, length = kit.nmos, kit.pmos, sizing.length_um
    return [
        _mos(kit, "pref", p, sizing.reference_um, sizing.reference_length_um, 1, "vb", "vss", "vdd"),
        _mos(kit, "ndio", n, sizing.diode_um, length, sizing.diode_fingers, "vb", "vb", "vss"),
        _mos(kit, "nbias_p", n, sizing.bias_resistor_um, sizing.bias_resistor_length_um, 1, "ckp", "vdd", "vb"),
        _mos(kit, "nbias_n", n, sizing.bias_resistor_um, sizing.bias_resistor_length_um, 1, "ckn", "vdd", "vb"),
    ]


def divider(kit, sizing: DividerSizing, name: str = "tiaro_lo_divider") -> Block:
    """Divide-by-two of the coupled 2xLO clock into four restored phases, with its clock bias, its
    devices in their layout order."""
    devices = _bias(kit, sizing) + _latch(kit, sizing, "m") + _restore(kit, sizing, "m")
    devices += _latch(kit, sizing, "s") + _restore(kit, sizing, "s")
    found = {device.name: device for device in devices}
    if sorted(found) != sorted(DIVIDER_ORDER):
        raise ValueError(f"{name}: the layout order lists {sorted(DIVIDER_ORDER)}, not the devices {sorted(found)}")
    return Block(name, list(DIVIDER_PORTS), [found[device] for device in DIVIDER_ORDER])


def input_stage(kit, sizing: DividerSizing, name: str = "tiaro_lo_input") -> Block:
    """Coupling capacitors from the 2xLO pins to the clock nodes, bottom plates on the driven side."""
    side = sizing.coupling_side_um
    return Block(name, list(INPUT_PORTS), [
        Device("c_p", kit.capacitor, side, side, 1, {"plus": "ckp", "minus": "lo2x_p"}),
        Device("c_n", kit.capacitor, side, side, 1, {"plus": "ckn", "minus": "lo2x_n"}),
    ])
