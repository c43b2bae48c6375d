import shutil
import tempfile
from pathlib import Path

from tiaro import kits, lo, sizing
from tiaro.mixer import switch_core
from tiaro.views import divider_layout, drivers_layout, input_layout, lef, mixer_layout, rules, spice

def blocks(kit, design):
    """Each block with the function that draws it."""
    found = [(switch_core(kit, design.mixer), mixer_layout.draw)]
    if design.drivers is not None:
        found.append((lo.drivers(kit, design.drivers), drivers_layout.draw))
    if design.divider is not None:
        found.append((lo.divider(kit, design.divider), divider_layout.draw))
        found.append((lo.input_stage(kit, design.divider), input_layout.draw))
    return found


def build(design_path: str | Path, output: str | Path, kit_name: str | None = None) -> list[Path]:
    """Write every view of every block into output, or nothing if any step fails."""
    design = sizing.load(design_path)
    if kit_name is not None and kit_name != design.kit:
        raise sizing.SizingError(f"{design_path} is a sizing for {design.kit}, not {kit_name}")
    kit = kits.load(design.kit)
    source = Path(design_path).as_posix()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=output.parent))
    try:
        for block, layout in blocks(kit, design):
            canvas = layout(kit, block)
            # the kit's KLayout deck reports no wide-line space, so the build checks it
            misses = rules.wide_space(kit, canvas.layout, canvas.cell)
            if misses:
                raise ValueError(f"{block.name}: " + "; ".join(misses))
            (staging / f"{block.name}.spice").write_text(spice.netlist(block, kit, source))
            canvas.layout.write(str(staging / f"{block.name}.gds"))
            (staging / f"{block.name}.lef").write_text(lef.abstract(canvas, block.ports, source))
        if output.exists():
            shutil.rmtree(output)
        staging.rename(output)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    return sorted(output.iterdir())
