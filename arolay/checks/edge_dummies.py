# ------------------------------------------------------------------
# edge_dummies.py: dummies on every outer slot of an array
# ------------------------------------------------------------------

import sys

from arolay import kits
from arolay.checks import CheckError, Result, main as run, read_top, slots
from arolay.placement import DUMMY

CHECK = "edge_dummies"


def summary(findings, where):
    count = len(findings)
    return f"{count} active slot{'s' if count > 1 else ''} on the edge of {where}"


# ---------------------------------------------------------------- placement
def check_placement(placement):
    recipe = placement.recipe
    findings = []
    for r, c, label, x, y in placement.slots():
        edge = r in (0, placement.rows - 1) or c in (0, placement.cols - 1)
        if edge and label != DUMMY:
            findings.append(f"{recipe.devices[label].name} at row {r}, column {c} "
                            f"(x {x / 1000:.3f} um, y {y / 1000:.3f} um) is an active slot on the array edge")
    return Result(CHECK, findings, summary(findings, recipe.name))


# ---------------------------------------------------------------- GDS
def outer(slot, found):
    """True when no other slot lies beyond this one on some side."""
    # Rows and columns are bands half a slot wide around the origin, so a
    # slot nudged by a few nm still counts in its own row and column.
    half_w, half_h = slot.box.width() / 2, slot.box.height() / 2
    sides = {"left": False, "right": False, "bottom": False, "top": False}
    for other in found:
        if other is slot:
            continue
        dx, dy = other.x - slot.x, other.y - slot.y
        if abs(dy) < half_h:
            if dx < -half_w:
                sides["left"] = True
            elif dx > half_w:
                sides["right"] = True
        if abs(dx) < half_w:
            if dy < -half_h:
                sides["bottom"] = True
            elif dy > half_h:
                sides["top"] = True
    return not all(sides.values())


def check_gds(path, top, kit="sky130A"):
    try:
        kits.load(kit)
        layout, cell = read_top(path, top)
        found = slots(layout, cell)
    except (CheckError, kits.KitError) as error:
        return Result(CHECK, error=str(error))

    # top row first, as the pattern is written
    um = layout.dbu
    findings = []
    for slot in sorted(found, key=lambda s: (-s.y, s.x)):
        if slot.name != DUMMY and outer(slot, found):
            findings.append(f"{slot.name} at x {slot.x * um:.3f} um, y {slot.y * um:.3f} um "
                            f"is an active slot on the array edge")
    return Result(CHECK, findings, summary(findings, top))


if __name__ == "__main__":
    sys.exit(run(CHECK, check_gds))
