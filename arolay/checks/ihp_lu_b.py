# ------------------------------------------------------------------
# ihp_lu_b.py: SG13G2 latch-up rule LU.b, N+ to substrate tie
# ------------------------------------------------------------------
#
# N+ is Activ outside pSD and nSD:block, and a substrate tie is P+
# (Activ in pSD) holding a Cont. Both count only outside NWell. Every
# point of N+ must lie within the LU.b distance of a tie, measured
# Euclidean, so a single N+ area that is only partly out of reach fails.

import math
import sys

import klayout.db as db

from arolay import kits
from arolay.checks import CheckError, Result, flat, main as run, nm_per_dbu, read_top

CHECK = "ihp_lu_b"
RULE  = "LU.b"
KIT   = "ihp-sg13g2"


# ---------------------------------------------------------------- layers
def diffusions(layout, cell, layers):
    """N+ areas and contacted P+ taps outside NWell, merged."""
    activ, psd, block, nwell, cont = (flat(layout, cell, layers[key])
                                      for key in ("Activ", "pSD", "nSD_block", "NWell", "Cont"))
    nplus = activ - psd - block - nwell
    pplus = (activ & psd) - nwell
    ties = pplus.interacting(cont.inside(pplus))
    return nplus.merged(), ties.merged()


# ---------------------------------------------------------------- distance
def disc(radius):
    """A polygon inside the circle of this radius (dbu), no more than 1 dbu short of it."""
    # The vertices sit 1 dbu inside the circle, so rounding them to the grid never
    # pushes the polygon outside it: a point it covers is truly within reach.
    inner = radius - 1
    sides = max(16, math.ceil(math.pi / math.acos(1 - 1 / max(inner, 2))))
    step = 2 * math.pi / sides
    return db.Polygon([db.Point(round(inner * math.cos(k * step)), round(inner * math.sin(k * step)))
                       for k in range(sides)])


def reach(ties, radius):
    return ties.minkowski_sum(disc(radius)).merged() + ties


def exact_distance(point, tie_edges):
    px, py = point
    best = math.inf
    for edge in tie_edges:
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        dx, dy = x2 - x1, y2 - y1
        length2 = dx * dx + dy * dy
        t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - x1) * dx + (py - y1) * dy) / length2))
        best = min(best, math.hypot(px - x1 - t * dx, py - y1 - t * dy))
    return best


def farthest(area, ties, low, tie_edges):
    """The point of area farthest from every tie (dbu) and its distance, by bisection on the reach."""
    box = area.bbox()
    anchor = next(next(ties.each()).each_point_hull())
    high = 3 + math.ceil(max(math.hypot(x - anchor.x, y - anchor.y)
                             for x in (box.left, box.right) for y in (box.bottom, box.top)))
    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    # the farthest corner or centre of what is left
    rest = area - reach(ties, low)
    candidates = []
    for polygon in rest.each():
        centre = polygon.bbox().center()
        candidates += [(p.x, p.y) for p in polygon.each_point_hull()] + [(centre.x, centre.y)]
    if not candidates:
        return None, 0.0
    return max(((exact_distance(point, tie_edges), point) for point in candidates))[::-1]


# ---------------------------------------------------------------- judge
def check_gds(path, top, kit=KIT):
    try:
        module = kits.load(kit)
        if not hasattr(module, "LAYERS") or "lu_tie_distance" not in getattr(module, "RULES", {}):
            raise CheckError(f"kit {kit} has no {RULE} rule")
        layout, cell = read_top(path, top)
        if cell.bbox().empty():
            raise CheckError(f"cell {top} is empty")
        nplus, ties = diffusions(layout, cell, module.LAYERS)
    except (CheckError, kits.KitError) as error:
        return Result(CHECK, error=str(error))

    scale = nm_per_dbu(layout)
    limit_um = module.RULES["lu_tie_distance"]
    limit = round(limit_um * 1000 / scale)

    def where(x, y):
        return f"x {float(x * scale) / 1000:.3f} um, y {float(y * scale) / 1000:.3f} um"

    # no tie at all
    worst = []
    if ties.is_empty():
        for area in nplus.each():
            centre = area.bbox().center()
            worst.append((math.inf, f"{RULE}: N+ Activ at {where(centre.x, centre.y)} "
                                    f"has no contacted P+ tap anywhere in {top}"))

    # out of reach, then measured
    else:
        tie_edges = list(ties.edges())
        suspect = nplus - reach(ties, limit)
        for area in nplus.interacting(suspect).each():
            point, distance = farthest(db.Region(area), ties, limit, tie_edges)
            if point is None or distance <= limit:
                continue
            distance_um = float(distance * scale) / 1000
            worst.append((distance, f"{RULE}: N+ Activ at {where(*point)} is {distance_um:.3f} um "
                                    f"from the nearest contacted P+ tap, beyond {limit_um:g} um"))

    # worst first
    worst.sort(key=lambda item: (-item[0], item[1]))
    findings = [line for _, line in worst]
    count = len(findings)
    summary = (f"{count} N+ area{'s' if count > 1 else ''} of {top} "
               f"out of {limit_um:g} um reach of a substrate tie")
    return Result(CHECK, findings, summary)


if __name__ == "__main__":
    sys.exit(run(CHECK, check_gds, kit=KIT))
