# ------------------------------------------------------------------
# ihp_wide_metal.py: SG13G2 space beside wide metal lines
# ------------------------------------------------------------------
#
# The wide part of a line is what survives shrinking the merged metal
# by half the width threshold and growing it back, so a line exactly at
# the threshold is not wide. Its space to any metal of the same layer,
# itself included, is measured square to facing edges that run side by
# side for more than the run threshold.

import sys

import klayout.db as db

from arolay import kits
from arolay.checks import CheckError, Result, flat, main as run, nm_per_dbu, read_top

CHECK = "ihp_wide_metal"
KIT   = "ihp-sg13g2"

# rules that leave metal under a marker layer out of the wide part
EXEMPT = {"TM2.bR": "IND"}


# ---------------------------------------------------------------- measure
def wide_part(metal, half):
    return (metal.sized(-half).sized(half) & metal).merged()


def frame(edge):
    """Length of edge and the distances of a point along and across its line."""
    length = edge.length()
    ux, uy = edge.d().x / length, edge.d().y / length

    def along(point):
        return (point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy

    def across(point):
        return (point.y - edge.p1.y) * ux - (point.x - edge.p1.x) * uy

    return length, along, across


def facing(edge, other):
    """(start, end) along edge over which the other runs beside it."""
    length, along, _ = frame(edge)
    ends = (along(other.p1), along(other.p2))
    return max(0.0, min(ends)), min(length, max(ends))


def on_wide(edge, wide_edges, tolerance):
    """(start, end) along edge of every stretch lying on an edge of the wide part."""
    length, along, across = frame(edge)
    near = wide_edges.interacting(db.Region(edge.bbox().enlarged(tolerance, tolerance)))

    # wide edges on the line of edge
    stretches = []
    for wide in near.each():
        if max(abs(across(wide.p1)), abs(across(wide.p2))) > tolerance:
            continue
        ends = (along(wide.p1), along(wide.p2))
        start, end = max(0.0, min(ends)), min(length, max(ends))
        if end > start:
            stretches.append((start, end))

    # joined where they touch
    joined = []
    for start, end in sorted(stretches):
        if joined and start <= joined[-1][1]:
            joined[-1][1] = max(joined[-1][1], end)
        else:
            joined.append([start, end])
    return joined


def violations(metal, exempt, space, width, run_min, tolerance):
    """(measured space, run, centre) of every spot closer than space beside a wide part, all dbu."""
    wide = wide_part(metal - exempt, width // 2)
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    # An edge of the pair may run partly along a narrow stretch of the same
    # line, so the run is taken again over the part lying on the wide edge.
    # Shrinking and growing an off-angle line rounds the wide part's corners
    # to whole database units, so its edges may lie slightly off the drawn
    # edge; a wide edge within one grid step across counts as on it.
    found = []
    for pair in metal.space_check(space, metrics=db.Metrics.Projection, min_projection=run_min + 1).each():
        run_beside = 0
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            if own.length() == 0:
                continue
            low, high = facing(own, other)
            for start, end in on_wide(own, wide_edges, tolerance):
                run_beside = max(run_beside, min(end, high) - max(start, low))
        if run_beside > run_min:
            found.append((pair.distance(), run_beside, pair.bbox().center()))
    return found


# ---------------------------------------------------------------- judge
def check_gds(path, top, kit=KIT):
    try:
        module = kits.load(kit)
        if not hasattr(module, "WIDE_SPACING"):
            raise CheckError(f"kit {kit} has no wide-line spacing rules")
        layout, cell = read_top(path, top)
        if cell.bbox().empty():
            raise CheckError(f"cell {top} is empty")
    except (CheckError, kits.KitError) as error:
        return Result(CHECK, error=str(error))

    scale = nm_per_dbu(layout)

    def dbu(um):
        return round(um * 1000 / scale)

    # An odd width in dbu would leave a line exactly at the threshold wide.
    odd = [rule for rule, (_, _, width, _) in module.WIDE_SPACING.items() if dbu(width) % 2]
    if odd:
        return Result(CHECK, error=f"width threshold of {', '.join(odd)} is an odd number of database units")

    def um(value):
        return f"{float(value * scale) / 1000:.3f}"

    # every rule on every layer
    tolerance = dbu(module.GRID_NM / 1000)
    layers = module.LAYERS
    order = list(layers)
    worst = []
    for rule, (names, space, width, run_min) in module.WIDE_SPACING.items():
        exempt = flat(layout, cell, layers[EXEMPT[rule]]) if rule in EXEMPT else db.Region()
        for name in names:
            metal = flat(layout, cell, layers[name])
            if metal.is_empty():
                continue
            for measured, length, centre in violations(metal, exempt, dbu(space), dbu(width), dbu(run_min), tolerance):
                shortfall = dbu(space) - measured
                worst.append((-shortfall, order.index(name), name, rule, centre.x, centre.y,
                              f"{name} {rule}: space {um(measured)} um, below {space:g} um, beside a line "
                              f"wider than {width:g} um over a run of {um(length)} um "
                              f"at x {um(centre.x)} um, y {um(centre.y)} um"))

    # worst first
    worst.sort(key=lambda item: item[:6])
    findings = [item[-1] for item in worst]
    rules = sorted({item[3] for item in worst}, key=list(module.WIDE_SPACING).index)
    count = len(findings)
    summary = f"{count} wide-line space violation{'s' if count > 1 else ''} in {top} ({', '.join(rules)})"
    return Result(CHECK, findings, summary)


if __name__ == "__main__":
    sys.exit(run(CHECK, check_gds, kit=KIT))
