# ------------------------------------------------------------------
# sky130_res.py: precision poly resistor strip drawn from kit layers
# ------------------------------------------------------------------
#
# One vertical p+ poly strip, centred on the origin, in the p-substrate:
#   body    poly under the poly_res marker (66/13), length l
#   heads   poly past each end of the marker, with licon slots, li1,
#           mcon and a met1 terminal that runs back over the body to
#           the middle, so each head carries a band of met2 tracks
#   marker  urpm (79/20) for res_xhigh_po, rpm (86/20) for res_high_po
# Magic skips the licon slots under rpm or urpm: it reads each whole head,
# plus 0.08 um into poly_res, as one poly-to-li1 contact and reports l as
# the poly_res length, so the slots only serve the KLayout deck. psdm, npc
# and the marker fill the slot and merge between neighbours. The
# dimensions are this project's own; nothing is read from a kit cell.

import klayout.db as db

from arolay.kits import sky130
from arolay.geometry import edges_1d as spread

# ---------------------------------------------------------------- interface
STRAPS      = {"terminal": "met1", "track": "met2", "via": "via",
               "column": "met3", "column_via": "via2"}
SHEET       = "b"
SHEET_NET   = "tie"
SHEET_LAYER = None
DUMMY_NET   = "tie"
WELL        = None

# marker layer and model family of each kind
KINDS = {
    "xhigh": ("urpm", "sky130_fd_pr__res_xhigh_po"),
    "high":  ("rpm",  "sky130_fd_pr__res_high_po"),
}
PARAM_KEYS = ("w", "l", "kind")
L_MIN_UM   = 0.5
TAP_W      = 410            # lone unit's substrate tap
TAP_H      = 2000


def nm(key):
    return round(sky130.RULES[key] * 1000)


def up5(value):
    return -(-value // 5) * 5


# ---------------------------------------------------------------- parameters
def sizes(params):
    """Half width, half length (nm) and kind of a params dict; ValueError if the kit has no such unit."""
    if not isinstance(params, dict):
        raise ValueError(f"resistor params must be a dict, not {params!r}")
    unknown = sorted(set(params) - set(PARAM_KEYS))
    if unknown:
        raise ValueError(f"resistor params: unknown keys {unknown} (accepted: {', '.join(PARAM_KEYS)})")
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"resistor params: no '{key}'")
        if not isinstance(params[key], (int, float)) or isinstance(params[key], bool):
            raise ValueError(f"resistor params: {key} = {params[key]!r} is not a number")
    kind = params.get("kind", "xhigh")
    if kind not in KINDS:
        raise ValueError(f"resistor params: kind = {kind!r} (accepted: {', '.join(KINDS)})")

    w, l = params["w"], params["l"]
    if not any(abs(w - width) < 1e-9 for width in sky130.RESISTOR_WIDTHS):
        raise ValueError(f"resistor params: w = {w} um has no model "
                         f"(widths: {', '.join(f'{x:g}' for x in sky130.RESISTOR_WIDTHS)})")
    length = round(l * 1000)
    if abs(length - l * 1000) > 1e-6 or length % 10:
        raise ValueError(f"resistor params: l = {l} um is not a multiple of 0.01 um")
    if l < L_MIN_UM:
        raise ValueError(f"resistor params: l = {l} um is below {L_MIN_UM} um")
    return round(w * 1000) // 2, length // 2, kind


def model(params):
    """Subcircuit name of the width's own model, e.g. sky130_fd_pr__res_xhigh_po_2p85."""
    half_w, _, kind = sizes(params)
    return f"{KINDS[kind][1]}_{2 * half_w // 1000}p{2 * half_w % 1000 // 10:02d}"


# ---------------------------------------------------------------- geometry (nm)
def frame(params):
    """Half width, half length, strip end and the slot's half sizes."""
    half_w, half_l, _ = sizes(params)
    end = half_l + nm("res_head")
    slot_x = half_w + nm("res_space") // 2
    slot_y = end + nm("res_end_space") // 2
    return half_w, half_l, end, slot_x, slot_y


def marker_half(params):
    """Half sizes of the rpm or urpm box: the slot, grown to the marker's width rule."""
    half_w, _, end, slot_x, slot_y = frame(params)
    enclosure = nm("rpm_poly_enc")
    return (max(slot_x, half_w + enclosure, up5(-(-nm("rpm_width") // 2))),
            max(slot_y, end + enclosure))


def metal_half(params):
    """Half width of the met1 terminals: the strip, or enough for a via and its enclosure."""
    half_w = frame(params)[0]
    return max(half_w, up5(nm("via_size") // 2 + nm("met1_via_enc")))


def middle_gap(params):
    """Half the space between the two heads' met1, the wide-metal space above 3 um."""
    wide = 2 * metal_half(params) > nm("met1_wide_width")
    return nm("met1_wide_space" if wide else "met1_space") // 2


def head_slots(half_w, base):
    """Licon slots of the head whose marker edge is at y = base, counted upward."""
    enclosure = nm("res_slot_poly_enc")
    width, length = nm("res_slot_width"), nm("res_slot_length")
    x1, x2 = -half_w + enclosure, half_w - enclosure
    slots = []

    # long side across the strip where the strip is wide enough
    if x2 - x1 >= length:
        for x in spread(x1, x2, length, nm("res_slot_end_gap")):
            for y in spread(base, base + length, width, nm("res_slot_space")):
                slots.append(db.Box(x, y, x + length, y + width))
    else:
        for x in spread(x1, x2, width, nm("res_slot_space")):
            slots.append(db.Box(x, base, x + width, base + length))
    return slots


def cut_grid(x1, y1, x2, y2, size, space):
    return [db.Box(x, y, x + size, y + size)
            for x in spread(x1, x2, size, space) for y in spread(y1, y2, size, space)]


def mirrored(shapes):
    flip = db.Trans(db.Trans.M0)
    return [shape.transformed(flip) for shape in shapes]


# ---------------------------------------------------------------- drawing
def draw(layout, kit, name, params):
    """The unit, unlabelled, centred on the origin."""
    half_w, half_l, end, slot_x, slot_y = frame(params)
    marker = KINDS[sizes(params)[2]][0]
    cell = layout.create_cell(name)
    L = {key: layout.layer(*spec) for key, spec in kit.LAYERS.items()}

    def put(layer, shapes):
        for shape in shapes:
            cell.shapes(L[layer]).insert(shape)

    # strip, body marker and implants
    put("poly", [db.Box(-half_w, -end, half_w, end)])
    put("poly_res", [db.Box(-half_w, -half_l, half_w, half_l)])
    mark_x, mark_y = marker_half(params)
    put(marker, [db.Box(-mark_x, -mark_y, mark_x, mark_y)])
    put("psdm", [db.Box(-slot_x, -slot_y, slot_x, slot_y)])
    put("npc", [db.Box(-slot_x, -slot_y, slot_x, slot_y)])

    # heads: slots, li1 over the contact region, mcon
    inner = half_l - nm("res_slot_poly_enc")
    enclosure = nm("met1_mcon_enc")
    top = head_slots(half_w, half_l)
    li = [db.Box(-half_w, inner, half_w, end)]
    mcon = cut_grid(-half_w + enclosure, inner + enclosure, half_w - enclosure, end - enclosure,
                    nm("mcon_size"), nm("mcon_space"))
    put("licon1", top + mirrored(top))
    put("li1", li + mirrored(li))
    put("mcon", mcon + mirrored(mcon))

    # met1 terminals
    for _, (x1, y1, x2, y2) in terminals(params).values():
        put("met1", [db.Box(x1, y1, x2, y2)])
    return cell


# ---------------------------------------------------------------- tiling
def pitch(params):
    _, _, _, slot_x, slot_y = frame(params)
    return 2 * slot_x, 2 * slot_y


def terminals(params):
    """Each head's met1 runs from its strip end back to the middle of the body."""
    end = frame(params)[2]
    half = metal_half(params)
    gap = middle_gap(params)
    return {"r1": ("top",    (-half, gap, half, end)),
            "r2": ("bottom", (-half, -end, half, -gap))}


def tracks(params):
    """Tracks from each strip end toward the middle, a via and its enclosure inside the terminal."""
    width = nm("via_size") + 2 * nm("met2_via_enc")
    step = width + nm("met2_space")
    margin = nm("via_size") // 2 + nm("met1_via_enc")
    _, (_, low, _, high) = terminals(params)["r1"]
    first, last = high - margin, low + margin
    top = [first - k * step for k in range((first - last) // step + 1)]
    return {"top": top, "bottom": [-y for y in top]}, width


def ring_gap(params):
    """Slot edge to the guard ring's tap: the implant spacing, past any marker overhang."""
    _, _, _, slot_x, slot_y = frame(params)
    mark_x, mark_y = marker_half(params)
    overhang = max(mark_x - slot_x, mark_y - slot_y)
    return up5(max(nm("res_diff_space"), overhang + nm("psdm_space") + nm("implant_tap_enc")))


# ---------------------------------------------------------------- lone unit
def alone(layout, kit, name, params):
    """The unit with a ptap for B beside it; pins in um."""
    cell = draw(layout, kit, name, params)
    L = {key: layout.layer(*spec) for key, spec in kit.LAYERS.items()}
    _, half_l, end, slot_x, _ = frame(params)

    # substrate tap right of the slot
    x1 = slot_x + ring_gap(params)
    tap = db.Box(x1, -TAP_H // 2, x1 + TAP_W, TAP_H // 2)
    implant = nm("implant_tap_enc")
    cell.shapes(L["tap"]).insert(tap)
    cell.shapes(L["psdm"]).insert(tap.enlarged(implant, implant))
    cell.shapes(L["li1"]).insert(tap)
    cell.shapes(L["met1"]).insert(tap)
    inset = nm("licon_tap_enc")
    for cut in cut_grid(tap.left + inset, tap.bottom + inset, tap.right - inset, tap.top - inset,
                        nm("licon_size"), nm("licon_space")):
        cell.shapes(L["licon1"]).insert(cut)
    inset = nm("met1_mcon_enc")
    for cut in cut_grid(tap.left + inset, tap.bottom + inset, tap.right - inset, tap.top - inset,
                        nm("mcon_size"), nm("mcon_space")):
        cell.shapes(L["mcon"]).insert(cut)

    # pins on each head and on the tap
    half = metal_half(params)
    um = lambda v: v / 1000
    pins = [
        {"name": "R1", "layer": "met1", "box": (um(-half), um(half_l), um(half), um(end))},
        {"name": "R2", "layer": "met1", "box": (um(-half), um(-end), um(half), um(-half_l))},
        {"name": "B",  "layer": "met1", "box": tuple(um(v) for v in (tap.left, tap.bottom, tap.right, tap.top))},
    ]
    return cell, pins
