import re
from pathlib import Path

from tiaro.kits.kit import Corner, Kit, pdk

CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27, "typ"),
    "ss_hot": Corner("ss_hot", "ss", 1.62, 85, "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -40, "low"),
}


def _section(path: Path, name: str) -> list[str]:
    """The cards of one section of a model library, with whole paths."""
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if match is None:
        raise FileNotFoundError(f"{path} has no section {name}")
    cards = []
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f".include '{path.parent / words[1]}'")
        elif line.startswith("."):
            cards.append(line)
    return cards


def _models(corner: Corner) -> list[str]:
    library = pdk("sky130A") / "libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise FileNotFoundError(f"sky130 model library not found at {library}")
    cards = _section(library, corner.process)
    if corner.passive == "typ":
        return cards

    # the library pairs its passive corners with typical transistors only, so the
    # passive files of the process section are swapped for the corner's
    level = {"high": "high", "low": "low"}[corner.passive]
    swapped = []
    for card in cards:
        card = card.replace("parameters_res_nom", f"parameters_res_{level}")
        card = card.replace("parameters_cap_nom", f"parameters_cap_{level}")
        card = card.replace("res_typical__cap_typical", f"res_{level}__cap_{level}")
        swapped.append(card)
    if swapped == cards:
        raise ValueError(f"section {corner.process} of {library} names no passive corner to replace")
    return swapped


def _mos(width: float, length: float, fingers: int) -> str:
    # diffusion areas as for contacted source and drain strips of 0.29 um, outer strips sources
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, fingers // 2 + 1
    return (f"w={width:.6g} l={length:.6g} nf={fingers} "
            f"ad={drains * finger * 0.29:.6g} as={sources * finger * 0.29:.6g} "
            f"pd={2 * drains * (finger + 0.29):.6g} ps={2 * sources * (finger + 0.29):.6g}")


def _cap(width: float, length: float) -> str:
    return f"w={width:.6g} l={length:.6g}"


def load():
    return Kit(
        name="sky130",
        signoff_kit="sky130",
        nmos="sky130_fd_pr__nfet_01v8",
        pmos="sky130_fd_pr__pfet_01v8",
        capacitor="sky130_fd_pr__cap_mim_m3_1",
        vdd=1.8,
        vdd_range=(1.62, 1.98),
        carrier_hz=915e6,
        min_length_um=0.15,
        min_width_um=0.42,
        cap_density_ff_um2=2.0,
        corners=CORNERS,
        model_lines=_models,
        mos_parameters=_mos,
        cap_parameters=_cap,
        spice_init=["set ngbehavior=hsa"],
    )
