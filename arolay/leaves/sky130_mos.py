# ------------------------------------------------------------------
# sky130_mos.py: single-gate, stacked and cascode MOS units
# ------------------------------------------------------------------
#
# The gates are vertical poly stripes on one horizontal diffusion strip,
# source on the left and drain on the right. Each diffusion node has one
# column of contacts up to a vertical met1 bar; each gate rises to a
# poly head above the diffusion and reaches a met1 bar that runs down
# over its own channel. All bars end on the diffusion edges of one band,
# so the met2 tracks of the tiler cross every bar.
# Gates in series on g (a stack) share one poly head and one gate bar:
# their poly is joined above the diffusion, and the diffusion between
# them is left uncontacted.
# params (um): device, w, l, optionally stack (gates in series, default
# 1), and for a cascode also cascode and lc, where device and cascode are
# keys of the kit's DEVICES.

import klayout.db as db

from arolay.kits import sky130 as KIT
from arolay.geometry import box, round_up as up

STRAPS      = {"terminal": "met1", "track": "met2", "via": "via",
               "column": "met3", "column_via": "via2"}
SHEET       = "b"
SHEET_NET   = "tie"
SHEET_LAYER = None
DUMMY_NET   = "tie"

# The tiler reads one well per module, and this module also draws nfet
# units, which have none; well(params) gives the right one per unit.
WELL        = "nwell"

BAND        = "main"


def rule(key):
    """A kit rule in nm."""
    return round(KIT.RULES[key] * 1000)


def array_1d(lo, hi, size, space):
    """Left edges of the most cuts of one size that fit in [lo, hi], centred, on the 5 nm grid."""
    pitch = size + space
    n = (hi - lo + space) // pitch
    if n < 1:
        return []
    span = n * pitch - space
    start = lo + (hi - lo - span) // 2
    start -= start % 5
    return [start + i * pitch for i in range(n)]


def cut_grid(x1, y1, x2, y2, size, space):
    return [db.Box(x, y, x + size, y + size)
            for x in array_1d(x1, x2, size, space) for y in array_1d(y1, y2, size, space)]


# ---------------------------------------------------------------- rules (nm)
LICON, LICON_SP = rule("licon_size"), rule("licon_space")
MCON, MCON_SP   = rule("mcon_size"), rule("mcon_space")
VIA             = rule("via_size")
CONTACT_GATE    = rule("licon_gate_space")
MCON_ENC        = rule("met1_mcon_enc_min")
MCON_ENC_END    = rule("met1_mcon_enc")
LI_ENC_END      = rule("li_licon_enc")
M1_SPACE        = rule("met1_space")
WIDE_M1         = rule("met1_wide_width")
STACK_GAP       = rule("poly_space")                    # uncontacted diffusion between gates in series

BAR             = VIA + 2 * rule("met1_via_enc")        # every met1 bar holds a via at its centre
BAR_OUT         = CONTACT_GATE - MCON_ENC               # diffusion bar's inner edge, past the gate edge
GATE_INSET      = M1_SPACE - BAR_OUT                    # gate bar's edge, inside the gate edge
DIFF_END        = max(CONTACT_GATE + LICON + rule("licon_diff_enc"), rule("diff_gate_ext"))
L_MIN           = BAR + 2 * GATE_INSET

TRACK_W         = VIA + 2 * rule("met2_via_enc_min")
# Room beside each track for the 0.28 um met2 pad under a via2 where the
# tiler lands a track on its met3 column.
COLUMN_PAD      = 280
TRACK_PITCH     = (TRACK_W + COLUMN_PAD) // 2 + rule("met2_space")
TRACK_END       = VIA // 2 + rule("met1_via_enc")       # band edge to the nearest track centre
TRACKS_MIN      = 3
W_MIN           = 2 * TRACK_END + (TRACKS_MIN - 1) * TRACK_PITCH

TAP_W           = LICON + 2 * rule("licon_tap_enc")     # lone unit's bulk tap strip


# ---------------------------------------------------------------- parameters
class Unit:
    """The checked sizes of one unit, in nm."""

    def __init__(self, params):
        if not isinstance(params, dict):
            raise ValueError(f"MOS unit params must be a table, not {params!r}")
        keys = {"device", "w", "l"}
        if "cascode" in params or "lc" in params:
            keys |= {"cascode", "lc"}
        if "stack" in params:
            keys.add("stack")
        missing, unknown = keys - set(params), set(params) - keys
        if missing or unknown:
            raise ValueError(f"MOS unit params: missing {sorted(missing)}, unknown {sorted(unknown)}")

        self.stack = params.get("stack", 1)
        if isinstance(self.stack, bool) or not isinstance(self.stack, int) or self.stack < 1:
            raise ValueError(f"MOS unit: stack={self.stack!r} is not a whole number of 1 or more")
        self.w = self.size(params, "w")
        devices = [(params["device"], self.size(params, "l"))] * self.stack
        if "cascode" in params:
            devices.append((params["cascode"], self.size(params, "lc")))
        self.models, self.lengths = [], []
        for device, length in devices:
            if device not in ("nmos", "nmos_lvt", "pmos", "pmos_lvt"):
                raise ValueError(f"MOS unit: device '{device}' is none of nmos, nmos_lvt, pmos, pmos_lvt")
            model = KIT.DEVICES[device]
            w_min, w_max, l_min, l_max = (round(v * 1000) for v in KIT.MOS_RANGES[model])
            if not w_min <= self.w <= w_max or not l_min <= length <= l_max:
                raise ValueError(f"MOS unit: {model} has no model for w={self.w / 1000:g} l={length / 1000:g}")
            if length < L_MIN:
                raise ValueError(f"MOS unit: l={length / 1000:g} leaves no room for the gate bar; the least is {L_MIN / 1000:g}")
            self.models.append(model)
            self.lengths.append(length)
        if self.w < W_MIN:
            raise ValueError(f"MOS unit: w={self.w / 1000:g} holds fewer than {TRACKS_MIN} tracks; the least is {W_MIN / 1000:g}")

        polarity = {model.startswith("sky130_fd_pr__pfet") for model in self.models}
        if len(polarity) != 1:
            raise ValueError("MOS unit: a cascode needs both devices of one polarity")
        self.pmos = polarity.pop()
        self.lvt = [model.endswith("_lvt") for model in self.models]

    @staticmethod
    def size(params, key):
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"MOS unit: {key}={value!r} is not a size in um")
        size = round(value * 1000)
        if abs(size - value * 1000) > 1e-6 or size % 5:
            raise ValueError(f"MOS unit: {key}={value!r} is off the 5 nm grid")
        return size


# ---------------------------------------------------------------- plan
def node_gap(unit):
    """Diffusion between two gates: room for a contacted bar, and lvtn
    clear of the other gate where only one of them is low-vt."""
    gap = max(BAR + 2 * (M1_SPACE - GATE_INSET), 2 * CONTACT_GATE + LICON)
    if len(set(unit.lvt)) > 1:
        gap = max(gap, rule("lvtn_gate_space"))
    return up(gap, 10)


def gate_bar(x1, x2):
    """The gate bar over a gate from x1 to x2: an even width, so a via
    centred on it is on the grid, and narrower than wide metal, whose
    larger spacing the bars beside it do not keep."""
    room = x2 - x1 - 2 * GATE_INSET
    width = min(room, WIDE_M1 - 10) // 10 * 10
    a = x1 + GATE_INSET + (room - width) // 10 * 5
    return a, a + width


def plan(params):
    """Every shape of the unit, its terminals, tracks and pitch, in nm."""
    unit = Unit(params)
    shapes = {}

    def put(layer, *boxes):
        shapes.setdefault(layer, []).extend(boxes)

    # x: gates, node gaps, contact columns and bars
    gap = node_gap(unit)
    steps = [STACK_GAP] * (unit.stack - 1) + [gap] * (len(unit.lengths) - unit.stack)
    span = sum(unit.lengths) + sum(steps)
    bars_width = span + 2 * (BAR_OUT + BAR)
    left = -(bars_width // 10) * 5 + BAR_OUT + BAR
    gates, x = [], left
    for length, step in zip(unit.lengths, steps + [0]):
        gates.append((x, x + length))
        x += length + step
    right = gates[-1][1]
    groups = [("g", gates[:unit.stack], unit.lvt[0])]
    if len(gates) > unit.stack:
        groups.append(("gc", gates[unit.stack:], unit.lvt[-1]))

    # y: diffusion, then the poly head above it
    head_space = rule("licon_poly_pdiff_space" if unit.pmos else "licon_poly_diff_space")
    endcap = rule("poly_endcap")
    height = unit.w + head_space + LICON + rule("licon_poly_enc_end") + endcap
    ybot = -(height // 10) * 5 + endcap
    ytop = ybot + unit.w
    head = ytop + head_space

    lvtn_enc = rule("lvtn_gate_enc")
    lvtn_pitch = 2 * lvtn_enc + rule("lvtn_space") if any(unit.lvt) else 0
    pitch_x = up(max(bars_width + M1_SPACE,
                     span + 2 * DIFF_END + rule("diff_space"),
                     span + 2 * DIFF_END + 2 * rule("implant_diff_enc"),
                     span + lvtn_pitch), 10)
    pitch_y = up(max(height + rule("poly_space"), unit.w + lvtn_pitch), 10)
    slot = box(-pitch_x // 2, -pitch_y // 2, pitch_x // 2, pitch_y // 2)

    # diffusion, implant, well
    put("diff", box(left - DIFF_END, ybot, right + DIFF_END, ytop))
    put("psdm" if unit.pmos else "nsdm", slot)
    if unit.pmos:
        put("nwell", slot)

    # contacted diffusion nodes: source, middle, drain
    columns = [("s", left - CONTACT_GATE - LICON)]
    if len(groups) == 2:
        middle = (gates[unit.stack - 1][1] + gates[unit.stack][0]) // 2
        columns.append(("m", middle - LICON // 2))
    columns.append(("d", right + CONTACT_GATE))
    terminals = {}
    end = rule("licon_diff_enc_end")
    for pin, x1 in columns:
        x2 = x1 + LICON
        licons = cut_grid(x1, ybot + end, x2, ytop - end, LICON, LICON_SP)
        mcons = cut_grid(x1, ybot + MCON_ENC_END, x2, ytop - MCON_ENC_END, MCON, MCON_SP)
        put("licon1", *licons)
        put("mcon", *mcons)
        li_lo = min(licons[0].bottom - LI_ENC_END, mcons[0].bottom)
        li_hi = max(licons[-1].top + LI_ENC_END, mcons[-1].top)
        put("li1", box(x1, li_lo, x2, li_hi))
        if pin == "s":
            bar = (x2 + MCON_ENC - BAR, x2 + MCON_ENC)
        elif pin == "d":
            bar = (x1 - MCON_ENC, x1 - MCON_ENC + BAR)
        else:
            bar = ((x1 + x2) // 2 - BAR // 2, (x1 + x2) // 2 + BAR // 2)
        put("met1", box(bar[0], ybot, bar[1], ytop))
        terminals[pin] = box(bar[0], ybot, bar[1], ytop)

    # gates with their poly heads
    enc_end = rule("licon_poly_enc_end")
    npc_enc = rule("npc_licon_enc")
    lvtn_spans = []
    for pin, group, lvt in groups:
        x1, x2 = group[0][0], group[-1][1]
        a, b = gate_bar(x1, x2)
        for g1, g2 in group:
            put("poly", box(g1, ybot - endcap, g2, head + LICON + enc_end))
        if len(group) > 1:
            # gates in series joined above the diffusion, clear of it by the endcap
            put("poly", box(x1, ytop + endcap, x2, head + LICON + enc_end))
        licons = cut_grid(a, head, b, head + LICON, LICON, LICON_SP)
        mcons = cut_grid(a + MCON_ENC, head, b - MCON_ENC, head + MCON, MCON, MCON_SP)
        put("licon1", *licons)
        put("mcon", *mcons)
        put("npc", box(licons[0].left - npc_enc, head - npc_enc, licons[-1].right + npc_enc, head + LICON + npc_enc))
        put("li1", box(a, head - LI_ENC_END, b, head + LICON + LI_ENC_END))
        put("met1", box(a, ybot, b, head + MCON + MCON_ENC_END))
        terminals[pin] = box(a, ybot, b, ytop)
        if lvt:
            lvtn_spans.append((x1 - lvtn_enc, x2 + lvtn_enc))

    # lvtn. Low-vt gates on both sides of the middle node share one box,
    # since their own boxes would lie 10 nm apart, under the lvtn space.
    merged = []
    for x1, x2 in lvtn_spans:
        if merged and x1 - merged[-1][1] < rule("lvtn_space"):
            merged[-1] = (merged[-1][0], x2)
        else:
            merged.append((x1, x2))
    for x1, x2 in merged:
        put("lvtn", box(x1, ybot - lvtn_enc, x2, ytop + lvtn_enc))

    # met2 tracks, spread over the band
    lo, hi = ybot + TRACK_END, ytop - TRACK_END
    count = (hi - lo) // TRACK_PITCH + 1
    step = ((hi - lo) // (count - 1)) // 10 * 10
    first = lo + (hi - lo - step * (count - 1)) // 2
    first += -first % 5
    tracks = [first + i * step for i in range(count)]

    return {"unit": unit, "shapes": shapes, "terminals": terminals, "tracks": tracks,
            "pitch": (pitch_x, pitch_y), "slot": slot}


# ---------------------------------------------------------------- leaf interface
def well(params):
    """The well drawn to the slot edge: nwell for pfets, none for nfets."""
    return "nwell" if Unit(params).pmos else None


def pitch(params):
    return plan(params)["pitch"]


def terminals(params):
    return {pin: (BAND, (b.left, b.bottom, b.right, b.top)) for pin, b in plan(params)["terminals"].items()}


def tracks(params):
    return {BAND: plan(params)["tracks"]}, TRACK_W


def ring_gap(params):
    """Room between the slots and a tap ring: the ring's implant may abut
    the units' own, and its tap must clear their diffusion and metal."""
    drawn = plan(params)
    slot = drawn["slot"]

    def margin(layer):
        shapes = drawn["shapes"][layer]
        return min(min(b.left - slot.left, slot.right - b.right, b.bottom - slot.bottom, slot.top - b.top)
                   for b in shapes)

    gap = max(rule("implant_tap_enc"),
              rule("diff_space") - margin("diff"),
              rule("met1_space") - margin("met1"),
              rule("li_space") - margin("li1"))
    return up(gap, 5)


def draw(layout, kit, name, params):
    """The unit, unlabelled, centred on the origin."""
    drawn = plan(params)
    cell = layout.create_cell(name)
    for layer, boxes in drawn["shapes"].items():
        index = layout.layer(*kit.LAYERS[layer])
        for b in boxes:
            cell.shapes(index).insert(b)
    return cell


def tap_strip(x1, x2, top):
    """A contacted tap strip from x1 to x2 with its top edge at y = top, as {layer: [box]}."""
    bottom = top - TAP_W
    enc = rule("licon_tap_enc")
    strip = box(x1, bottom, x2, top)
    return {
        "tap":    [strip],
        "licon1": cut_grid(x1 + enc, bottom + enc, x2 - enc, top - enc, LICON, LICON_SP),
        "li1":    [strip],
        "mcon":   cut_grid(x1 + MCON_ENC_END, bottom + MCON_ENC_END, x2 - MCON_ENC_END, top - MCON_ENC_END, MCON, MCON_SP),
        "met1":   [strip],
    }


def alone(layout, kit, name, params):
    """The unit with a bulk tap below it, a second one above it where the
    diffusion reaches past the kit's latch-up reach, and its pins in um."""
    drawn = plan(params)
    unit, slot = drawn["unit"], drawn["slot"]
    cell = draw(layout, kit, name, params)
    gap = ring_gap(params)

    # bulk taps: ntap in the well for pfets, ptap for nfets
    top = slot.bottom - gap
    diffusion = drawn["shapes"]["diff"][0]
    tops = [top]
    if diffusion.top - (top - TAP_W // 2) > round(KIT.LATCHUP["reach"] * 1000):
        tops.append(slot.top + gap + TAP_W)
    enc = rule("implant_tap_enc")
    shapes = {}
    for edge in tops:
        for layer, boxes in tap_strip(slot.left, slot.right, edge).items():
            shapes.setdefault(layer, []).extend(boxes)
        shapes.setdefault("nsdm" if unit.pmos else "psdm", []).append(
            box(slot.left - enc, edge - TAP_W - enc, slot.right + enc, edge + enc))
    if unit.pmos:
        well_enc = rule("nwell_ntap_enc")
        well_top = tops[-1] + well_enc if len(tops) > 1 else slot.top + gap
        shapes["nwell"] = [box(slot.left - max(gap, well_enc), top - TAP_W - well_enc,
                               slot.right + max(gap, well_enc), well_top)]
    for layer, boxes in shapes.items():
        index = layout.layer(*kit.LAYERS[layer])
        for b in boxes:
            cell.shapes(index).insert(b)

    um = lambda b: (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
    pins = [{"name": pin.upper(), "layer": "met1", "box": um(b)} for pin, b in drawn["terminals"].items()]
    pins.append({"name": "B", "layer": "met1", "box": um(shapes["met1"][0])})
    return cell, pins
