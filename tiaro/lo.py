from tiaro.circuit import Block, Device
from tiaro.sizing import DriverSizing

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
