# ------------------------------------------------------------------
# sg13g2_mos.py: single-gate MOS units from SG13_dev PCells
# ------------------------------------------------------------------
#
# The device is the kit's nmos or pmos PCell with ng=1: one vertical gate
# on a horizontal Activ strip, a contact column on each side. The leaf
# widens both contact columns into Metal1 bars (source left, drain right),
# lifts the gate into a contacted poly head above the Activ and runs a
# Metal1 gate bar from the head down over the channel, so the Metal2
# tracks of one band cross all three bars. pmos units fill their slot
# with pSD and NWell. params (um): device ("nmos" or "pmos"), w, l.

import klayout.db as db

from arolay.kits import sg13g2 as KIT
from arolay.leaves import sg13g2_pcell as pcell
from arolay.geometry import box, edges_1d as cut_row, round_up as up

STRAPS      = {"terminal": "Metal1", "track": "Metal2", "via": "Via1",
               "column": "Metal3", "column_via": "Via2"}
SHEET       = "b"
SHEET_NET   = "tie"
SHEET_LAYER = None
DUMMY_NET   = "tie"

# The tiler reads one well per module, and this module also draws nmos
# units, which have none; well(params) gives the right one per unit.
WELL        = "NWell"

BAND        = "main"
DRAWN       = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")


def rule(key):
    """A kit rule in nm."""
    return round(KIT.RULES[key] * 1000)


# ---------------------------------------------------------------- rules (nm)
VIA          = round(KIT.VIAS["Via1"]["size"] * 1000)
VIA_END      = round(KIT.VIAS["Via1"]["enclosure"][0] * 1000)
VIA_SIDE     = round(KIT.VIAS["Via1"]["enclosure_min"][0] * 1000)
VIA2         = round(KIT.VIAS["Via2"]["size"] * 1000)
VIA2_M2      = round(KIT.VIAS["Via2"]["enclosure_min"][0] * 1000)
CONT         = rule("Cont_size")
CONT_SP      = rule("Cont_space")
M1_SPACE     = rule("Metal1_space")
M1_CONT_END  = rule("Metal1_Cont_enc")

BAR          = VIA + 2 * VIA_SIDE                      # every Metal1 bar holds a via across it
TRACK_W      = max(rule("Metal2_width"), VIA + 2 * round(KIT.VIAS["Via1"]["enclosure_min"][1] * 1000))
COLUMN_PAD   = VIA2 + 2 * VIA2_M2
TRACK_PITCH  = up((TRACK_W + COLUMN_PAD) // 2 + rule("Metal2_space"), 5)
TRACK_END    = VIA // 2 + VIA_END                      # bar end to the nearest track centre
TRACKS_MIN   = 5
W_MIN        = 2 * TRACK_END + (TRACKS_MIN - 1) * TRACK_PITCH
TAP_W        = rule("tap_width")


# ---------------------------------------------------------------- parameters
class Unit:
    """The checked sizes of one unit, in nm."""

    def __init__(self, params):
        if not isinstance(params, dict):
            raise ValueError(f"MOS unit params must be a table, not {params!r}")
        keys = {"device", "w", "l"}
        missing, unknown = keys - set(params), set(params) - keys
        if missing or unknown:
            raise ValueError(f"MOS unit params: missing {sorted(missing)}, unknown {sorted(unknown)}")
        if params["device"] not in ("nmos", "pmos"):
            raise ValueError(f"MOS unit: device {params['device']!r} is neither nmos nor pmos")
        self.pmos = params["device"] == "pmos"
        self.model = KIT.DEVICES[params["device"]]
        self.w = self.size(params, "w")
        self.l = self.size(params, "l")
        w_min, w_max, l_min, l_max = (round(v * 1000) for v in KIT.MOS_RANGES[self.model])
        if not w_min <= self.w <= w_max or not l_min <= self.l <= l_max:
            raise ValueError(f"MOS unit: {self.model} has no model for w={self.w / 1000:g} l={self.l / 1000:g}")
        if self.w < W_MIN:
            raise ValueError(f"MOS unit: w={self.w / 1000:g} holds fewer than {TRACKS_MIN} tracks; the least is {W_MIN / 1000:g}")

    @staticmethod
    def size(params, key):
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"MOS unit: {key}={value!r} is not a size in um")
        size = round(value * 1000)
        if abs(size - value * 1000) > 1e-6 or size % 10:
            raise ValueError(f"MOS unit: {key}={value!r} is not a multiple of 10 nm")
        return size

    def pcell_params(self):
        return {"model": self.model, "w": f"{self.w / 1000:g}u", "l": f"{self.l / 1000:g}u", "ng": "1"}


# ---------------------------------------------------------------- plan
_plans = {}


def plan(params):
    """Every shape of the unit (as Regions), its terminals, tracks and pitch, in nm."""
    unit = Unit(params)
    key = (unit.model, unit.w, unit.l)
    if key not in _plans:
        _plans[key] = build_plan(unit)
    return _plans[key]


def build_plan(unit):
    found = pcell.regions("pmos" if unit.pmos else "nmos", unit.pcell_params(),
                          {name: KIT.LAYERS[name] for name in DRAWN})
    shapes = {name: found.get(name, db.Region()) for name in DRAWN}

    # device frame from the PCell: Activ strip, one gate, two contact columns
    activ = shapes["Activ"].bbox()
    gate = (shapes["GatPoly"] & shapes["Activ"]).bbox()
    poly = shapes["GatPoly"].bbox()
    contacts = sorted((b for b in shapes["Cont"].each()), key=lambda p: p.bbox().left)
    source_right = contacts[0].bbox().right
    drain_left = contacts[-1].bbox().left
    if gate.width() != unit.l or gate.height() != unit.w:
        raise ValueError(f"MOS unit: the {unit.model} PCell drew a {gate.width()} x {gate.height()} nm gate")

    # gate bar: even width, so its centre is on the grid, clear of both diffusion bars
    gate_centre = (gate.left + gate.right) // 2
    gate_centre -= gate_centre % 5
    bar_a, bar_b = gate_centre - BAR // 2, gate_centre - BAR // 2 + BAR
    if bar_a - source_right < M1_SPACE or drain_left - bar_b < M1_SPACE:
        raise ValueError(f"MOS unit: l={unit.l / 1000:g} leaves no room for the gate bar between the source and drain bars")

    # poly head above the Activ with one contact under the gate bar
    head_cont = activ.top + rule("Cont_GatPoly_Activ")
    head_top = head_cont + CONT + rule("Cont_GatPoly_enc")
    cont_x = gate_centre - CONT // 2
    shapes["GatPoly"] = (shapes["GatPoly"] + db.Region(box(gate.left, poly.bottom, gate.right, head_top))).merged()
    shapes["Cont"] += db.Region(box(cont_x, head_cont, cont_x + CONT, head_cont + CONT))

    # Metal1 bars
    terminals = {
        "s": box(source_right - BAR, activ.bottom, source_right, activ.top),
        "d": box(drain_left, activ.bottom, drain_left + BAR, activ.top),
        "g": box(bar_a, activ.bottom, bar_b, activ.top),
    }
    gate_bar = box(bar_a, activ.bottom, bar_b, head_cont + CONT + M1_CONT_END)
    shapes["Metal1"] = (shapes["Metal1"] + db.Region(terminals["s"]) + db.Region(terminals["d"])
                        + db.Region(gate_bar)).merged()

    # slot: Activ, Metal1, poly and implant spacing to the neighbours
    metal = shapes["Metal1"].bbox()
    width = max(activ.width() + rule("Activ_space"), metal.width() + M1_SPACE)
    if unit.pmos:
        width = max(width, activ.width() + 2 * rule("pSD_pActiv_enc"))
    bottom = min(poly.bottom - rule("GatPoly_space") // 2, gate.bottom - rule("pSD_pgate_enc"))
    top = max(head_top + rule("GatPoly_space") // 2, gate.top + rule("pSD_pgate_enc"))
    pitch_x, pitch_y = up(width), up(top - bottom)
    cx = (activ.left + activ.right) // 2
    cy = (bottom + top) // 2
    cx -= cx % 5
    cy -= cy % 5
    slot = box(cx - pitch_x // 2, cy - pitch_y // 2, cx + pitch_x // 2, cy + pitch_y // 2)
    if unit.pmos:
        shapes["pSD"] = db.Region(slot)
        shapes["NWell"] = db.Region(slot)

    # centre the slot on the origin
    shift = db.Trans(-cx, -cy)
    shapes = {name: region.transformed(shift) for name, region in shapes.items() if not region.is_empty()}
    terminals = {pin: b.transformed(shift) for pin, b in terminals.items()}
    slot = slot.transformed(shift)
    gate = gate.transformed(shift)
    activ = activ.transformed(shift)

    # Metal2 tracks, spread over the band
    lo, hi = activ.bottom + TRACK_END, activ.top - TRACK_END
    count = (hi - lo) // TRACK_PITCH + 1
    step = ((hi - lo) // (count - 1)) // 10 * 10
    first = lo + (hi - lo - step * (count - 1)) // 2
    first += -first % 5
    tracks = [first + i * step for i in range(count)]

    return {"unit": unit, "shapes": shapes, "terminals": terminals, "tracks": tracks,
            "pitch": (pitch_x, pitch_y), "slot": slot, "gate": gate}


# ---------------------------------------------------------------- leaf interface
def well(params):
    """The well drawn to the slot edge: NWell for pmos, none for nmos."""
    return "NWell" if Unit(params).pmos else None


def pitch(params):
    return plan(params)["pitch"]


def terminals(params):
    return {pin: (BAND, (b.left, b.bottom, b.right, b.top)) for pin, b in plan(params)["terminals"].items()}


def tracks(params):
    return {BAND: list(plan(params)["tracks"])}, TRACK_W


def margin(slot, region):
    """Least distance from the region's extent to the slot edge."""
    b = region.bbox()
    return min(b.left - slot.left, slot.right - b.right, b.bottom - slot.bottom, slot.top - b.top)


def ring_gap(params):
    """Room between the slots and a tap ring. A ptap ring's pSD reaches
    inside the ring by the implant enclosure, so it also keeps the pSD
    spacing to the nmos Activ and gate; an ntap ring clears the pSD."""
    drawn = plan(params)
    slot, shapes = drawn["slot"], drawn["shapes"]
    implant = round(KIT.RING["implant_enclosure"] * 1000)
    gap = max(rule("Activ_space") - margin(slot, shapes["Activ"]),
              M1_SPACE - margin(slot, shapes["Metal1"]),
              rule("GatPoly_Activ_space") - margin(slot, shapes["GatPoly"]))
    if drawn["unit"].pmos:
        gap = max(gap, rule("pSD_ntap_space"))
    else:
        gap = max(gap,
                  rule("pSD_nActiv_space") + implant - margin(slot, shapes["Activ"]),
                  rule("pSD_ngate_space") + implant - margin(slot, db.Region(drawn["gate"])))
    return up(gap)


def draw(layout, kit, name, params):
    """The unit, unlabelled, centred on the origin."""
    cell = layout.create_cell(name)
    for layer, region in plan(params)["shapes"].items():
        cell.shapes(layout.layer(*kit.LAYERS[layer])).insert(region)
    return cell


def tap_strip(x1, x2, top):
    """A contacted Activ strip from x1 to x2 with its top edge at y = top, as {layer: [box]}."""
    bottom = top - TAP_W
    enc = rule("Cont_Activ_enc")
    strip = box(x1, bottom, x2, top)
    cuts = [box(x, bottom + enc, x + CONT, bottom + enc + CONT)
            for x in cut_row(x1 + enc, x2 - enc, CONT, CONT_SP)]
    return {"Activ": [strip], "Cont": cuts, "Metal1": [strip]}


def alone(layout, kit, name, params):
    """The unit with a bulk tap below it, and its pins in um."""
    drawn = plan(params)
    unit, slot = drawn["unit"], drawn["slot"]
    cell = draw(layout, kit, name, params)
    gap = ring_gap(params)

    # bulk tap: ntap in the well for pmos, ptap for nmos
    top = slot.bottom - gap
    shapes = tap_strip(slot.left, slot.right, top)
    if unit.pmos:
        enc = rule("NWell_ntap_enc")
        shapes["NWell"] = [box(slot.left - max(gap, enc), top - TAP_W - enc,
                               slot.right + max(gap, enc), slot.top + gap)]
    else:
        enc = rule("pSD_ptap_enc")
        shapes["pSD"] = [box(slot.left - enc, top - TAP_W - enc, slot.right + enc, top + enc)]
    for layer, boxes in shapes.items():
        index = layout.layer(*kit.LAYERS[layer])
        for b in boxes:
            cell.shapes(index).insert(b)

    um = lambda b: (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
    pins = [{"name": pin.upper(), "layer": "Metal1", "box": um(b)} for pin, b in drawn["terminals"].items()]
    pins.append({"name": "B", "layer": "Metal1", "box": um(shapes["Metal1"][0])})
    return cell, pins
