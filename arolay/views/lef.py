# ------------------------------------------------------------------
# lef.py: LEF abstract from a tiled cell and its pins
# ------------------------------------------------------------------

import klayout.db as db


class ViewError(ValueError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    region = db.Region()
    if index is not None:
        region.insert(cell.begin_shapes_rec(index))
    return region.merged()


def _boxes(region):
    boxes = [p.bbox() for p in region.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


def write(layout, cell, pins, ports, kit, metals=("met1", "met2", "met3"), local=("li1",)):
    """Each pin on its own metal, OBS over every other piece of metal."""
    if not pins:
        raise ViewError(f"cell {cell.name} has no pins")
    names = [p["name"] for p in pins]
    if sorted(names) != sorted(ports):
        raise ViewError(f"cell {cell.name}: pins {names} differ from ports {ports}")
    dbu = layout.dbu
    box = cell.bbox()
    if box.empty():
        raise ViewError(f"cell {cell.name} is empty")
    um = lambda v: f"{v * dbu:.3f}"

    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;"]

    # pins in port order
    pin_regions = {m: db.Region() for m in local + metals}
    by_name = {p["name"]: p for p in pins}
    for name in ports:
        pin = by_name[name]
        if pin["layer"] not in metals:
            raise ViewError(f"pin {name} is on {pin['layer']}, not a routing metal")
        x1, y1, x2, y2 = (round(v / dbu) for v in pin["box"])
        shape = db.Box(x1, y1, x2, y2)
        pin_regions[pin["layer"]].insert(shape)
        lines += [f"  PIN {name}",
                  "    DIRECTION INOUT ;",
                  "    USE SIGNAL ;",
                  "    PORT",
                  f"      LAYER {pin['layer']} ;",
                  f"        RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;",
                  "    END",
                  f"  END {name}"]

    # obstructions
    lines.append("  OBS")
    for metal in local + metals:
        rest = _region(layout, cell, kit.LAYERS[metal]) - pin_regions[metal]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        for x1, y1, x2, y2 in _boxes(rest):
            lines.append(f"      RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
