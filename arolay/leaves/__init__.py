# ------------------------------------------------------------------
# leaves: unit devices of each kit, drawn from kit layers
# ------------------------------------------------------------------

import klayout.db as db

from arolay.leaves import sky130_pnp


class LeafError(ValueError):
    pass


# kit name and unit name to the module that draws it
DRAWERS = {
    ("sky130A", "pnp_w3p40"): sky130_pnp,
}


def drawer(kit, unit):
    try:
        return DRAWERS[(kit.NAME, unit)]
    except KeyError:
        raise LeafError(f"kit '{kit.NAME}' has no drawn leaf '{unit}'") from None


def pitch_nm(kit, unit):
    return drawer(kit, unit).PITCH


def pin_shapes(layout, cell, kit, pins):
    """A pin box and its text on the pin purpose of each pin's metal."""
    for pin in pins:
        index = layout.layer(*kit.PINS[pin["layer"]])
        x1, y1, x2, y2 = (round(v / layout.dbu) for v in pin["box"])
        cell.shapes(index).insert(db.Box(x1, y1, x2, y2))
        cell.shapes(index).insert(db.Text(pin["name"], db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def alone(kit, unit):
    """The unit as its own top cell, terminals labelled C, B, E."""
    module = drawer(kit, unit)
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell = module.draw(layout, kit, unit)
    pins = module.pins()
    pin_shapes(layout, cell, kit, pins)
    return layout, cell, pins
