# ------------------------------------------------------------------
# centroid.py: device centroids against the array centroid
# ------------------------------------------------------------------

import sys

from arolay import kits
from arolay.checks import CheckError, Result, main as run, nm, nm_per_dbu, read_top, slots
from arolay.placement import DUMMY, centroid_of, centroid_offsets, off_grid

CHECK = "centroid"


# ---------------------------------------------------------------- judge
def judge(points, grid_nm, where):
    """points: (device name or DUMMY, x_nm, y_nm) of every slot."""
    centre = centroid_of([(x, y) for _, x, y in points])
    by_name = {}
    for name, x, y in points:
        if name != DUMMY:
            by_name.setdefault(name, []).append((x, y))
    if not by_name:
        raise CheckError(f"{where} has no active slots")

    # worst device first
    offsets = centroid_offsets(by_name, centre)
    findings = []
    for name in off_grid(offsets, grid_nm):
        cx, cy = centroid_of(by_name[name])
        findings.append(f"{name} centroid is {nm(offsets[name])} nm off the array centroid "
                        f"(dx {nm(cx - centre[0])} nm, dy {nm(cy - centre[1])} nm)")
    summary = (f"{len(findings)} of {len(by_name)} devices in {where} off the array centroid "
               f"by half the {grid_nm} nm grid or more")
    return Result(CHECK, findings, summary)


# ---------------------------------------------------------------- sources
def check_placement(placement):
    recipe = placement.recipe
    points = []
    for _, _, label, x, y in placement.slots():
        name = DUMMY if label == DUMMY else recipe.devices[label].name
        points.append((name, x, y))
    try:
        return judge(points, placement.grid_nm, recipe.name)
    except CheckError as error:
        return Result(CHECK, error=str(error))


def check_gds(path, top, kit="sky130A"):
    try:
        grid_nm = kits.load(kit).GRID_NM
        layout, cell = read_top(path, top)
        scale = nm_per_dbu(layout)
        points = [(slot.name, slot.x * scale, slot.y * scale) for slot in slots(layout, cell)]
        return judge(points, grid_nm, top)
    except (CheckError, kits.KitError) as error:
        return Result(CHECK, error=str(error))


if __name__ == "__main__":
    sys.exit(run(CHECK, check_gds))
