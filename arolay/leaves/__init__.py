# ------------------------------------------------------------------
# leaves: unit devices of each kit, drawn from kit layers
# ------------------------------------------------------------------

import importlib

import klayout.db as db


class LeafError(ValueError):
    pass


def unit_of(kit, unit):
    if unit not in kit.UNITS:
        raise LeafError(f"kit '{kit.NAME}' has no unit '{unit}'")
    return kit.UNITS[unit]


def drawer(kit, unit):
    """The leaf module that draws the unit."""
    leaf = unit_of(kit, unit)["leaf"]
    try:
        return importlib.import_module(f"arolay.leaves.{kit.LEAF_PREFIX}_{leaf}")
    except ModuleNotFoundError:
        raise LeafError(f"kit '{kit.NAME}' has no drawn leaf '{leaf}' for unit '{unit}'") from None


def params(kit, unit):
    return dict(unit_of(kit, unit)["params"])


def pitch_nm(kit, unit):
    """Slot pitch (x, y) in nm."""
    return tuple(drawer(kit, unit).pitch(params(kit, unit)))


def pin_shapes(layout, cell, kit, pins):
    """A pin box on the pin purpose of each pin's metal, and its text on the
    purpose the kit labels with (the pin purpose, or the text purpose that
    the SG13G2 KLayout LVS deck reads)."""
    texts = getattr(kit, "PIN_TEXTS", kit.PINS)
    for pin in pins:
        index = layout.layer(*kit.PINS[pin["layer"]])
        x1, y1, x2, y2 = (round(v / layout.dbu) for v in pin["box"])
        cell.shapes(index).insert(db.Box(x1, y1, x2, y2))
        text = layout.layer(*texts[pin["layer"]])
        cell.shapes(text).insert(db.Text(pin["name"], db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def alone(kit, unit):
    """The unit as its own top cell, every pin labelled in upper case."""
    module = drawer(kit, unit)
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell, pins = module.alone(layout, kit, unit, params(kit, unit))
    pin_shapes(layout, cell, kit, pins)
    return layout, cell, pins
