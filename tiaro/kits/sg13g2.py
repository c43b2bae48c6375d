import json

from tiaro.kits.kit import Corner, Kit, pdk

# gds layer, datatype
LAYERS = {
    "nwell": (31, 0),
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
    "boundary": (189, 4),
}
PIN_DATATYPE = 2
# a text on a metal's label datatype names its net for extraction and makes no port
LABEL_DATATYPE = 25

# routing layers bottom up, with the cut below each
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = {"metal2": "via1", "metal3": "via2", "metal4": "via3", "metal5": "via4", "topmetal1": "topvia1"}
WIDE_SPACE = {"metal1": "M1", "metal2": "Mn", "metal3": "Mn", "metal4": "Mn", "metal5": "Mn"}
LEF_NAMES = {
    "metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
    "metal5": "Metal5", "topmetal1": "TopMetal1",
}

CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27, "typ"),
    "ss_hot": Corner("ss_hot", "ss", 1.08, 85, "wcs"),
    "ff_cold": Corner("ff_cold", "ff", 1.32, -40, "bcs"),
}


def _rules():
    path = pdk("ihp-sg13g2") / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    if not path.exists():
        raise FileNotFoundError(f"sg13g2 rule table not found at {path}")
    table = json.loads(path.read_text())["drc_rules"]
    return {key: value for key, value in table.items() if isinstance(value, (int, float))}


def _models(corner: Corner) -> list[str]:
    models = pdk("ihp-sg13g2") / "libs.tech/ngspice/models"
    return [
        f".lib '{models}/cornerMOSlv.lib' mos_{corner.process}",
        f".lib '{models}/cornerCAP.lib' cap_{corner.passive}",
    ]


def _mos(width: float, length: float, fingers: int) -> str:
    return f"w={width:.6g}u l={length:.6g}u ng={fingers}"


def _cap(width: float, length: float) -> str:
    return f"w={width:.6g}u l={length:.6g}u"


def load():
    osdi = pdk("ihp-sg13g2") / "libs.tech/ngspice/osdi"
    return Kit(
        name="sg13g2",
        signoff_kit="ihp-sg13g2",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        capacitor="cap_cmim",
        vdd=1.2,
        vdd_range=(1.08, 1.32),
        carrier_hz=2440e6,
        min_length_um=0.13,
        min_width_um=0.15,
        cap_density_ff_um2=1.5,
        corners=CORNERS,
        model_lines=_models,
        mos_parameters=_mos,
        cap_parameters=_cap,
        spice_init=[f"osdi '{osdi}/psp103.osdi'"],
        layers=LAYERS,
        pin_datatype=PIN_DATATYPE,
        label_datatype=LABEL_DATATYPE,
        metals=METALS,
        cuts=CUTS,
        lef_names=LEF_NAMES,
        rules=_rules(),
        wide_space=WIDE_SPACE,
    )
