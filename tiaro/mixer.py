from tiaro.circuit import Block, Device
from tiaro.sizing import MixerSizing

CORE_PORTS = ["rf", "lo_ip", "lo_in", "lo_qp", "lo_qn", "bb_ip", "bb_in", "bb_qp", "bb_qn", "vss"]

# half a is clocked I first and half b Q first, each output fed once from each half
FIRST = {
    "a": [("fa_p", "lo_ip", "na_p"), ("fa_n", "lo_in", "na_n")],
    "b": [("fb_p", "lo_qp", "nb_p"), ("fb_n", "lo_qn", "nb_n")],
}
SECOND = {
    "a": [
        ("sa_ip", "na_p", "lo_qn", "bb_ip"),
        ("sa_qp", "na_p", "lo_qp", "bb_qp"),
        ("sa_in", "na_n", "lo_qp", "bb_in"),
        ("sa_qn", "na_n", "lo_qn", "bb_qn"),
    ],
    "b": [
        ("sb_ip", "nb_n", "lo_ip", "bb_ip"),
        ("sb_qp", "nb_p", "lo_ip", "bb_qp"),
        ("sb_in", "nb_p", "lo_in", "bb_in"),
        ("sb_qn", "nb_n", "lo_in", "bb_qn"),
    ],
}
PAIRS = {"i": ("bb_ip", "bb_in"), "q": ("bb_qp", "bb_qn")}


def switch_core(kit, sizing: MixerSizing, name: str = "tiaro_mixer_core") -> Block:
    if sizing.pair_units % 2:
        raise ValueError("pair_units must be even, so that each pair capacitor is split both ways round")
    nmos = kit.nmos
    length = sizing.length_um
    devices = []
    for half in ("a", "b"):
        for device, gate, node in FIRST[half]:
            devices.append(Device(device, nmos, sizing.finger_width_um * sizing.first_fingers, length,
                                  sizing.first_fingers, {"d": node, "g": gate, "s": "rf", "b": "vss"}))
        for device, node, gate, output in SECOND[half]:
            devices.append(Device(device, nmos, sizing.finger_width_um * sizing.second_fingers, length,
                                  sizing.second_fingers, {"d": node, "g": gate, "s": output, "b": "vss"}))
    side = sizing.unit_cap_side_um
    for output in ("bb_ip", "bb_in", "bb_qp", "bb_qn"):
        for unit in range(1, sizing.shunt_units + 1):
            devices.append(Device(f"cs_{output[3:]}{unit}", kit.capacitor, side, side, 1,
                                  {"plus": output, "minus": "vss"}))
    for pair, (positive, negative) in PAIRS.items():
        for unit in range(1, sizing.pair_units + 1):
            plus, minus = (positive, negative) if unit % 2 else (negative, positive)
            devices.append(Device(f"cd_{pair}{unit}", kit.capacitor, side, side, 1,
                                  {"plus": plus, "minus": minus}))
    return Block(name, list(CORE_PORTS), devices)
