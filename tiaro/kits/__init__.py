import importlib

KITS = ("sg13g2", "sky130")


class KitError(ValueError):
    pass


def load(name: str):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': tiaro knows {', '.join(KITS)}")
    return importlib.import_module(f"tiaro.kits.{name}").load()
