# ------------------------------------------------------------------
# rings.py: closed guard ring loops around the array
# ------------------------------------------------------------------
#
# The collector rings of the units abut each other and the guard ring,
# so every tap layer merges into one mesh, and tap rows inside a MOS array
# cross it from side to side. The guard ring is therefore taken as what is
# left of each flattened layer once the array area is removed: the box
# around every slot's drawing, leaving out the ring's implants and well,
# which a unit may draw past its pitch and into the ring.

import sys

import klayout.db as db

from arolay import kits
from arolay.checks import CheckError, Result, flat, main as run, read_top, slots

CHECK = "rings"


# ---------------------------------------------------------------- geometry
def band(x1, y1, x2, y2):
    if x1 >= x2 or y1 >= y2:
        return None
    return db.Box(x1, y1, x2, y2)


def side_bands(array_box, outer_box):
    """The four straight sides between the array and the ring's outer edge, corners excluded."""
    a, o = array_box, outer_box
    return {
        "left":   band(o.left, a.bottom, a.left, a.top),
        "right":  band(a.right, a.bottom, o.right, a.top),
        "bottom": band(a.left, o.bottom, a.right, a.bottom),
        "top":    band(a.left, a.top, a.right, o.top),
    }


def encloses(polygon, array):
    for k in range(polygon.holes()):
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(k))))
        if (array - hole).is_empty():
            return True
    return False


def open_sides(rest, array_box):
    """Sides whose band holds no piece running its whole length."""
    result = []
    for side, box in side_bands(array_box, rest.bbox()).items():
        if box is None:
            result.append(side)
            continue
        spans = [piece.bbox() for piece in (rest & db.Region(box)).each_merged()]
        if side in ("left", "right"):
            whole = any(s.bottom == box.bottom and s.top == box.top for s in spans)
        else:
            whole = any(s.left == box.left and s.right == box.right for s in spans)
        if not whole:
            result.append(side)
    return result


# ---------------------------------------------------------------- judges
def judge_loop(key, rest, array):
    """rest must merge with min_coherence, so a loop closed only at a point counts as open."""
    pieces = list(rest.each_merged())
    if not pieces:
        return [f"{key}: no guard ring outside the array"]

    ring = next((p for p in pieces if encloses(p, array)), None)
    if ring is None:
        sides = open_sides(rest, array.bbox())
        if len(sides) > 1:
            where = f" on the {', '.join(sides[:-1])} and {sides[-1]} sides"
        else:
            where = f" on the {sides[0]} side" if sides else " at a corner"
        return [f"{key}: guard ring open{where}, no closed loop around the array"]

    findings = []
    if len(pieces) > 1:
        extra = len(pieces) - 1
        findings.append(f"{key}: {extra} more shape{'s' if extra > 1 else ''} outside the array besides the guard ring")
    if ring.holes() != 1:
        findings.append(f"{key}: guard ring has {ring.holes()} holes, expected one")
    return findings


def judge_cuts(key, cuts, tap_rest, array):
    on_tap = cuts.inside(tap_rest)
    outer_box = tap_rest.bbox() if not tap_rest.is_empty() else array.bbox()
    findings = []
    for side, box in side_bands(array.bbox(), outer_box).items():
        if box is None or on_tap.inside(db.Region(box)).is_empty():
            findings.append(f"{key}: no cuts in the guard ring tap on the {side} side")
    return findings


def check_gds(path, top, kit="sky130A"):
    try:
        kit = kits.load(kit)
        layers = kit.LAYERS
        loops = (kit.RING["tap"],) + tuple(kit.RING["conductors"])
        cuts = next(iter(kit.RING["cuts"]))
        layout, cell = read_top(path, top)
        overhang = [layers[key] for key in list(kit.RING["implants"].values()) + [kit.RING["well"]] if key]
        boxes = [slot.box for slot in slots(layout, cell, overhang)]
        array = db.Region(db.Region(boxes).bbox())
    except (CheckError, kits.KitError) as error:
        return Result(CHECK, error=str(error))

    # loop layers
    findings = []
    rests = {}
    for key in loops:
        rests[key] = flat(layout, cell, layers[key]) - array
        rests[key].min_coherence = True
        findings += judge_loop(key, rests[key], array)

    # contacts on every side
    findings += judge_cuts(cuts, flat(layout, cell, layers[cuts]), rests[loops[0]], array)

    failed = sorted({line.split(":")[0] for line in findings}, key=(loops + (cuts,)).index)
    return Result(CHECK, findings, f"guard ring of {top} fails on {', '.join(failed)}")


if __name__ == "__main__":
    sys.exit(run(CHECK, check_gds))
