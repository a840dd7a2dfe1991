# ------------------------------------------------------------------
# sg13g2_res.py: rppd strip from the SG13_dev PCell
# ------------------------------------------------------------------
#
# One vertical rppd strip (b=0) drawn by the kit's PCell: a GatPoly body
# under SalBlock and PolyRes, a contacted head at each end. The leaf
# keeps the PCell's poly, contacts, SalBlock and PolyRes, draws pSD and
# EXTBlock over the whole slot so they merge between neighbours, widens
# SalBlock to the slot's sides for the same reason, and runs each head's
# Metal1 back over the body to the middle, so each head carries a band of
# Metal2 tracks. Magic writes rppd without EXTBlock, so the leaf always
# draws its own. The PCell draws one contact bar per head, which already
# keeps the Metal1 enclosure of CntB.h1. params (um): w, l.

import klayout.db as db

from arolay.kits import sg13g2 as KIT
from arolay.leaves import sg13g2_pcell as pcell
from arolay.geometry import box, round_up as up

STRAPS      = {"terminal": "Metal1", "track": "Metal2", "via": "Via1",
               "column": "Metal3", "column_via": "Via2"}
SHEET       = "b"
SHEET_NET   = "tie"
SHEET_LAYER = None
DUMMY_NET   = "tie"
WELL        = None

DRAWN       = ("GatPoly", "Cont", "Metal1", "SalBlock", "PolyRes")
PARAM_KEYS  = ("w", "l")
L_MIN_UM    = 0.5
TRACKS_MIN  = 4
TAP_H       = 2000          # lone unit's substrate tap


def rule(key):
    return round(KIT.RULES[key] * 1000)


VIA          = round(KIT.VIAS["Via1"]["size"] * 1000)
VIA_END      = round(KIT.VIAS["Via1"]["enclosure"][0] * 1000)
TRACK_W      = max(rule("Metal2_width"), VIA + 2 * round(KIT.VIAS["Via1"]["enclosure_min"][1] * 1000))
COLUMN_PAD   = round((KIT.VIAS["Via2"]["size"] + 2 * KIT.VIAS["Via2"]["enclosure_min"][0]) * 1000)
TRACK_PITCH  = up((TRACK_W + COLUMN_PAD) // 2 + rule("Metal2_space"), 5)
TRACK_END    = VIA // 2 + VIA_END
RPPD_ENC     = 180          # Rppd.b and Rppd.d: pSD and EXTBlock enclosure of the poly


# ---------------------------------------------------------------- parameters
def sizes(params):
    """Width and length in nm; ValueError if the kit has no such unit."""
    if not isinstance(params, dict):
        raise ValueError(f"resistor params must be a dict, not {params!r}")
    unknown = sorted(set(params) - set(PARAM_KEYS))
    if unknown:
        raise ValueError(f"resistor params: unknown keys {unknown} (accepted: {', '.join(PARAM_KEYS)})")
    for key in PARAM_KEYS:
        if key not in params:
            raise ValueError(f"resistor params: no '{key}'")
        if not isinstance(params[key], (int, float)) or isinstance(params[key], bool):
            raise ValueError(f"resistor params: {key} = {params[key]!r} is not a number")
    w, l = params["w"], params["l"]
    if not any(abs(w - width) < 1e-9 for width in KIT.RESISTOR_WIDTHS):
        raise ValueError(f"resistor params: w = {w} um is not a width of the kit's rppd units "
                         f"({', '.join(f'{x:g}' for x in KIT.RESISTOR_WIDTHS)})")
    length = round(l * 1000)
    if abs(length - l * 1000) > 1e-6 or length % 10:
        raise ValueError(f"resistor params: l = {l} um is not a multiple of 0.01 um")
    if l < L_MIN_UM:
        raise ValueError(f"resistor params: l = {l} um is below {L_MIN_UM} um")
    return round(w * 1000), length


# ---------------------------------------------------------------- plan
_plans = {}


def plan(params):
    key = sizes(params)
    if key not in _plans:
        _plans[key] = build_plan(*key)
    return _plans[key]


def build_plan(width, length):
    request = {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "b": "0"}
    found = pcell.regions("rppd", request, {name: KIT.LAYERS[name] for name in DRAWN})
    shapes = {name: found.get(name, db.Region()) for name in DRAWN}
    poly = shapes["GatPoly"].bbox()
    body = shapes["PolyRes"].bbox()
    heads = shapes["Metal1"].bbox()
    if body.width() != width or body.height() != length:
        raise ValueError(f"resistor: the rppd PCell drew a {body.width()} x {body.height()} nm body")

    # slot: the neighbour's poly clear of this SalBlock, Metal1 and poly spacing
    salblock = shapes["SalBlock"].bbox()
    pitch_x = up(max(salblock.width(),
                     poly.width() + rule("SalBlock_enc") + rule("SalBlock_Activ_space"),
                     heads.width() + rule("Metal1_wide_space"),
                     poly.width() + rule("GatPoly_space")))
    pitch_y = up(max(poly.height() + 2 * RPPD_ENC,
                     heads.height() + rule("Metal1_wide_space")))
    cx, cy = (body.left + body.right) // 2, (body.bottom + body.top) // 2
    cx -= cx % 5
    cy -= cy % 5
    shift = db.Trans(-cx, -cy)
    shapes = {name: region.transformed(shift) for name, region in shapes.items()}
    slot = box(-pitch_x // 2, -pitch_y // 2, pitch_x // 2, pitch_y // 2)
    salblock = salblock.transformed(shift)
    heads = heads.transformed(shift)

    # implant, EXTBlock and SalBlock to the slot edge
    shapes["pSD"] = db.Region(slot)
    shapes["EXTBlock"] = db.Region(slot)
    shapes["SalBlock"] = db.Region(box(slot.left, salblock.bottom, slot.right, salblock.top))

    # Metal1 from each head back to the middle
    gap = rule("Metal1_wide_space") // 2
    gap += gap % 5
    terminals = {"r1": box(heads.left, gap, heads.right, heads.top),
                 "r2": box(heads.left, heads.bottom, heads.right, -gap)}
    shapes["Metal1"] = (shapes["Metal1"] + db.Region(terminals["r1"]) + db.Region(terminals["r2"])).merged()

    # tracks from each strip end toward the middle
    first, last = heads.top - TRACK_END, gap + TRACK_END
    top = [first - k * TRACK_PITCH for k in range((first - last) // TRACK_PITCH + 1)]
    if len(top) < TRACKS_MIN:
        raise ValueError(f"resistor: l = {length / 1000:g} um holds fewer than {TRACKS_MIN} tracks a head")
    return {"shapes": shapes, "terminals": terminals, "pitch": (pitch_x, pitch_y), "slot": slot,
            "tracks": {"top": top, "bottom": [-y for y in top]}}


# ---------------------------------------------------------------- leaf interface
def pitch(params):
    return plan(params)["pitch"]


def terminals(params):
    drawn = plan(params)["terminals"]
    return {pin: (band, (drawn[pin].left, drawn[pin].bottom, drawn[pin].right, drawn[pin].top))
            for pin, band in (("r1", "top"), ("r2", "bottom"))}


def tracks(params):
    found = plan(params)["tracks"]
    return {band: list(ys) for band, ys in found.items()}, TRACK_W


def ring_gap(params):
    """Slot edge to the ptap ring: the ring's pSD reaches inside the ring
    by the implant enclosure and keeps EXTB.c to the slot's EXTBlock."""
    plan(params)
    implant = round(KIT.RING["implant_enclosure"] * 1000)
    return up(max(rule("EXTBlock_pSD_space") + implant, rule("SalBlock_Activ_space"), rule("pSD_space") + implant))


def draw(layout, kit, name, params):
    """The unit, unlabelled, centred on the origin."""
    cell = layout.create_cell(name)
    for layer, region in plan(params)["shapes"].items():
        cell.shapes(layout.layer(*kit.LAYERS[layer])).insert(region)
    return cell


# ---------------------------------------------------------------- lone unit
def alone(layout, kit, name, params):
    """The unit with a ptap for B beside it; pins in um."""
    drawn = plan(params)
    cell = draw(layout, kit, name, params)
    slot = drawn["slot"]

    # substrate tap right of the slot
    x1 = slot.right + ring_gap(params)
    tap = box(x1, -TAP_H // 2, x1 + rule("tap_width"), TAP_H // 2)
    implant = rule("pSD_ptap_enc")
    enc, size, space = rule("Cont_Activ_enc"), rule("Cont_size"), rule("Cont_space")
    put = lambda layer, shape: cell.shapes(layout.layer(*kit.LAYERS[layer])).insert(shape)
    put("Activ", tap)
    put("pSD", tap.enlarged(implant, implant))
    put("Metal1", tap)
    y = tap.bottom + enc
    while y + size <= tap.top - enc:
        put("Cont", box(tap.left + enc, y, tap.left + enc + size, y + size))
        y += size + space

    um = lambda b: tuple(v / 1000 for v in (b.left, b.bottom, b.right, b.top))
    pins = [{"name": pin.upper(), "layer": "Metal1", "box": um(b)} for pin, b in drawn["terminals"].items()]
    pins.append({"name": "B", "layer": "Metal1", "box": um(tap)})
    return cell, pins
