# ------------------------------------------------------------------
# sg13g2_mim.py: cap_cmim unit from the SG13_dev PCell
# ------------------------------------------------------------------
#
# A square MIM of side w drawn by the kit's cmim PCell: the MIM over a
# Metal5 bottom plate, Vmim up to a TopMetal1 top plate. The leaf keeps
# the MIM, the Vmim array and the top plate, stretches the top plate in y
# so it holds a TopVia2 at each of its two TopMetal2 tracks, and draws
# Metal5 over the whole slot, so the bottom plates merge into one sheet.
# A dummy's top plate runs right, past the MIM, to TopVia1 on the sheet.
# No guard ring is drawn around the MIM: with one, it reads as a cap_rfcmim.

import klayout.db as db

from arolay.kits import sg13g2 as KIT
from arolay.leaves import sg13g2_pcell as pcell
from arolay.geometry import box, round_up as up

STRAPS      = {"terminal": "TopMetal1", "track": "TopMetal2", "via": "TopVia2",
               "column": "TopMetal1", "column_via": "TopVia2"}
SHEET       = "c1"
SHEET_NET   = "own"
SHEET_LAYER = "Metal5"
DUMMY_NET   = "sheet"
WELL        = None

BAND        = "top"
TRACKS      = 2
DRAWN       = ("MIM", "Vmim", "TopMetal1")


def rule(key):
    return round(KIT.RULES[key] * 1000)


def via(name):
    """Size and the enclosure below and above of a kit via, nm."""
    spec = KIT.VIAS[name]
    return (round(spec["size"] * 1000),
            round(min(spec["enclosure"][0], spec["enclosure_min"][0]) * 1000),
            round(min(spec["enclosure"][1], spec["enclosure_min"][1]) * 1000))


TV2, TV2_BELOW, TV2_ABOVE = via("TopVia2")
TV1, TV1_BELOW, TV1_ABOVE = via("TopVia1")
TV1_SPACE   = round(KIT.VIAS["TopVia1"]["space"] * 1000)
TRACK_W     = up(max(rule("TopMetal2_width"), TV2 + 2 * TV2_ABOVE))
# room beside each track for the tiler's column pad, TopVia2 in TopMetal1
COLUMN_PAD  = TV2 + 2 * TV2_BELOW
TRACK_PITCH = up((TRACK_W + max(TRACK_W, COLUMN_PAD)) // 2 + rule("TopMetal2_space"))
LANDING     = TV2 + 2 * TV2_BELOW                  # top plate height that holds one TopVia2


# ---------------------------------------------------------------- parameters
def side_nm(params):
    """The MIM side in nm, after checking the unit's sizes."""
    if not isinstance(params, dict) or "w" not in params:
        raise ValueError(f"mim unit needs a side w in um, got {params!r}")
    extra = set(params) - {"w", "l"}
    if extra:
        raise ValueError(f"mim unit takes w and l only, got {sorted(extra)}")
    w = params["w"]
    l = params.get("l", w)
    if l != w:
        raise ValueError(f"mim unit is square, got w={w} l={l}")
    low, high = KIT.MIM_SIDE_RANGE
    if isinstance(w, bool) or not isinstance(w, (int, float)) or not low <= w <= high:
        raise ValueError(f"cap_cmim has no model for w={w!r} um (from {low} to {high} um)")
    side = round(w * 1000)
    if abs(side - w * 1000) > 1e-6 or side % 10:
        raise ValueError(f"mim side w={w} um is not a multiple of 0.01 um")
    return side


# ---------------------------------------------------------------- geometry (nm)
_plans = {}


def plan(params):
    side = side_nm(params)
    if side not in _plans:
        _plans[side] = build_plan(side)
    return _plans[side]


def build_plan(side):
    size = f"{side / 1000:g}u"
    found = pcell.regions("cmim", {"w": size, "l": size}, {name: KIT.LAYERS[name] for name in DRAWN})
    mim = found["MIM"].bbox()
    if mim.width() != side or mim.height() != side:
        raise ValueError(f"mim: the cmim PCell drew a {mim.width()} x {mim.height()} nm MIM")
    cx, cy = (mim.left + mim.right) // 2, (mim.bottom + mim.top) // 2
    cx -= cx % 5
    cy -= cy % 5
    shift = db.Trans(-cx, -cy)
    shapes = {name: region.transformed(shift) for name, region in found.items()}
    mim = mim.transformed(shift)
    half = side // 2

    # tracks, and the top plate stretched to land a TopVia2 on each
    ys = [(2 * k - (TRACKS - 1)) * TRACK_PITCH // 2 for k in range(TRACKS)]
    pcell_plate = shapes["TopMetal1"].bbox()
    plate_y = max(pcell_plate.top, up(ys[-1] + LANDING // 2, 5))
    plate = box(pcell_plate.left, -plate_y, pcell_plate.right, plate_y)
    shapes["TopMetal1"] = (shapes["TopMetal1"] + db.Region(plate)).merged()

    # dummy tie: TopVia1 past the MIM, under the top plate run right
    tie_x1 = half + rule("TopMetal1_MIM_space")
    tie_x2 = tie_x1 + TV1
    tie_end = tie_x2 + TV1_ABOVE

    # pitch: top plates apart by the TopMetal1 space, a dummy's run
    # included; tracks of neighbouring rows apart by the TopMetal2 space
    pitch_x = up(max(plate.width() + rule("TopMetal1_space"),
                     tie_end - plate.left + rule("TopMetal1_space"),
                     side + rule("MIM_space"),
                     2 * (tie_x2 + TV1_BELOW)))
    pitch_y = up(max(plate.height() + rule("TopMetal1_space"),
                     TRACKS * TRACK_PITCH,
                     (TRACKS - 1) * TRACK_PITCH + TRACK_W + rule("TopMetal2_space"),
                     side + rule("MIM_space")))
    slot = box(-pitch_x // 2, -pitch_y // 2, pitch_x // 2, pitch_y // 2)
    shapes["Metal5"] = db.Region(slot)
    return {"shapes": shapes, "plate": plate, "tracks": ys, "pitch": (pitch_x, pitch_y),
            "slot": slot, "half": half, "tie": (tie_x1, tie_x2, tie_end)}


def pitch(params):
    return plan(params)["pitch"]


def terminals(params):
    b = plan(params)["plate"]
    return {"c0": (BAND, (b.left, b.bottom, b.right, b.top))}


def tracks(params):
    return {BAND: list(plan(params)["tracks"])}, TRACK_W


def ring_gap(params):
    """Only the Metal5 sheet reaches the slot edge; the ring carries no
    Metal5, so the gap is the MIM's own Metal5 enclosure."""
    plan(params)
    return up(rule("Metal5_MIM_enc"))


# ---------------------------------------------------------------- drawing
def draw(layout, kit, name, params):
    """The unit, unlabelled, centred on the origin."""
    cell = layout.create_cell(name)
    for layer, region in plan(params)["shapes"].items():
        cell.shapes(layout.layer(*kit.LAYERS[layer])).insert(region)
    return cell


def draw_dummy(layout, kit, name, params, body):
    """The unit with its top plate tied to the Metal5 sheet inside the slot."""
    drawn = plan(params)
    plate = drawn["plate"]
    tie_x1, tie_x2, tie_end = drawn["tie"]
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))

    # the top plate run right to a column of TopVia1 on the sheet
    cell.shapes(layout.layer(*kit.LAYERS["TopMetal1"])).insert(box(plate.left, plate.bottom, tie_end, plate.top))
    index = layout.layer(*kit.LAYERS["TopVia1"])
    y, last = plate.bottom + TV1_ABOVE, plate.top - TV1_ABOVE
    while y + TV1 <= last:
        cell.shapes(index).insert(box(tie_x1, y, tie_x2, y + TV1))
        y += TV1 + TV1_SPACE
    return cell


def alone(layout, kit, name, params):
    """The unit as its own top cell, C0 on the top plate and C1 on the sheet beside the MIM."""
    drawn = plan(params)
    cell = draw(layout, kit, name, params)
    plate, slot = drawn["plate"], drawn["slot"]
    clear = drawn["half"] + rule("Metal5_MIM_enc")
    um = lambda b: tuple(v / 1000 for v in (b.left, b.bottom, b.right, b.top))
    pins = [
        {"name": "C0", "layer": "TopMetal1", "box": um(plate)},
        {"name": "C1", "layer": "Metal5", "box": um(box(clear, -1000, slot.right, 1000))},
    ]
    return cell, pins
