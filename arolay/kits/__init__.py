# ------------------------------------------------------------------
# kits/__init__.py: kit lookup by name
# ------------------------------------------------------------------

import importlib

KITS = ("sky130A", "ihp-sg13g2")

_MODULES = {
    "sky130A":    "arolay.kits.sky130",
    "ihp-sg13g2": "arolay.kits.sg13g2",
}


class KitError(ValueError):
    pass


def load(name):
    if name not in _MODULES:
        raise KitError(f"unknown kit '{name}': the kits are {', '.join(KITS)}")
    return importlib.import_module(_MODULES[name])
