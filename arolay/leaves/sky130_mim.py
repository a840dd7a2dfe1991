# ------------------------------------------------------------------
# sky130_mim.py: cap_mim_m3_1 unit drawn from kit layers
# ------------------------------------------------------------------
#
# A square capm top plate of side w over a met3 bottom plate, the top
# plate contacted by via3 to a met4 plate. The met3 plate runs to the
# slot edge, so the bottom plates of neighbouring slots merge into one
# sheet, and the capm plates keep the capm spacing across the slot edge.
# The dimensions are this project's own; nothing is read from a kit cell.

import klayout.db as db

from arolay.geometry import array_1d, box, cut

STRAPS = {"terminal": "met4", "track": "met5", "via": "via4",
          "column": "met4", "column_via": "via4"}
SHEET       = "c1"
SHEET_NET   = "own"
SHEET_LAYER = "met3"
DUMMY_NET   = "sheet"
WELL        = None

BAND       = "top"
MIN_TRACKS = 2
TIE_HEIGHT = 1000           # met4 tie of a dummy, nm


def nm(kit, rule):
    return round(kit.RULES[rule] * 1000)


def up10(value):
    """Round up to 10 nm, so half of it stays on the 5 nm grid."""
    return -(-value // 10) * 10


def side_nm(kit, params):
    """The capm side in nm, after checking the unit's sizes."""
    if not isinstance(params, dict) or "w" not in params:
        raise ValueError(f"mim unit needs a side w in um, got {params!r}")
    extra = set(params) - {"w", "l"}
    if extra:
        raise ValueError(f"mim unit takes w and l only, got {sorted(extra)}")
    w = params["w"]
    l = params.get("l", w)
    if l != w:
        raise ValueError(f"mim unit is square, got w={w} l={l}")
    low, high = kit.MIM_SIDE_RANGE
    if not isinstance(w, (int, float)) or not low <= w <= high:
        raise ValueError(f"sky130_fd_pr__cap_mim_m3_1 has no model for w={w!r} um (from {low} to {high} um)")
    side = round(w * 1000)
    if abs(side - w * 1000) > 1e-6 or side % 10:
        raise ValueError(f"mim side w={w} um is not a multiple of 0.01 um")
    return side


# ---------------------------------------------------------------- geometry (nm)
def geometry(params, kit=None):
    """Every dimension of one unit, from its side and the kit rules."""
    if kit is None:
        from arolay.kits import sky130 as kit
    side = side_nm(kit, params)
    half = side // 2
    via3 = nm(kit, "via3_size")

    # dummy tie: via3 on met3 beside the capm, under a met4 stub
    tie_via_x = half + nm(kit, "capm_via3_space") + via3 // 2
    tie_end = tie_via_x + via3 // 2 + nm(kit, "met4_via3_enc")

    # capm gap across the slot edge
    gap = max(nm(kit, "capm_space"),
              tie_end - half + nm(kit, "met4_wide_space"),
              2 * nm(kit, "capm_via3_space") + via3)
    gap = up10(gap)

    # met5 tracks over the top plate
    track = nm(kit, "met5_width")
    step = up10(track + nm(kit, "met5_space"))
    landing = nm(kit, "via4_size") + 2 * nm(kit, "met4_via4_enc")
    count = max(MIN_TRACKS, (side + gap) // step)
    while count > MIN_TRACKS and (count - 1) * step + landing > side:
        count -= 1
    ys = [(2 * k - (count - 1)) * step // 2 for k in range(count)]
    plate_half_y = max(half, up10((count - 1) * step + landing) // 2)

    pitch_x = side + gap
    pitch_y = max(side + gap, count * step, 2 * plate_half_y + nm(kit, "met4_wide_space"))
    pitch_y = up10(pitch_y)
    return {
        "half": half, "pitch": (pitch_x, pitch_y), "tracks": ys, "track": track,
        "plate": (-half, -plate_half_y, half, plate_half_y),
        "tie_via_x": tie_via_x, "tie_end": tie_end,
    }


def pitch(params):
    return geometry(params)["pitch"]


def terminals(params):
    return {"c0": (BAND, geometry(params)["plate"])}


def tracks(params):
    g = geometry(params)
    return {BAND: list(g["tracks"])}, g["track"]


def ring_gap(params):
    """Clear of capm by the capm-to-unrelated-met3 rule, whatever the ring carries."""
    from arolay.kits import sky130 as kit
    geometry(params, kit)
    return up10(nm(kit, "capm_met3_space"))


# ---------------------------------------------------------------- drawing
def layers(layout, kit):
    return {key: layout.layer(*spec) for key, spec in kit.LAYERS.items()}


def draw(layout, kit, name, params):
    """Draw the unit into a new cell, with no labels."""
    g = geometry(params, kit)
    L = layers(layout, kit)
    cell = layout.create_cell(name)
    half = g["half"]
    px, py = g["pitch"]

    # bottom plate to the slot edge
    cell.shapes(L["met3"]).insert(box(-px // 2, -py // 2, px // 2, py // 2))

    # top plate and its contacts
    cell.shapes(L["capm"]).insert(box(-half, -half, half, half))
    inset = nm(kit, "capm_via3_enc")
    size, space = nm(kit, "via3_size"), nm(kit, "via3_space")
    xs = array_1d(-half + inset, half - inset, size, space)
    keep_out = db.Region([landing_clearance(kit, g, y) for y in g["tracks"]])
    for x in xs:
        for y in xs:
            via = cut(x, y, size)
            if keep_out.interacting(db.Region(via)).is_empty():
                cell.shapes(L["via3"]).insert(via)
    cell.shapes(L["met4"]).insert(box(*g["plate"]))
    return cell


def landing_clearance(kit, g, y):
    """Where a strap via4 lands on the plate, with room for via3 beside it.

    Magic holds the capm contact and via4 on one met4 plane and never
    stacks them, so the via3 array leaves the via4 landings empty.
    """
    x = (g["plate"][0] + g["plate"][2]) // 2
    reach = nm(kit, "via4_size") // 2 + nm(kit, "met4_via4_enc") + nm(kit, "met4_via3_enc")
    return box(x - reach, y - reach, x + reach, y + reach)


def draw_dummy(layout, kit, name, params, body):
    """The unit with its top plate tied to the bottom plate inside the slot."""
    g = geometry(params, kit)
    L = layers(layout, kit)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))

    # met4 stub to via3 on the met3 plate
    size, space = nm(kit, "via3_size"), nm(kit, "via3_space")
    enclosure = nm(kit, "met4_via3_enc")
    cell.shapes(L["met4"]).insert(box(g["half"] - size, -TIE_HEIGHT // 2, g["tie_end"], TIE_HEIGHT // 2))
    for y in array_1d(-TIE_HEIGHT // 2 + enclosure, TIE_HEIGHT // 2 - enclosure, size, space):
        cell.shapes(L["via3"]).insert(cut(g["tie_via_x"], y, size))
    return cell


def alone(layout, kit, name, params):
    """The unit as its own top cell, with C0 on the met4 plate and C1 on met3."""
    g = geometry(params, kit)
    cell = draw(layout, kit, name, params)
    um = lambda v: v / 1000
    x1, y1, x2, y2 = g["plate"]
    edge = g["pitch"][1] // 2
    clear = g["half"] + nm(kit, "capm_met3_enc")
    pins = [
        {"name": "C0", "layer": "met4", "box": (um(x1), um(y1), um(x2), um(y2))},
        {"name": "C1", "layer": "met3", "box": (um(x1), um(clear), um(x2), um(edge))},
    ]
    return cell, pins
